v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 ikal_stage3.sch
 Stage 3, 50 ohm output CE with emitter peaking
==============================================================} -400 -560 0 0 0.3 0.3 {}
T {Coupling and bias} -400 -380 0 0 0.25 0.25 {}
T {CC23 0.49 pF: with RB3 a high-pass near 2 GHz that levels the gain over the codes} -400 -340 0 0 0.2 0.2 {}
T {RB3 700 ohm: bias feed, 2.4 times less noise current than 287 ohm} -400 -320 0 0 0.2 0.2 {}
T {CR3 2 pF: keeps the RB3 end at AC ground} -400 -295 0 0 0.2 0.2 {}
T {Gain device} 40 -380 0 0 0.25 0.25 {}
T {Q3A, Q3B Nx=3 each: 0.94 mA per emitter at code 8, less capacitance at c3 for S22} 40 -340 0 0 0.2 0.2 {}
T {RE3 27.6 ohm with CE3 1.63 pF: zero at 3.5 GHz, 0.27 V at code 15, 125 C} 40 -315 0 0 0.2 0.2 {}
T {RL3 43 ohm: with Q3's output conductance near 45 ohm at ss, for S22 at 9 GHz} 40 -290 0 0 0.2 0.2 {}
T {CO 5.4 pF: 9.5 ohm at 3.1 GHz, keeps S22 flat at the low band edge} 40 -265 0 0 0.2 0.2 {}
T {Stage-3 mirror} 440 -380 0 0 0.25 0.25 {}
T {QR3 Nx=1 with RER3 600 ohm: about 1:17 at code 8} 440 -340 0 0 0.2 0.2 {}
T {RBR3 12.3 kohm: 17.6 x RB3, so both base drops match} 440 -295 0 0 0.2 0.2 {}
T {ref3 takes iref3 plus itrim3 from the DAC} 440 -270 0 0 0.2 0.2 {}
C {iopin.sym} -360 -460 0 0 {name=p1 lab=vcc}
C {iopin.sym} -360 -440 0 0 {name=p2 lab=gnd}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=in}
C {opin.sym} -260 -460 0 0 {name=p4 lab=rfout}
C {iopin.sym} -260 -440 0 0 {name=p5 lab=ref3}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=CC23 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=in}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=b3}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=RB3 w=1e-6 l=2.44e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l3 lab=ref3}
C {lab_pin.sym} -200 -170 0 0 {name=l4 lab=b3}
C {sg13g2_pr/cap_cmim.sym} -120 -200 0 0 {name=CR3 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -230 0 0 {name=l5 lab=ref3}
C {lab_pin.sym} -120 -170 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 120 -130 0 1 {name=l7 lab=c3}
C {lab_pin.sym} 80 -100 0 0 {name=l8 lab=b3}
C {lab_pin.sym} 120 -70 0 1 {name=l9 lab=e3}
C {lab_pin.sym} 120 -100 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 120 -30 0 1 {name=l39 lab=c3}
C {lab_pin.sym} 80 0 0 0 {name=l40 lab=b3}
C {lab_pin.sym} 120 30 0 1 {name=l41 lab=e3}
C {lab_pin.sym} 120 0 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RE3 w=40e-6 l=3.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l11 lab=e3}
C {lab_pin.sym} 0 -170 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 80 -200 0 0 {name=CE3 model=cap_cmim w=33e-6 l=33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -230 0 0 {name=l13 lab=e3}
C {lab_pin.sym} 80 -170 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RL3 w=12e-6 l=1.73e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 200 -170 0 0 {name=l16 lab=c3}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CO model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l17 lab=c3}
C {lab_pin.sym} 300 -170 0 0 {name=l18 lab=rfout}
C {sg13g2_pr/npn13G2.sym} 500 -100 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -130 0 1 {name=l19 lab=ref3}
C {lab_pin.sym} 480 -100 0 0 {name=l20 lab=br3}
C {lab_pin.sym} 520 -70 0 1 {name=l21 lab=er3}
C {lab_pin.sym} 520 -100 0 1 {name=l22 lab=gnd}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RER3 w=1e-6 l=2.054e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l23 lab=er3}
C {lab_pin.sym} 600 -170 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=RBR3 w=0.5e-6 l=23.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -230 0 0 {name=l25 lab=ref3}
C {lab_pin.sym} 700 -170 0 0 {name=l26 lab=br3}
