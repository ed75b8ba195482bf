v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 ikal_stage2.sch
 Stage 2, degenerated CE with emitter peaking
==============================================================} -400 -560 0 0 0.3 0.3 {}
T {Coupling and bias} -400 -380 0 0 0.25 0.25 {}
T {CC12 2 pF: 12 ohm at 6.5 GHz into the base} -400 -340 0 0 0.2 0.2 {}
T {RB2 2 kohm: isolates the mirror from the signal} -400 -315 0 0 0.2 0.2 {}
T {Gain device} 40 -380 0 0 0.25 0.25 {}
T {Q2 Nx=8: 0.38 mA per emitter at code 8} 40 -340 0 0 0.2 0.2 {}
T {RE2 64 ohm: I RE2 = 7.4 VT at code 8 for the IIP3 budget} 40 -315 0 0 0.2 0.2 {}
T {CE2 0.51 pF: zero near 4.9 GHz lifts 9 GHz against the stage-1 roll-off} 40 -295 0 0 0.2 0.2 {}
T {RL2 76 ohm: sets the code-8 gain, places the trim range; VBC near 0.15 V at 125 C, code 15} 40 -270 0 0 0.2 0.2 {}
T {Stage-2 mirror} 440 -380 0 0 0.25 0.25 {}
T {QR2 Nx=1 with RER2 501 ohm = 7.8 x RE2: 1:7.8 mirror} 440 -340 0 0 0.2 0.2 {}
T {ref2 takes iref2 plus itrim2 from the DAC} 440 -315 0 0 0.2 0.2 {}
C {iopin.sym} -360 -460 0 0 {name=p1 lab=vcc}
C {iopin.sym} -360 -440 0 0 {name=p2 lab=gnd}
C {ipin.sym} -360 -420 0 0 {name=p3 lab=in}
C {opin.sym} -260 -460 0 0 {name=p4 lab=c2}
C {iopin.sym} -260 -440 0 0 {name=p5 lab=ref2}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=CC12 model=cap_cmim w=36.45e-6 l=36.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=in}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=b2}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=RB2 w=1e-6 l=7.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l3 lab=ref2}
C {lab_pin.sym} -200 -170 0 0 {name=l4 lab=b2}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=c2}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=b2}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=e2}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RE2 w=5.2e-6 l=1.016e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l9 lab=e2}
C {lab_pin.sym} 0 -170 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 80 -200 0 0 {name=CE2 model=cap_cmim w=18.5e-6 l=18.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -230 0 0 {name=l11 lab=e2}
C {lab_pin.sym} 80 -170 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RL2 w=5.7e-6 l=1.407e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 200 -170 0 0 {name=l14 lab=c2}
C {sg13g2_pr/npn13G2.sym} 500 -100 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -130 0 1 {name=l15 lab=ref2}
C {lab_pin.sym} 480 -100 0 0 {name=l16 lab=ref2}
C {lab_pin.sym} 520 -70 0 1 {name=l17 lab=er2}
C {lab_pin.sym} 520 -100 0 1 {name=l18 lab=gnd}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RER2 w=1e-6 l=1.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l19 lab=er2}
C {lab_pin.sym} 600 -170 0 0 {name=l20 lab=gnd}
