v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 ikal_stage1.sch
 Stage 1, capacitive-feedback CE with collector-sensing bias loop
==============================================================} -400 -560 0 0 0.3 0.3 {}
T {Input ladder (L1, L2 are outside)} -400 -380 0 0 0.25 0.25 {}
T {CB 2.22 pF: sets lower band edge with L1} -400 -340 0 0 0.2 0.2 {}
T {C1 88 fF: first shunt of low-pass half} -400 -315 0 0 0.2 0.2 {}
T {Gain device} 40 -380 0 0 0.25 0.25 {}
T {Q1 Nx=10: low rb for noise, 0.35 mA per emitter} 40 -340 0 0 0.2 0.2 {}
T {CF 40 fF: Miller shunt, real part gm CF/Ct} 40 -315 0 0 0.2 0.2 {}
T {RL1 150 ohm: 0.6 V at 4 mA hot, Q1 out of saturation under mismatch} 40 -290 0 0 0.2 0.2 {}
T {CL1 250 fF: Ct for 50 ohm match, 16 dB at 6.5 GHz} 40 -265 0 0 0.2 0.2 {}
T {vb1 bypass} 440 -380 0 0 0.25 0.25 {}
T {CD1..CD3 15 pF, CD1 beside Q1 on its own ground tap: vb1 under 4 ohm in band} 440 -340 0 0 0.2 0.2 {}
T {CD4 5 pF behind RDMP 5 ohm: damps the bank against its track inductance} 440 -315 0 0 0.2 0.2 {}
T {Every cap_cmim here is under 75 x 75 um.} -400 245 0 0 0.2 0.2 {}
C {iopin.sym} -360 -460 0 0 {name=p1 lab=vcc}
C {iopin.sym} -360 -440 0 0 {name=p2 lab=gnd}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=rfin}
C {iopin.sym} -260 -460 0 0 {name=p4 lab=lad}
C {iopin.sym} -260 -440 0 0 {name=p5 lab=vb1}
C {iopin.sym} -260 -420 0 0 {name=p6 lab=b1}
C {opin.sym} -160 -460 0 0 {name=p7 lab=c1}
C {ipin.sym} -160 -440 0 0 {name=p8 lab=iref1}
C {ipin.sym} -160 -420 0 0 {name=p9 lab=itail}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=CB model=cap_cmim w=38.42e-6 l=38.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 1 {name=l1 lab=rfin}
C {lab_pin.sym} -300 -170 0 1 {name=l2 lab=lad}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=C1 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -230 0 1 {name=l3 lab=lad}
C {lab_pin.sym} -200 -170 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=b1}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CF model=cap_cmim w=5.12e-6 l=5.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l9 lab=c1}
C {lab_pin.sym} 0 -170 0 1 {name=l10 lab=b1}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RL1 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 200 -170 0 1 {name=l12 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CL1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l13 lab=c1}
C {lab_pin.sym} 300 -170 0 1 {name=l14 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CD1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l15 lab=vb1}
C {lab_pin.sym} 600 -170 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=RDMP w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -230 0 1 {name=l17 lab=vb1}
C {lab_pin.sym} 700 -170 0 1 {name=l18 lab=vbd}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CD2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 1 {name=l19 lab=vb1}
C {lab_pin.sym} 800 -170 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 -200 0 0 {name=CD3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 -230 0 1 {name=l21 lab=vb1}
C {lab_pin.sym} 880 -170 0 1 {name=l22 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 960 -200 0 0 {name=CD4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -230 0 1 {name=l23 lab=vbd}
C {lab_pin.sym} 960 -170 0 1 {name=l24 lab=gnd}
T {Bias loop} -400 320 0 0 0.25 0.25 {}
T {Ic1 = iref1 x RREP / RL1 = 12 iref1. The amplifier holds c1 on the replica node,
so the stage-1 current is a resistor ratio times the PTAT reference and no
trim code reaches it. c1 feeds the amplifier through RSN only, so the band sees
no load, and vb1 is driven through RS.} -400 360 0 0 0.2 0.2 {}
T {RREP1..RREP12: twelve copies of RL1 in series, one ratio at every corner} -400 470 0 0 0.2 0.2 {}
T {RSN 30 kohm: sense tap, pole above 10 MHz with the gate of M2} -400 495 0 0 0.2 0.2 {}
T {M1, M2 hv 40/4 x4: 0.5 uA each, weak inversion, 160 um2 for offset} -400 520 0 0 0.2 0.2 {}
T {MP1, MP2 hv 20/4: mirror load, weak inversion for headroom at 1.425 V} -400 545 0 0 0.2 0.2 {}
T {MT 8/4 against MTD 20/4: tail 1 uA from the 2.5 uA of itail} -400 570 0 0 0.2 0.2 {}
T {CC1..CC4 20 pF on amp: dominant pole near 0.5 to 2 kHz, crossover 0.1 to
0.6 MHz, below the vb1 pole (about 1 MHz) and the sense tap.
CC1..CC3 to vcc and CC4 to gnd hold amp at 0.75 vcc as the supply rises, near
its settled 0.65 to 0.79 vcc, so the 1 uA tail has little to slew after a
ramp. With all four to gnd it slewed 1.2 V and Ic1 settled in 30 us.} -400 595 0 0 0.2 0.2 {}
T {MN3 hv 80/1 x4 with RSS 6.6 kohm: output stage, degenerated to slow the loop} -400 650 0 0 0.2 0.2 {}
T {RLO 7.5 kohm over RD 30 kohm: pull-up and divider load of the output stage,
about 6 kohm at drv, and MN3 keeps 20 uA or more at every corner; under 100 uA.} -400 675 0 0 0.2 0.2 {}
T {RS 3 kohm: feeds vb1, drop under 50 mV at the highest base current} -400 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 420 0 0 {name=RREP1 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 390 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 100 450 0 1 {name=l26 lab=rep1}
C {sg13g2_pr/rppd.sym} 160 420 0 0 {name=RREP2 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 390 0 1 {name=l27 lab=rep1}
C {lab_pin.sym} 160 450 0 1 {name=l28 lab=rep2}
C {sg13g2_pr/rppd.sym} 220 420 0 0 {name=RREP3 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 390 0 1 {name=l29 lab=rep2}
C {lab_pin.sym} 220 450 0 1 {name=l30 lab=rep3}
C {sg13g2_pr/rppd.sym} 280 420 0 0 {name=RREP4 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 390 0 1 {name=l31 lab=rep3}
C {lab_pin.sym} 280 450 0 1 {name=l32 lab=rep4}
C {sg13g2_pr/rppd.sym} 340 420 0 0 {name=RREP5 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 390 0 1 {name=l33 lab=rep4}
C {lab_pin.sym} 340 450 0 1 {name=l34 lab=rep5}
C {sg13g2_pr/rppd.sym} 400 420 0 0 {name=RREP6 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 390 0 1 {name=l35 lab=rep5}
C {lab_pin.sym} 400 450 0 1 {name=l36 lab=rep6}
C {sg13g2_pr/rppd.sym} 460 420 0 0 {name=RREP7 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 390 0 1 {name=l37 lab=rep6}
C {lab_pin.sym} 460 450 0 1 {name=l38 lab=rep7}
C {sg13g2_pr/rppd.sym} 520 420 0 0 {name=RREP8 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 390 0 1 {name=l39 lab=rep7}
C {lab_pin.sym} 520 450 0 1 {name=l40 lab=rep8}
C {sg13g2_pr/rppd.sym} 580 420 0 0 {name=RREP9 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 390 0 1 {name=l41 lab=rep8}
C {lab_pin.sym} 580 450 0 1 {name=l42 lab=rep9}
C {sg13g2_pr/rppd.sym} 640 420 0 0 {name=RREP10 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 390 0 1 {name=l43 lab=rep9}
C {lab_pin.sym} 640 450 0 1 {name=l44 lab=rep10}
C {sg13g2_pr/rppd.sym} 700 420 0 0 {name=RREP11 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 390 0 1 {name=l45 lab=rep10}
C {lab_pin.sym} 700 450 0 1 {name=l46 lab=rep11}
C {sg13g2_pr/rppd.sym} 760 420 0 0 {name=RREP12 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 390 0 1 {name=l900 lab=rep11}
C {lab_pin.sym} 760 450 0 1 {name=l901 lab=iref1}
C {sg13g2_pr/rppd.sym} 900 420 0 0 {name=RSN w=0.5e-6 l=58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 390 0 1 {name=l47 lab=c1}
C {lab_pin.sym} 900 450 0 1 {name=l48 lab=sns}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=MTD l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l49 lab=itail}
C {lab_pin.sym} 80 900 0 0 {name=l50 lab=itail}
C {lab_pin.sym} 120 930 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 120 900 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 900 0 0 {name=MT l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 870 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 230 900 0 0 {name=l54 lab=itail}
C {lab_pin.sym} 270 930 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 270 900 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M1 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l57 lab=d1}
C {lab_pin.sym} 380 800 0 0 {name=l58 lab=iref1}
C {lab_pin.sym} 420 830 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 420 800 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 800 0 0 {name=M2 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 770 0 1 {name=l61 lab=amp}
C {lab_pin.sym} 530 800 0 0 {name=l62 lab=sns}
C {lab_pin.sym} 570 830 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 570 800 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 650 0 0 {name=MP1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 680 0 1 {name=l65 lab=d1}
C {lab_pin.sym} 380 650 0 0 {name=l66 lab=d1}
C {lab_pin.sym} 420 620 0 1 {name=l67 lab=vcc}
C {lab_pin.sym} 420 650 0 1 {name=l68 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 650 0 0 {name=MP2 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 680 0 1 {name=l69 lab=amp}
C {lab_pin.sym} 530 650 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 570 620 0 1 {name=l71 lab=vcc}
C {lab_pin.sym} 570 650 0 1 {name=l72 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=CC1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l73 lab=amp}
C {lab_pin.sym} 700 830 0 1 {name=l74 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 780 800 0 0 {name=CC2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 770 0 1 {name=l75 lab=amp}
C {lab_pin.sym} 780 830 0 1 {name=l76 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 860 800 0 0 {name=CC3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l77 lab=amp}
C {lab_pin.sym} 860 830 0 1 {name=l78 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 940 800 0 0 {name=CC4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 770 0 1 {name=l79 lab=amp}
C {lab_pin.sym} 940 830 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 800 0 0 {name=MN3 l=1u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l81 lab=drv}
C {lab_pin.sym} 1080 800 0 0 {name=l82 lab=amp}
C {lab_pin.sym} 1120 830 0 1 {name=l83 lab=ss}
C {lab_pin.sym} 1120 800 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/rppd.sym} 1100 950 0 0 {name=RSS w=0.5e-6 l=12.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 920 0 1 {name=l85 lab=ss}
C {lab_pin.sym} 1100 980 0 1 {name=l86 lab=gnd}
C {sg13g2_pr/rppd.sym} 1250 650 0 0 {name=RLO w=0.5e-6 l=14.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 620 0 1 {name=l87 lab=vcc}
C {lab_pin.sym} 1250 680 0 1 {name=l88 lab=drv}
C {sg13g2_pr/rppd.sym} 1250 950 0 0 {name=RD w=0.5e-6 l=58.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 920 0 1 {name=l93 lab=drv}
C {lab_pin.sym} 1250 980 0 1 {name=l94 lab=gnd}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=RS w=1e-6 l=11.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 1 {name=l95 lab=drv}
C {lab_pin.sym} 1400 830 0 1 {name=l96 lab=vb1}
