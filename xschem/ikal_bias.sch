v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 ikal_bias.sch
 PTAT delta-VBE bias core with start-up
==============================================================} -400 -900 0 0 0.3 0.3 {}
T {MOS junction areas and perimeters come from w and ng
(kit subcircuits with as=0 and pre_layout=1).} -400 -620 0 0 0.2 0.2 {}
T {Unit PMOS finger: w 8 um, l 1.5 um, 2.5 uA at tt.
Every PMOS on pbias is ng of these, so a ratio is set by ng and w together.} -400 -560 0 0 0.2 0.2 {}
T {Core mirror and gain device} 0 -560 0 0 0.25 0.25 {}
T {MA, MB 6 fingers: 15 uA into each side of the pair
MD 24 fingers: sets pbias, 60 uA from MN
MN: gate on the high-impedance collector node} 0 -520 0 0 0.2 0.2 {}
T {Delta-VBE pair} 0 -220 0 0 0.25 0.25 {}
T {QN1..QN64 against QU1..QU8: N = 8, every device one Nx=1 instance.
The kit draws a 10 % area mismatch per instance, so eight devices on the
small side hold the current's spread to about 1.8 %.
Self-heating is off (selft=0): at 2 uW or less a device warms by under 0.05 K,
and its thermal node sent Newton's iterations to NaN at 125 C.
RPTAT carries VT ln(N), 54 mV at 27 C.
RPTAT (rppd, 2.58 kohm) in series with RPTATH (rhigh, 1.12 kohm): the
rhigh share gives about -570 ppm/K, so the current rises a little faster than
PTAT and offsets the HBT gain loss at 125 C.
RPTATH is drawn 6 um wide (28 um2) at 0.79 squares, which keeps the 1.12 kohm of
the narrow piece. The kit gives rhigh 5 % sheet mismatch per square micrometre,
so the 2 um piece (3 um2) had about 3 % sigma. RT1..RT4 of ikal_dac are copies of RPTAT and RPTATH.} 0 -180 0 0 0.2 0.2 {}
T {Compensation} 1150 -220 0 0 0.25 0.25 {}
T {RZ 6.0 kohm with CC 8.4 pF: dominant pole on collector,
zero at 3.1 MHz against the pole of pbias
CP1, CP2 10 pF from pbias to vcc: the exponential DAC loads pbias with 63 fingers
where the linear one had 420, and without them the start-up kick chatters fast
enough during a cold supply ramp to stop the transient on a time step.} 1150 -180 0 0 0.2 0.2 {}
T {Start-up} 0 360 0 0 0.25 0.25 {}
T {MSENSE mirrors the core into sense against MSINK (about 1 uA).
While sense is low, kick is high and MKICK pulls pbias down. Once the core runs,
sense sits at vcc, MKICK is off and only the MSINK current flows.
CK 0.6 pF slows the kick edges. Below about 1 V at -40 C the core cannot hold
itself on, so the kick fires and releases until the ramp passes; without CK its
fast edges stopped the cold start-up transients on a time step.} 0 400 0 0 0.2 0.2 {}
T {Reference outputs} 0 800 0 0 0.25 0.25 {}
T {MREF1 118 unit fingers: 295 uA at tt into MND, mirrored 1:1 by MNO.
iref1 is a sink: the stage-1 loop takes it from vcc through its replica resistor,
so the port sits between about 0.55 V (ss, 125 C) and 1.2 V (-40 C, 1.575 V).
MND, MNO 160/3 um (480 um2 each) in strong inversion: the kit's 7 mV um threshold
mismatch gives the ratio about 0.3 % sigma, and MNO keeps saturation at 0.55 V.
MTAIL one unit finger: 2.5 uA at tt into the tail mirror of the stage-1 loop,
PTAT, so its weak-inversion input pair keeps one gm over temperature.
The stage-2 and stage-3 references come from ikal_dac.} 0 840 0 0 0.2 0.2 {}
T {Wire loads until extraction: 20 fF on ports, 5 fF inside} -40 1140 0 0 0.25 0.25 {}
C {iopin.sym} -360 -700 0 0 {name=p1 lab=vcc}
C {iopin.sym} -360 -680 0 0 {name=p2 lab=gnd}
C {iopin.sym} -360 -660 0 0 {name=p3 lab=pbias}
C {opin.sym} -260 -700 0 0 {name=p4 lab=iref1}
C {opin.sym} -260 -680 0 0 {name=p5 lab=itail}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -350 0 0 {name=MA l=1.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -320 0 1 {name=l1 lab=base}
C {lab_pin.sym} -20 -350 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -380 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -350 0 0 {name=MB l=1.5u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -320 0 1 {name=l5 lab=collector}
C {lab_pin.sym} 180 -350 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -380 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 220 -350 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -350 0 0 {name=MD l=1.5u w=192u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -320 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 380 -350 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 -380 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 420 -350 0 1 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -350 0 0 {name=MN l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 580 -350 0 0 {name=l14 lab=collector}
C {lab_pin.sym} 620 -320 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 620 -350 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 40 -30 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 60 -60 0 1 {name=l17 lab=base}
C {lab_pin.sym} 20 -30 0 0 {name=l18 lab=base}
C {lab_pin.sym} 60 0 0 1 {name=l19 lab=emitter}
C {lab_pin.sym} 60 -30 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 170 -30 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 190 -60 0 1 {name=l21 lab=base}
C {lab_pin.sym} 150 -30 0 0 {name=l22 lab=base}
C {lab_pin.sym} 190 0 0 1 {name=l23 lab=emitter}
C {lab_pin.sym} 190 -30 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 -30 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 320 -60 0 1 {name=l25 lab=base}
C {lab_pin.sym} 280 -30 0 0 {name=l26 lab=base}
C {lab_pin.sym} 320 0 0 1 {name=l27 lab=emitter}
C {lab_pin.sym} 320 -30 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 430 -30 0 0 {name=QN4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 450 -60 0 1 {name=l29 lab=base}
C {lab_pin.sym} 410 -30 0 0 {name=l30 lab=base}
C {lab_pin.sym} 450 0 0 1 {name=l31 lab=emitter}
C {lab_pin.sym} 450 -30 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 560 -30 0 0 {name=QN5 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 580 -60 0 1 {name=l33 lab=base}
C {lab_pin.sym} 540 -30 0 0 {name=l34 lab=base}
C {lab_pin.sym} 580 0 0 1 {name=l35 lab=emitter}
C {lab_pin.sym} 580 -30 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 690 -30 0 0 {name=QN6 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 710 -60 0 1 {name=l37 lab=base}
C {lab_pin.sym} 670 -30 0 0 {name=l38 lab=base}
C {lab_pin.sym} 710 0 0 1 {name=l39 lab=emitter}
C {lab_pin.sym} 710 -30 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 -30 0 0 {name=QN7 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 840 -60 0 1 {name=l41 lab=base}
C {lab_pin.sym} 800 -30 0 0 {name=l42 lab=base}
C {lab_pin.sym} 840 0 0 1 {name=l43 lab=emitter}
C {lab_pin.sym} 840 -30 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 950 -30 0 0 {name=QN8 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 970 -60 0 1 {name=l45 lab=base}
C {lab_pin.sym} 930 -30 0 0 {name=l46 lab=base}
C {lab_pin.sym} 970 0 0 1 {name=l47 lab=emitter}
C {lab_pin.sym} 970 -30 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 40 100 0 0 {name=QN9 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 60 70 0 1 {name=l49 lab=base}
C {lab_pin.sym} 20 100 0 0 {name=l50 lab=base}
C {lab_pin.sym} 60 130 0 1 {name=l51 lab=emitter}
C {lab_pin.sym} 60 100 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 170 100 0 0 {name=QN10 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 190 70 0 1 {name=l53 lab=base}
C {lab_pin.sym} 150 100 0 0 {name=l54 lab=base}
C {lab_pin.sym} 190 130 0 1 {name=l55 lab=emitter}
C {lab_pin.sym} 190 100 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 100 0 0 {name=QN11 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 320 70 0 1 {name=l57 lab=base}
C {lab_pin.sym} 280 100 0 0 {name=l58 lab=base}
C {lab_pin.sym} 320 130 0 1 {name=l59 lab=emitter}
C {lab_pin.sym} 320 100 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 430 100 0 0 {name=QN12 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 450 70 0 1 {name=l61 lab=base}
C {lab_pin.sym} 410 100 0 0 {name=l62 lab=base}
C {lab_pin.sym} 450 130 0 1 {name=l63 lab=emitter}
C {lab_pin.sym} 450 100 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 560 100 0 0 {name=QN13 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 580 70 0 1 {name=l65 lab=base}
C {lab_pin.sym} 540 100 0 0 {name=l66 lab=base}
C {lab_pin.sym} 580 130 0 1 {name=l67 lab=emitter}
C {lab_pin.sym} 580 100 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 690 100 0 0 {name=QN14 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 710 70 0 1 {name=l69 lab=base}
C {lab_pin.sym} 670 100 0 0 {name=l70 lab=base}
C {lab_pin.sym} 710 130 0 1 {name=l71 lab=emitter}
C {lab_pin.sym} 710 100 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 100 0 0 {name=QN15 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 840 70 0 1 {name=l73 lab=base}
C {lab_pin.sym} 800 100 0 0 {name=l74 lab=base}
C {lab_pin.sym} 840 130 0 1 {name=l75 lab=emitter}
C {lab_pin.sym} 840 100 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 950 100 0 0 {name=QN16 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 970 70 0 1 {name=l77 lab=base}
C {lab_pin.sym} 930 100 0 0 {name=l78 lab=base}
C {lab_pin.sym} 970 130 0 1 {name=l79 lab=emitter}
C {lab_pin.sym} 970 100 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 40 230 0 0 {name=QU1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 60 200 0 1 {name=l81 lab=collector}
C {lab_pin.sym} 20 230 0 0 {name=l82 lab=base}
C {lab_pin.sym} 60 260 0 1 {name=l83 lab=gnd}
C {lab_pin.sym} 60 230 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 170 230 0 0 {name=QU2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 190 200 0 1 {name=l85 lab=collector}
C {lab_pin.sym} 150 230 0 0 {name=l86 lab=base}
C {lab_pin.sym} 190 260 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 190 230 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1080 -30 0 0 {name=QN17 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1100 -60 0 1 {name=l301 lab=base}
C {lab_pin.sym} 1060 -30 0 0 {name=l302 lab=base}
C {lab_pin.sym} 1100 0 0 1 {name=l303 lab=emitter}
C {lab_pin.sym} 1100 -30 0 1 {name=l304 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1210 -30 0 0 {name=QN18 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1230 -60 0 1 {name=l305 lab=base}
C {lab_pin.sym} 1190 -30 0 0 {name=l306 lab=base}
C {lab_pin.sym} 1230 0 0 1 {name=l307 lab=emitter}
C {lab_pin.sym} 1230 -30 0 1 {name=l308 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1340 -30 0 0 {name=QN19 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1360 -60 0 1 {name=l309 lab=base}
C {lab_pin.sym} 1320 -30 0 0 {name=l310 lab=base}
C {lab_pin.sym} 1360 0 0 1 {name=l311 lab=emitter}
C {lab_pin.sym} 1360 -30 0 1 {name=l312 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1470 -30 0 0 {name=QN20 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1490 -60 0 1 {name=l313 lab=base}
C {lab_pin.sym} 1450 -30 0 0 {name=l314 lab=base}
C {lab_pin.sym} 1490 0 0 1 {name=l315 lab=emitter}
C {lab_pin.sym} 1490 -30 0 1 {name=l316 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 -30 0 0 {name=QN21 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1620 -60 0 1 {name=l317 lab=base}
C {lab_pin.sym} 1580 -30 0 0 {name=l318 lab=base}
C {lab_pin.sym} 1620 0 0 1 {name=l319 lab=emitter}
C {lab_pin.sym} 1620 -30 0 1 {name=l320 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1730 -30 0 0 {name=QN22 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1750 -60 0 1 {name=l321 lab=base}
C {lab_pin.sym} 1710 -30 0 0 {name=l322 lab=base}
C {lab_pin.sym} 1750 0 0 1 {name=l323 lab=emitter}
C {lab_pin.sym} 1750 -30 0 1 {name=l324 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1860 -30 0 0 {name=QN23 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1880 -60 0 1 {name=l325 lab=base}
C {lab_pin.sym} 1840 -30 0 0 {name=l326 lab=base}
C {lab_pin.sym} 1880 0 0 1 {name=l327 lab=emitter}
C {lab_pin.sym} 1880 -30 0 1 {name=l328 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1990 -30 0 0 {name=QN24 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2010 -60 0 1 {name=l329 lab=base}
C {lab_pin.sym} 1970 -30 0 0 {name=l330 lab=base}
C {lab_pin.sym} 2010 0 0 1 {name=l331 lab=emitter}
C {lab_pin.sym} 2010 -30 0 1 {name=l332 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1080 100 0 0 {name=QN25 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1100 70 0 1 {name=l333 lab=base}
C {lab_pin.sym} 1060 100 0 0 {name=l334 lab=base}
C {lab_pin.sym} 1100 130 0 1 {name=l335 lab=emitter}
C {lab_pin.sym} 1100 100 0 1 {name=l336 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1210 100 0 0 {name=QN26 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1230 70 0 1 {name=l337 lab=base}
C {lab_pin.sym} 1190 100 0 0 {name=l338 lab=base}
C {lab_pin.sym} 1230 130 0 1 {name=l339 lab=emitter}
C {lab_pin.sym} 1230 100 0 1 {name=l340 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1340 100 0 0 {name=QN27 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1360 70 0 1 {name=l341 lab=base}
C {lab_pin.sym} 1320 100 0 0 {name=l342 lab=base}
C {lab_pin.sym} 1360 130 0 1 {name=l343 lab=emitter}
C {lab_pin.sym} 1360 100 0 1 {name=l344 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1470 100 0 0 {name=QN28 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1490 70 0 1 {name=l345 lab=base}
C {lab_pin.sym} 1450 100 0 0 {name=l346 lab=base}
C {lab_pin.sym} 1490 130 0 1 {name=l347 lab=emitter}
C {lab_pin.sym} 1490 100 0 1 {name=l348 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 100 0 0 {name=QN29 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1620 70 0 1 {name=l349 lab=base}
C {lab_pin.sym} 1580 100 0 0 {name=l350 lab=base}
C {lab_pin.sym} 1620 130 0 1 {name=l351 lab=emitter}
C {lab_pin.sym} 1620 100 0 1 {name=l352 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1730 100 0 0 {name=QN30 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1750 70 0 1 {name=l353 lab=base}
C {lab_pin.sym} 1710 100 0 0 {name=l354 lab=base}
C {lab_pin.sym} 1750 130 0 1 {name=l355 lab=emitter}
C {lab_pin.sym} 1750 100 0 1 {name=l356 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1860 100 0 0 {name=QN31 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1880 70 0 1 {name=l357 lab=base}
C {lab_pin.sym} 1840 100 0 0 {name=l358 lab=base}
C {lab_pin.sym} 1880 130 0 1 {name=l359 lab=emitter}
C {lab_pin.sym} 1880 100 0 1 {name=l360 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1990 100 0 0 {name=QN32 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2010 70 0 1 {name=l361 lab=base}
C {lab_pin.sym} 1970 100 0 0 {name=l362 lab=base}
C {lab_pin.sym} 2010 130 0 1 {name=l363 lab=emitter}
C {lab_pin.sym} 2010 100 0 1 {name=l364 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 230 0 0 {name=QU3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 320 200 0 1 {name=l365 lab=collector}
C {lab_pin.sym} 280 230 0 0 {name=l366 lab=base}
C {lab_pin.sym} 320 260 0 1 {name=l367 lab=gnd}
C {lab_pin.sym} 320 230 0 1 {name=l368 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 430 230 0 0 {name=QU4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 450 200 0 1 {name=l369 lab=collector}
C {lab_pin.sym} 410 230 0 0 {name=l370 lab=base}
C {lab_pin.sym} 450 260 0 1 {name=l371 lab=gnd}
C {lab_pin.sym} 450 230 0 1 {name=l372 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2120 -30 0 0 {name=QN33 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2140 -60 0 1 {name=l400 lab=base}
C {lab_pin.sym} 2100 -30 0 0 {name=l401 lab=base}
C {lab_pin.sym} 2140 0 0 1 {name=l402 lab=emitter}
C {lab_pin.sym} 2140 -30 0 1 {name=l403 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2250 -30 0 0 {name=QN34 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2270 -60 0 1 {name=l404 lab=base}
C {lab_pin.sym} 2230 -30 0 0 {name=l405 lab=base}
C {lab_pin.sym} 2270 0 0 1 {name=l406 lab=emitter}
C {lab_pin.sym} 2270 -30 0 1 {name=l407 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2380 -30 0 0 {name=QN35 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2400 -60 0 1 {name=l408 lab=base}
C {lab_pin.sym} 2360 -30 0 0 {name=l409 lab=base}
C {lab_pin.sym} 2400 0 0 1 {name=l410 lab=emitter}
C {lab_pin.sym} 2400 -30 0 1 {name=l411 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2510 -30 0 0 {name=QN36 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2530 -60 0 1 {name=l412 lab=base}
C {lab_pin.sym} 2490 -30 0 0 {name=l413 lab=base}
C {lab_pin.sym} 2530 0 0 1 {name=l414 lab=emitter}
C {lab_pin.sym} 2530 -30 0 1 {name=l415 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2640 -30 0 0 {name=QN37 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2660 -60 0 1 {name=l416 lab=base}
C {lab_pin.sym} 2620 -30 0 0 {name=l417 lab=base}
C {lab_pin.sym} 2660 0 0 1 {name=l418 lab=emitter}
C {lab_pin.sym} 2660 -30 0 1 {name=l419 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2770 -30 0 0 {name=QN38 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2790 -60 0 1 {name=l420 lab=base}
C {lab_pin.sym} 2750 -30 0 0 {name=l421 lab=base}
C {lab_pin.sym} 2790 0 0 1 {name=l422 lab=emitter}
C {lab_pin.sym} 2790 -30 0 1 {name=l423 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2900 -30 0 0 {name=QN39 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2920 -60 0 1 {name=l424 lab=base}
C {lab_pin.sym} 2880 -30 0 0 {name=l425 lab=base}
C {lab_pin.sym} 2920 0 0 1 {name=l426 lab=emitter}
C {lab_pin.sym} 2920 -30 0 1 {name=l427 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3030 -30 0 0 {name=QN40 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3050 -60 0 1 {name=l428 lab=base}
C {lab_pin.sym} 3010 -30 0 0 {name=l429 lab=base}
C {lab_pin.sym} 3050 0 0 1 {name=l430 lab=emitter}
C {lab_pin.sym} 3050 -30 0 1 {name=l431 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3160 -30 0 0 {name=QN41 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3180 -60 0 1 {name=l432 lab=base}
C {lab_pin.sym} 3140 -30 0 0 {name=l433 lab=base}
C {lab_pin.sym} 3180 0 0 1 {name=l434 lab=emitter}
C {lab_pin.sym} 3180 -30 0 1 {name=l435 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3290 -30 0 0 {name=QN42 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3310 -60 0 1 {name=l436 lab=base}
C {lab_pin.sym} 3270 -30 0 0 {name=l437 lab=base}
C {lab_pin.sym} 3310 0 0 1 {name=l438 lab=emitter}
C {lab_pin.sym} 3310 -30 0 1 {name=l439 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3420 -30 0 0 {name=QN43 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3440 -60 0 1 {name=l440 lab=base}
C {lab_pin.sym} 3400 -30 0 0 {name=l441 lab=base}
C {lab_pin.sym} 3440 0 0 1 {name=l442 lab=emitter}
C {lab_pin.sym} 3440 -30 0 1 {name=l443 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3550 -30 0 0 {name=QN44 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3570 -60 0 1 {name=l444 lab=base}
C {lab_pin.sym} 3530 -30 0 0 {name=l445 lab=base}
C {lab_pin.sym} 3570 0 0 1 {name=l446 lab=emitter}
C {lab_pin.sym} 3570 -30 0 1 {name=l447 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3680 -30 0 0 {name=QN45 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3700 -60 0 1 {name=l448 lab=base}
C {lab_pin.sym} 3660 -30 0 0 {name=l449 lab=base}
C {lab_pin.sym} 3700 0 0 1 {name=l450 lab=emitter}
C {lab_pin.sym} 3700 -30 0 1 {name=l451 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3810 -30 0 0 {name=QN46 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3830 -60 0 1 {name=l452 lab=base}
C {lab_pin.sym} 3790 -30 0 0 {name=l453 lab=base}
C {lab_pin.sym} 3830 0 0 1 {name=l454 lab=emitter}
C {lab_pin.sym} 3830 -30 0 1 {name=l455 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3940 -30 0 0 {name=QN47 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3960 -60 0 1 {name=l456 lab=base}
C {lab_pin.sym} 3920 -30 0 0 {name=l457 lab=base}
C {lab_pin.sym} 3960 0 0 1 {name=l458 lab=emitter}
C {lab_pin.sym} 3960 -30 0 1 {name=l459 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4070 -30 0 0 {name=QN48 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 4090 -60 0 1 {name=l460 lab=base}
C {lab_pin.sym} 4050 -30 0 0 {name=l461 lab=base}
C {lab_pin.sym} 4090 0 0 1 {name=l462 lab=emitter}
C {lab_pin.sym} 4090 -30 0 1 {name=l463 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2120 100 0 0 {name=QN49 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2140 70 0 1 {name=l464 lab=base}
C {lab_pin.sym} 2100 100 0 0 {name=l465 lab=base}
C {lab_pin.sym} 2140 130 0 1 {name=l466 lab=emitter}
C {lab_pin.sym} 2140 100 0 1 {name=l467 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2250 100 0 0 {name=QN50 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2270 70 0 1 {name=l468 lab=base}
C {lab_pin.sym} 2230 100 0 0 {name=l469 lab=base}
C {lab_pin.sym} 2270 130 0 1 {name=l470 lab=emitter}
C {lab_pin.sym} 2270 100 0 1 {name=l471 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2380 100 0 0 {name=QN51 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2400 70 0 1 {name=l472 lab=base}
C {lab_pin.sym} 2360 100 0 0 {name=l473 lab=base}
C {lab_pin.sym} 2400 130 0 1 {name=l474 lab=emitter}
C {lab_pin.sym} 2400 100 0 1 {name=l475 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2510 100 0 0 {name=QN52 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2530 70 0 1 {name=l476 lab=base}
C {lab_pin.sym} 2490 100 0 0 {name=l477 lab=base}
C {lab_pin.sym} 2530 130 0 1 {name=l478 lab=emitter}
C {lab_pin.sym} 2530 100 0 1 {name=l479 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2640 100 0 0 {name=QN53 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2660 70 0 1 {name=l480 lab=base}
C {lab_pin.sym} 2620 100 0 0 {name=l481 lab=base}
C {lab_pin.sym} 2660 130 0 1 {name=l482 lab=emitter}
C {lab_pin.sym} 2660 100 0 1 {name=l483 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2770 100 0 0 {name=QN54 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2790 70 0 1 {name=l484 lab=base}
C {lab_pin.sym} 2750 100 0 0 {name=l485 lab=base}
C {lab_pin.sym} 2790 130 0 1 {name=l486 lab=emitter}
C {lab_pin.sym} 2790 100 0 1 {name=l487 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2900 100 0 0 {name=QN55 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2920 70 0 1 {name=l488 lab=base}
C {lab_pin.sym} 2880 100 0 0 {name=l489 lab=base}
C {lab_pin.sym} 2920 130 0 1 {name=l490 lab=emitter}
C {lab_pin.sym} 2920 100 0 1 {name=l491 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3030 100 0 0 {name=QN56 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3050 70 0 1 {name=l492 lab=base}
C {lab_pin.sym} 3010 100 0 0 {name=l493 lab=base}
C {lab_pin.sym} 3050 130 0 1 {name=l494 lab=emitter}
C {lab_pin.sym} 3050 100 0 1 {name=l495 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3160 100 0 0 {name=QN57 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3180 70 0 1 {name=l496 lab=base}
C {lab_pin.sym} 3140 100 0 0 {name=l497 lab=base}
C {lab_pin.sym} 3180 130 0 1 {name=l498 lab=emitter}
C {lab_pin.sym} 3180 100 0 1 {name=l499 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3290 100 0 0 {name=QN58 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3310 70 0 1 {name=l500 lab=base}
C {lab_pin.sym} 3270 100 0 0 {name=l501 lab=base}
C {lab_pin.sym} 3310 130 0 1 {name=l502 lab=emitter}
C {lab_pin.sym} 3310 100 0 1 {name=l503 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3420 100 0 0 {name=QN59 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3440 70 0 1 {name=l504 lab=base}
C {lab_pin.sym} 3400 100 0 0 {name=l505 lab=base}
C {lab_pin.sym} 3440 130 0 1 {name=l506 lab=emitter}
C {lab_pin.sym} 3440 100 0 1 {name=l507 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3550 100 0 0 {name=QN60 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3570 70 0 1 {name=l507b lab=base}
C {lab_pin.sym} 3530 100 0 0 {name=l509 lab=base}
C {lab_pin.sym} 3570 130 0 1 {name=l510 lab=emitter}
C {lab_pin.sym} 3570 100 0 1 {name=l511 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3680 100 0 0 {name=QN61 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3700 70 0 1 {name=l512 lab=base}
C {lab_pin.sym} 3660 100 0 0 {name=l513 lab=base}
C {lab_pin.sym} 3700 130 0 1 {name=l514 lab=emitter}
C {lab_pin.sym} 3700 100 0 1 {name=l515 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3810 100 0 0 {name=QN62 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3830 70 0 1 {name=l516 lab=base}
C {lab_pin.sym} 3790 100 0 0 {name=l517 lab=base}
C {lab_pin.sym} 3830 130 0 1 {name=l518 lab=emitter}
C {lab_pin.sym} 3830 100 0 1 {name=l519 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3940 100 0 0 {name=QN63 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 3960 70 0 1 {name=l520 lab=base}
C {lab_pin.sym} 3920 100 0 0 {name=l521 lab=base}
C {lab_pin.sym} 3960 130 0 1 {name=l522 lab=emitter}
C {lab_pin.sym} 3960 100 0 1 {name=l523 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4070 100 0 0 {name=QN64 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 4090 70 0 1 {name=l524 lab=base}
C {lab_pin.sym} 4050 100 0 0 {name=l525 lab=base}
C {lab_pin.sym} 4090 130 0 1 {name=l526 lab=emitter}
C {lab_pin.sym} 4090 100 0 1 {name=l527 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 560 230 0 0 {name=QU5 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 580 200 0 1 {name=l528 lab=collector}
C {lab_pin.sym} 540 230 0 0 {name=l529 lab=base}
C {lab_pin.sym} 580 260 0 1 {name=l530 lab=gnd}
C {lab_pin.sym} 580 230 0 1 {name=l531 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 690 230 0 0 {name=QU6 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 710 200 0 1 {name=l532 lab=collector}
C {lab_pin.sym} 670 230 0 0 {name=l533 lab=base}
C {lab_pin.sym} 710 260 0 1 {name=l534 lab=gnd}
C {lab_pin.sym} 710 230 0 1 {name=l535 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 820 230 0 0 {name=QU7 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 840 200 0 1 {name=l536 lab=collector}
C {lab_pin.sym} 800 230 0 0 {name=l537 lab=base}
C {lab_pin.sym} 840 260 0 1 {name=l538 lab=gnd}
C {lab_pin.sym} 840 230 0 1 {name=l539 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 950 230 0 0 {name=QU8 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 970 200 0 1 {name=l540 lab=collector}
C {lab_pin.sym} 930 230 0 0 {name=l541 lab=base}
C {lab_pin.sym} 970 260 0 1 {name=l542 lab=gnd}
C {lab_pin.sym} 970 230 0 1 {name=l543 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 230 0 0 {name=RPTAT w=2e-6 l=19.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 200 0 1 {name=l89 lab=emitter}
C {lab_pin.sym} 440 260 0 1 {name=l90 lab=ptatmid}
C {sg13g2_pr/rhigh.sym} 440 330 0 0 {name=RPTATH w=6e-6 l=4.74e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 300 0 1 {name=l90a lab=ptatmid}
C {lab_pin.sym} 440 360 0 1 {name=l90b lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 520 330 0 0 {name=CWPTAT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 300 0 1 {name=l90c lab=ptatmid}
C {lab_pin.sym} 520 360 0 1 {name=l90d lab=gnd}
C {sg13g2_pr/rppd.sym} 1200 -30 0 0 {name=RZ w=1e-6 l=23e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -60 0 1 {name=l91 lab=collector}
C {lab_pin.sym} 1200 0 0 1 {name=l92 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 1350 -30 0 0 {name=CC1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -60 0 1 {name=l93 lab=zero}
C {lab_pin.sym} 1350 0 0 1 {name=l94 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1500 -30 0 0 {name=CP1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -60 0 1 {name=l250 lab=pbias}
C {lab_pin.sym} 1500 0 0 1 {name=l251 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1650 -30 0 0 {name=CP2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 -60 0 1 {name=l252 lab=pbias}
C {lab_pin.sym} 1650 0 0 1 {name=l253 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 800 530 0 0 {name=CK model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 500 0 1 {name=l254 lab=kick}
C {lab_pin.sym} 800 560 0 1 {name=l255 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 530 0 0 {name=MSENSE l=1.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 560 0 1 {name=l95 lab=sense}
C {lab_pin.sym} -20 530 0 0 {name=l96 lab=pbias}
C {lab_pin.sym} 20 500 0 1 {name=l97 lab=vcc}
C {lab_pin.sym} 20 530 0 1 {name=l98 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 530 0 0 {name=MSINK l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 500 0 1 {name=l99 lab=sense}
C {lab_pin.sym} 180 530 0 0 {name=l100 lab=vcc}
C {lab_pin.sym} 220 560 0 1 {name=l101 lab=gnd}
C {lab_pin.sym} 220 530 0 1 {name=l102 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 530 0 0 {name=MKP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 560 0 1 {name=l103 lab=kick}
C {lab_pin.sym} 380 530 0 0 {name=l104 lab=sense}
C {lab_pin.sym} 420 500 0 1 {name=l105 lab=vcc}
C {lab_pin.sym} 420 530 0 1 {name=l106 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 660 0 0 {name=MKN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l107 lab=kick}
C {lab_pin.sym} 380 660 0 0 {name=l108 lab=sense}
C {lab_pin.sym} 420 690 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 420 660 0 1 {name=l110 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 530 0 0 {name=MKICK l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 500 0 1 {name=l111 lab=pbias}
C {lab_pin.sym} 580 530 0 0 {name=l112 lab=kick}
C {lab_pin.sym} 620 560 0 1 {name=l113 lab=gnd}
C {lab_pin.sym} 620 530 0 1 {name=l114 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 930 0 0 {name=MREF1 l=1.5u w=944u ng=118 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 960 0 1 {name=l115 lab=ndiode}
C {lab_pin.sym} -20 930 0 0 {name=l116 lab=pbias}
C {lab_pin.sym} 20 900 0 1 {name=l117 lab=vcc}
C {lab_pin.sym} 20 930 0 1 {name=l118 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1010 0 0 {name=MND l=3u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 980 0 1 {name=l500 lab=ndiode}
C {lab_pin.sym} 180 1010 0 0 {name=l501 lab=ndiode}
C {lab_pin.sym} 220 1040 0 1 {name=l502 lab=gnd}
C {lab_pin.sym} 220 1010 0 1 {name=l503 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1010 0 0 {name=MNO l=3u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 980 0 1 {name=l504 lab=iref1}
C {lab_pin.sym} 380 1010 0 0 {name=l505 lab=ndiode}
C {lab_pin.sym} 420 1040 0 1 {name=l506 lab=gnd}
C {lab_pin.sym} 420 1010 0 1 {name=l507 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 1230 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1200 0 1 {name=l127 lab=base}
C {lab_pin.sym} 0 1260 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 120 1230 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 1200 0 1 {name=l129 lab=collector}
C {lab_pin.sym} 120 1260 0 1 {name=l130 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 240 1230 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 1200 0 1 {name=l131 lab=emitter}
C {lab_pin.sym} 240 1260 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 360 1230 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 1200 0 1 {name=l133 lab=zero}
C {lab_pin.sym} 360 1260 0 1 {name=l134 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 480 1230 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 1200 0 1 {name=l135 lab=sense}
C {lab_pin.sym} 480 1260 0 1 {name=l136 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1230 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1200 0 1 {name=l137 lab=kick}
C {lab_pin.sym} 600 1260 0 1 {name=l138 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 720 1230 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 1200 0 1 {name=l139 lab=pbias}
C {lab_pin.sym} 720 1260 0 1 {name=l140 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 1230 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 1200 0 1 {name=l141 lab=iref1}
C {lab_pin.sym} 840 1260 0 1 {name=l142 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 960 1230 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 1200 0 1 {name=l508 lab=ndiode}
C {lab_pin.sym} 960 1260 0 1 {name=l509 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 930 0 0 {name=MTAIL l=1.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 960 0 1 {name=l520 lab=itail}
C {lab_pin.sym} 580 930 0 0 {name=l521 lab=pbias}
C {lab_pin.sym} 620 900 0 1 {name=l522 lab=vcc}
C {lab_pin.sym} 620 930 0 1 {name=l523 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 1080 1230 0 0 {name=CW10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1080 1200 0 1 {name=l524 lab=itail}
C {lab_pin.sym} 1080 1260 0 1 {name=l525 lab=gnd}
