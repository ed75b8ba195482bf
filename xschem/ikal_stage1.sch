v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 ikal_stage1.sch
 Stage 1, capacitive-feedback CE with ladder capacitors
==============================================================} -400 -560 0 0 0.3 0.3 {}
T {Input ladder (L1, L2 are outside)} -400 -380 0 0 0.25 0.25 {}
T {CB 2.22 pF: sets lower band edge with L1} -400 -340 0 0 0.2 0.2 {}
T {C1 88 fF: first shunt of low-pass half} -400 -315 0 0 0.2 0.2 {}
T {Gain device} 40 -380 0 0 0.25 0.25 {}
T {Q1 Nx=10: low rb for noise, 0.34 mA per emitter} 40 -340 0 0 0.2 0.2 {}
T {CF 40 fF: Miller shunt, real part gm CF/Ct} 40 -315 0 0 0.2 0.2 {}
T {RL1 150 ohm: 0.6 V at 4 mA hot, Q1 out of saturation under mismatch} 40 -290 0 0 0.2 0.2 {}
T {CL1 250 fF: Ct for 50 ohm match, 16 dB at 6.5 GHz} 40 -265 0 0 0.2 0.2 {}
T {Stage-1 mirror} 440 -380 0 0 0.25 0.25 {}
T {QR1 Nx=1: 1:10 with Q1, fed by iref1 on vb1} 440 -340 0 0 0.2 0.2 {}
T {CD1..CD4 4 x 5 pF: vb1 to ground below 3 ohm at 3.1 GHz} 440 -315 0 0 0.2 0.2 {}
T {Every cap_cmim here is under 75 x 75 um.} -400 245 0 0 0.2 0.2 {}
C {iopin.sym} -360 -460 0 0 {name=p1 lab=vcc}
C {iopin.sym} -360 -440 0 0 {name=p2 lab=gnd}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=rfin}
C {iopin.sym} -260 -460 0 0 {name=p4 lab=lad}
C {iopin.sym} -260 -440 0 0 {name=p5 lab=vb1}
C {iopin.sym} -260 -420 0 0 {name=p6 lab=b1}
C {opin.sym} -160 -460 0 0 {name=p7 lab=c1}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=CB model=cap_cmim w=38.42e-6 l=38.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=lad}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=C1 model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -230 0 0 {name=l3 lab=lad}
C {lab_pin.sym} -200 -170 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=b1}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CF model=cap_cmim w=5.12e-6 l=5.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l9 lab=c1}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=b1}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RL1 w=4e-6 l=2.04e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 200 -170 0 0 {name=l12 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CL1 model=cap_cmim w=12.86e-6 l=12.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l13 lab=c1}
C {lab_pin.sym} 300 -170 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 -100 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -130 0 1 {name=l15 lab=vb1}
C {lab_pin.sym} 480 -100 0 0 {name=l16 lab=vb1}
C {lab_pin.sym} 520 -70 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 520 -100 0 1 {name=l18 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CD1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l19 lab=vb1}
C {lab_pin.sym} 600 -170 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 660 -200 0 0 {name=CD2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -230 0 0 {name=l21 lab=vb1}
C {lab_pin.sym} 660 -170 0 0 {name=l22 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 720 -200 0 0 {name=CD3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l23 lab=vb1}
C {lab_pin.sym} 720 -170 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 780 -200 0 0 {name=CD4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -230 0 0 {name=l25 lab=vb1}
C {lab_pin.sym} 780 -170 0 0 {name=l26 lab=gnd}
