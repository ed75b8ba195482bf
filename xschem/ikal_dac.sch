v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 ikal_dac.sch
 4-bit exponential trim DAC for stages 2 and 3
==============================================================} -400 -900 0 0 0.3 0.3 {}
T {MOS junction areas and perimeters come from w and ng
(kit subcircuits with as=0 and pre_layout=1).} -400 -600 0 0 0.2 0.2 {}
T {Every PMOS on pbias is made of the ikal_bias unit finger (w 8 um, l 1.5 um) and every
PMOS on pexp of a finger of w 8 um and l 2 um, so a current ratio is a finger count.} -400 -540 0 0 0.2 0.2 {}
T {The trim pins drive only hv inverters on vcc, so a 1.08 V high still gives
full-swing gates: MO is on and MX off while trim is high, and the other way round.} -400 -480 0 0 0.2 0.2 {}
T {Switch bulks sit on vcc, so an off switch never forward-biases a drain junction.} -400 -420 0 0 0.2 0.2 {}
C {iopin.sym} -360 -700 0 0 {name=p1 lab=vcc}
C {iopin.sym} -360 -680 0 0 {name=p2 lab=gnd}
C {ipin.sym} -360 -660 0 0 {name=p3 lab=pbias}
C {ipin.sym} -260 -700 0 0 {name=p4 lab=trim0}
C {ipin.sym} -260 -680 0 0 {name=p5 lab=trim1}
C {ipin.sym} -260 -660 0 0 {name=p6 lab=trim2}
C {ipin.sym} -160 -700 0 0 {name=p7 lab=trim3}
C {opin.sym} -160 -680 0 0 {name=p9 lab=iref2}
C {opin.sym} -160 -660 0 0 {name=p10 lab=iref3}
T {Bit 0} 0 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MIP0A l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l1 lab=trim0_n}
C {lab_pin.sym} -20 -250 0 0 {name=l2 lab=trim0}
C {lab_pin.sym} 20 -280 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MIN0A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=trim0_n}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=trim0}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -250 0 0 {name=MIP0B l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -220 0 1 {name=l9 lab=trim0_d}
C {lab_pin.sym} 230 -250 0 0 {name=l10 lab=trim0_n}
C {lab_pin.sym} 270 -280 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 270 -250 0 1 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -120 0 0 {name=MIN0B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -150 0 1 {name=l13 lab=trim0_d}
C {lab_pin.sym} 230 -120 0 0 {name=l14 lab=trim0_n}
C {lab_pin.sym} 270 -90 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 270 -120 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MU0 l=1.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=tail0}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 20 70 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 100 0 0 {name=MO0 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 130 0 1 {name=l21 lab=tx}
C {lab_pin.sym} 230 100 0 0 {name=l22 lab=trim0_n}
C {lab_pin.sym} 270 70 0 1 {name=l23 lab=tail0}
C {lab_pin.sym} 270 100 0 1 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MX0 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=trim0_d}
C {lab_pin.sym} 520 70 0 1 {name=l27 lab=tail0}
C {lab_pin.sym} 520 100 0 1 {name=l28 lab=vcc}
T {Bit 1} 900 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MIP1A l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -220 0 1 {name=l29 lab=trim1_n}
C {lab_pin.sym} 880 -250 0 0 {name=l30 lab=trim1}
C {lab_pin.sym} 920 -280 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 920 -250 0 1 {name=l32 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -120 0 0 {name=MIN1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l33 lab=trim1_n}
C {lab_pin.sym} 880 -120 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 920 -90 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 920 -120 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -250 0 0 {name=MIP1B l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -220 0 1 {name=l37 lab=trim1_d}
C {lab_pin.sym} 1130 -250 0 0 {name=l38 lab=trim1_n}
C {lab_pin.sym} 1170 -280 0 1 {name=l39 lab=vcc}
C {lab_pin.sym} 1170 -250 0 1 {name=l40 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -120 0 0 {name=MIN1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -150 0 1 {name=l41 lab=trim1_d}
C {lab_pin.sym} 1130 -120 0 0 {name=l42 lab=trim1_n}
C {lab_pin.sym} 1170 -90 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 1170 -120 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MU1 l=1.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l45 lab=tail1}
C {lab_pin.sym} 880 100 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 920 70 0 1 {name=l47 lab=vcc}
C {lab_pin.sym} 920 100 0 1 {name=l48 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 100 0 0 {name=MO1 l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 130 0 1 {name=l49 lab=tx}
C {lab_pin.sym} 1130 100 0 0 {name=l50 lab=trim1_n}
C {lab_pin.sym} 1170 70 0 1 {name=l51 lab=tail1}
C {lab_pin.sym} 1170 100 0 1 {name=l52 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MX1 l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} 1380 100 0 0 {name=l54 lab=trim1_d}
C {lab_pin.sym} 1420 70 0 1 {name=l55 lab=tail1}
C {lab_pin.sym} 1420 100 0 1 {name=l56 lab=vcc}
T {Bit 2} 1800 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -250 0 0 {name=MIP2A l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -220 0 1 {name=l57 lab=trim2_n}
C {lab_pin.sym} 1780 -250 0 0 {name=l58 lab=trim2}
C {lab_pin.sym} 1820 -280 0 1 {name=l59 lab=vcc}
C {lab_pin.sym} 1820 -250 0 1 {name=l60 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -120 0 0 {name=MIN2A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 0 1 {name=l61 lab=trim2_n}
C {lab_pin.sym} 1780 -120 0 0 {name=l62 lab=trim2}
C {lab_pin.sym} 1820 -90 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 1820 -120 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -250 0 0 {name=MIP2B l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -220 0 1 {name=l65 lab=trim2_d}
C {lab_pin.sym} 2030 -250 0 0 {name=l66 lab=trim2_n}
C {lab_pin.sym} 2070 -280 0 1 {name=l67 lab=vcc}
C {lab_pin.sym} 2070 -250 0 1 {name=l68 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 -120 0 0 {name=MIN2B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -150 0 1 {name=l69 lab=trim2_d}
C {lab_pin.sym} 2030 -120 0 0 {name=l70 lab=trim2_n}
C {lab_pin.sym} 2070 -90 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 2070 -120 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 100 0 0 {name=MU2 l=1.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l73 lab=tail2}
C {lab_pin.sym} 1780 100 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 1820 70 0 1 {name=l75 lab=vcc}
C {lab_pin.sym} 1820 100 0 1 {name=l76 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 100 0 0 {name=MO2 l=0.4u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 130 0 1 {name=l77 lab=tx}
C {lab_pin.sym} 2030 100 0 0 {name=l78 lab=trim2_n}
C {lab_pin.sym} 2070 70 0 1 {name=l79 lab=tail2}
C {lab_pin.sym} 2070 100 0 1 {name=l80 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 100 0 0 {name=MX2 l=0.4u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 130 0 1 {name=l81 lab=gnd}
C {lab_pin.sym} 2280 100 0 0 {name=l82 lab=trim2_d}
C {lab_pin.sym} 2320 70 0 1 {name=l83 lab=tail2}
C {lab_pin.sym} 2320 100 0 1 {name=l84 lab=vcc}
T {Bit 3} 2700 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -250 0 0 {name=MIP3A l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -220 0 1 {name=l85 lab=trim3_n}
C {lab_pin.sym} 2680 -250 0 0 {name=l86 lab=trim3}
C {lab_pin.sym} 2720 -280 0 1 {name=l87 lab=vcc}
C {lab_pin.sym} 2720 -250 0 1 {name=l88 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -120 0 0 {name=MIN3A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -150 0 1 {name=l89 lab=trim3_n}
C {lab_pin.sym} 2680 -120 0 0 {name=l90 lab=trim3}
C {lab_pin.sym} 2720 -90 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 2720 -120 0 1 {name=l92 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 -250 0 0 {name=MIP3B l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 -220 0 1 {name=l93 lab=trim3_d}
C {lab_pin.sym} 2930 -250 0 0 {name=l94 lab=trim3_n}
C {lab_pin.sym} 2970 -280 0 1 {name=l95 lab=vcc}
C {lab_pin.sym} 2970 -250 0 1 {name=l96 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2950 -120 0 0 {name=MIN3B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 -150 0 1 {name=l97 lab=trim3_d}
C {lab_pin.sym} 2930 -120 0 0 {name=l98 lab=trim3_n}
C {lab_pin.sym} 2970 -90 0 1 {name=l99 lab=gnd}
C {lab_pin.sym} 2970 -120 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 100 0 0 {name=MU3 l=1.5u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l101 lab=tail3}
C {lab_pin.sym} 2680 100 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} 2720 70 0 1 {name=l103 lab=vcc}
C {lab_pin.sym} 2720 100 0 1 {name=l104 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 100 0 0 {name=MO3 l=0.4u w=24u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 130 0 1 {name=l105 lab=tx}
C {lab_pin.sym} 2930 100 0 0 {name=l106 lab=trim3_n}
C {lab_pin.sym} 2970 70 0 1 {name=l107 lab=tail3}
C {lab_pin.sym} 2970 100 0 1 {name=l108 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 100 0 0 {name=MX3 l=0.4u w=24u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 130 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 3180 100 0 0 {name=l110 lab=trim3_d}
C {lab_pin.sym} 3220 70 0 1 {name=l111 lab=tail3}
C {lab_pin.sym} 3220 100 0 1 {name=l112 lab=vcc}
T {MU0..MU3: 1, 2, 4 and 8 unit fingers (2.5 uA LSB at tt) into tx while the bit is high, to gnd while low} 0 200 0 0 0.2 0.2 {}
T {Exponential cell} 0 300 0 0 0.25 0.25 {}
T {MI0 (two fingers, 5 uA) biases QA1..QA16. The bit currents and I0 lift tx through RT,
so QB1..QB16 carry I0 exp(V(tx)/VT). RT is four units of the PTAT resistor in parallel and
the LSB is one sixth of the core branch current, so each LSB multiplies the output
by exp(ln(8)/24) = 1.090 at every temperature and corner.
RTH1..RTH4 are drawn 6 um wide like RPTATH in ikal_bias, so the law stays a resistor ratio.
Sixteen HBTs on each side hold the pair's ratio to about 3.5 % sigma, because the kit
draws a 10 % area mismatch per instance.
Self-heating is off (selft=0): at 3 uW or less a device warms by under 0.05 K,
and its thermal node sent Newton's iterations to NaN at 125 C.} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MI0 l=1.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l113 lab=xb}
C {lab_pin.sym} -20 560 0 0 {name=l114 lab=pbias}
C {lab_pin.sym} 20 530 0 1 {name=l115 lab=vcc}
C {lab_pin.sym} 20 560 0 1 {name=l116 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 250 720 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 270 690 0 1 {name=l117 lab=xb}
C {lab_pin.sym} 230 720 0 0 {name=l118 lab=xb}
C {lab_pin.sym} 270 750 0 1 {name=l119 lab=tx}
C {lab_pin.sym} 270 720 0 1 {name=l120 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 380 720 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 400 690 0 1 {name=l121 lab=xb}
C {lab_pin.sym} 360 720 0 0 {name=l122 lab=xb}
C {lab_pin.sym} 400 750 0 1 {name=l123 lab=tx}
C {lab_pin.sym} 400 720 0 1 {name=l124 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 510 720 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 530 690 0 1 {name=l125 lab=xb}
C {lab_pin.sym} 490 720 0 0 {name=l126 lab=xb}
C {lab_pin.sym} 530 750 0 1 {name=l127 lab=tx}
C {lab_pin.sym} 530 720 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 720 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 660 690 0 1 {name=l129 lab=xb}
C {lab_pin.sym} 620 720 0 0 {name=l130 lab=xb}
C {lab_pin.sym} 660 750 0 1 {name=l131 lab=tx}
C {lab_pin.sym} 660 720 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 770 720 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 790 690 0 1 {name=l133 lab=xb}
C {lab_pin.sym} 750 720 0 0 {name=l134 lab=xb}
C {lab_pin.sym} 790 750 0 1 {name=l135 lab=tx}
C {lab_pin.sym} 790 720 0 1 {name=l136 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 720 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 920 690 0 1 {name=l137 lab=xb}
C {lab_pin.sym} 880 720 0 0 {name=l138 lab=xb}
C {lab_pin.sym} 920 750 0 1 {name=l139 lab=tx}
C {lab_pin.sym} 920 720 0 1 {name=l140 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1030 720 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1050 690 0 1 {name=l141 lab=xb}
C {lab_pin.sym} 1010 720 0 0 {name=l142 lab=xb}
C {lab_pin.sym} 1050 750 0 1 {name=l143 lab=tx}
C {lab_pin.sym} 1050 720 0 1 {name=l144 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1160 720 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1180 690 0 1 {name=l145 lab=xb}
C {lab_pin.sym} 1140 720 0 0 {name=l146 lab=xb}
C {lab_pin.sym} 1180 750 0 1 {name=l147 lab=tx}
C {lab_pin.sym} 1180 720 0 1 {name=l148 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1290 900 0 0 {name=QA9 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1310 870 0 1 {name=l300 lab=xb}
C {lab_pin.sym} 1270 900 0 0 {name=l301 lab=xb}
C {lab_pin.sym} 1310 930 0 1 {name=l302 lab=tx}
C {lab_pin.sym} 1310 900 0 1 {name=l303 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1420 900 0 0 {name=QA10 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1440 870 0 1 {name=l304 lab=xb}
C {lab_pin.sym} 1400 900 0 0 {name=l305 lab=xb}
C {lab_pin.sym} 1440 930 0 1 {name=l306 lab=tx}
C {lab_pin.sym} 1440 900 0 1 {name=l307 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1550 900 0 0 {name=QA11 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1570 870 0 1 {name=l308 lab=xb}
C {lab_pin.sym} 1530 900 0 0 {name=l309 lab=xb}
C {lab_pin.sym} 1570 930 0 1 {name=l310 lab=tx}
C {lab_pin.sym} 1570 900 0 1 {name=l311 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1680 900 0 0 {name=QA12 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1700 870 0 1 {name=l312 lab=xb}
C {lab_pin.sym} 1660 900 0 0 {name=l313 lab=xb}
C {lab_pin.sym} 1700 930 0 1 {name=l314 lab=tx}
C {lab_pin.sym} 1700 900 0 1 {name=l315 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1810 900 0 0 {name=QA13 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1830 870 0 1 {name=l316 lab=xb}
C {lab_pin.sym} 1790 900 0 0 {name=l317 lab=xb}
C {lab_pin.sym} 1830 930 0 1 {name=l318 lab=tx}
C {lab_pin.sym} 1830 900 0 1 {name=l319 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1940 900 0 0 {name=QA14 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1960 870 0 1 {name=l320 lab=xb}
C {lab_pin.sym} 1920 900 0 0 {name=l321 lab=xb}
C {lab_pin.sym} 1960 930 0 1 {name=l322 lab=tx}
C {lab_pin.sym} 1960 900 0 1 {name=l323 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2070 900 0 0 {name=QA15 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2090 870 0 1 {name=l324 lab=xb}
C {lab_pin.sym} 2050 900 0 0 {name=l325 lab=xb}
C {lab_pin.sym} 2090 930 0 1 {name=l326 lab=tx}
C {lab_pin.sym} 2090 900 0 1 {name=l327 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 900 0 0 {name=QA16 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2220 870 0 1 {name=l328 lab=xb}
C {lab_pin.sym} 2180 900 0 0 {name=l329 lab=xb}
C {lab_pin.sym} 2220 930 0 1 {name=l330 lab=tx}
C {lab_pin.sym} 2220 900 0 1 {name=l331 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1290 440 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1310 410 0 1 {name=l332 lab=pexp}
C {lab_pin.sym} 1270 440 0 0 {name=l333 lab=xb}
C {lab_pin.sym} 1310 470 0 1 {name=l334 lab=gnd}
C {lab_pin.sym} 1310 440 0 1 {name=l335 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1420 440 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1440 410 0 1 {name=l336 lab=pexp}
C {lab_pin.sym} 1400 440 0 0 {name=l337 lab=xb}
C {lab_pin.sym} 1440 470 0 1 {name=l338 lab=gnd}
C {lab_pin.sym} 1440 440 0 1 {name=l339 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1550 440 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1570 410 0 1 {name=l340 lab=pexp}
C {lab_pin.sym} 1530 440 0 0 {name=l341 lab=xb}
C {lab_pin.sym} 1570 470 0 1 {name=l342 lab=gnd}
C {lab_pin.sym} 1570 440 0 1 {name=l343 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1680 440 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1700 410 0 1 {name=l344 lab=pexp}
C {lab_pin.sym} 1660 440 0 0 {name=l345 lab=xb}
C {lab_pin.sym} 1700 470 0 1 {name=l346 lab=gnd}
C {lab_pin.sym} 1700 440 0 1 {name=l347 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1810 440 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1830 410 0 1 {name=l348 lab=pexp}
C {lab_pin.sym} 1790 440 0 0 {name=l349 lab=xb}
C {lab_pin.sym} 1830 470 0 1 {name=l350 lab=gnd}
C {lab_pin.sym} 1830 440 0 1 {name=l351 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1940 440 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1960 410 0 1 {name=l352 lab=pexp}
C {lab_pin.sym} 1920 440 0 0 {name=l353 lab=xb}
C {lab_pin.sym} 1960 470 0 1 {name=l354 lab=gnd}
C {lab_pin.sym} 1960 440 0 1 {name=l355 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2070 440 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2090 410 0 1 {name=l356 lab=pexp}
C {lab_pin.sym} 2050 440 0 0 {name=l357 lab=xb}
C {lab_pin.sym} 2090 470 0 1 {name=l358 lab=gnd}
C {lab_pin.sym} 2090 440 0 1 {name=l359 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 440 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 2220 410 0 1 {name=l360 lab=pexp}
C {lab_pin.sym} 2180 440 0 0 {name=l361 lab=xb}
C {lab_pin.sym} 2220 470 0 1 {name=l362 lab=gnd}
C {lab_pin.sym} 2220 440 0 1 {name=l363 lab=gnd}
C {sg13g2_pr/rppd.sym} 250 870 0 0 {name=RT1 w=2e-6 l=19.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 840 0 1 {name=l149 lab=tx}
C {lab_pin.sym} 250 900 0 1 {name=l150 lab=tmid1}
C {lab_pin.sym} 230 870 0 0 {name=l151 lab=gnd}
C {sg13g2_pr/rhigh.sym} 250 1000 0 0 {name=RTH1 w=6e-6 l=4.74e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 970 0 1 {name=l152 lab=tmid1}
C {lab_pin.sym} 250 1030 0 1 {name=l153 lab=gnd}
C {lab_pin.sym} 230 1000 0 0 {name=l154 lab=gnd}
C {sg13g2_pr/rppd.sym} 400 870 0 0 {name=RT2 w=2e-6 l=19.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 840 0 1 {name=l155 lab=tx}
C {lab_pin.sym} 400 900 0 1 {name=l156 lab=tmid2}
C {lab_pin.sym} 380 870 0 0 {name=l157 lab=gnd}
C {sg13g2_pr/rhigh.sym} 400 1000 0 0 {name=RTH2 w=6e-6 l=4.74e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 1 {name=l158 lab=tmid2}
C {lab_pin.sym} 400 1030 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} 380 1000 0 0 {name=l160 lab=gnd}
C {sg13g2_pr/rppd.sym} 550 870 0 0 {name=RT3 w=2e-6 l=19.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 840 0 1 {name=l161 lab=tx}
C {lab_pin.sym} 550 900 0 1 {name=l162 lab=tmid3}
C {lab_pin.sym} 530 870 0 0 {name=l163 lab=gnd}
C {sg13g2_pr/rhigh.sym} 550 1000 0 0 {name=RTH3 w=6e-6 l=4.74e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 970 0 1 {name=l164 lab=tmid3}
C {lab_pin.sym} 550 1030 0 1 {name=l165 lab=gnd}
C {lab_pin.sym} 530 1000 0 0 {name=l166 lab=gnd}
C {sg13g2_pr/rppd.sym} 700 870 0 0 {name=RT4 w=2e-6 l=19.66e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 840 0 1 {name=l167 lab=tx}
C {lab_pin.sym} 700 900 0 1 {name=l168 lab=tmid4}
C {lab_pin.sym} 680 870 0 0 {name=l169 lab=gnd}
C {sg13g2_pr/rhigh.sym} 700 1000 0 0 {name=RTH4 w=6e-6 l=4.74e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 970 0 1 {name=l170 lab=tmid4}
C {lab_pin.sym} 700 1030 0 1 {name=l171 lab=gnd}
C {lab_pin.sym} 680 1000 0 0 {name=l172 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 250 580 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 270 550 0 1 {name=l173 lab=pexp}
C {lab_pin.sym} 230 580 0 0 {name=l174 lab=xb}
C {lab_pin.sym} 270 610 0 1 {name=l175 lab=gnd}
C {lab_pin.sym} 270 580 0 1 {name=l176 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 380 580 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 400 550 0 1 {name=l177 lab=pexp}
C {lab_pin.sym} 360 580 0 0 {name=l178 lab=xb}
C {lab_pin.sym} 400 610 0 1 {name=l179 lab=gnd}
C {lab_pin.sym} 400 580 0 1 {name=l180 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 510 580 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 530 550 0 1 {name=l181 lab=pexp}
C {lab_pin.sym} 490 580 0 0 {name=l182 lab=xb}
C {lab_pin.sym} 530 610 0 1 {name=l183 lab=gnd}
C {lab_pin.sym} 530 580 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 640 580 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 660 550 0 1 {name=l185 lab=pexp}
C {lab_pin.sym} 620 580 0 0 {name=l186 lab=xb}
C {lab_pin.sym} 660 610 0 1 {name=l187 lab=gnd}
C {lab_pin.sym} 660 580 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 770 580 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 790 550 0 1 {name=l189 lab=pexp}
C {lab_pin.sym} 750 580 0 0 {name=l190 lab=xb}
C {lab_pin.sym} 790 610 0 1 {name=l191 lab=gnd}
C {lab_pin.sym} 790 580 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 580 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 920 550 0 1 {name=l193 lab=pexp}
C {lab_pin.sym} 880 580 0 0 {name=l194 lab=xb}
C {lab_pin.sym} 920 610 0 1 {name=l195 lab=gnd}
C {lab_pin.sym} 920 580 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1030 580 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1050 550 0 1 {name=l197 lab=pexp}
C {lab_pin.sym} 1010 580 0 0 {name=l198 lab=xb}
C {lab_pin.sym} 1050 610 0 1 {name=l199 lab=gnd}
C {lab_pin.sym} 1050 580 0 1 {name=l200 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1160 580 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1180 550 0 1 {name=l201 lab=pexp}
C {lab_pin.sym} 1140 580 0 0 {name=l202 lab=xb}
C {lab_pin.sym} 1180 610 0 1 {name=l203 lab=gnd}
C {lab_pin.sym} 1180 580 0 1 {name=l204 lab=gnd}
T {MD 40, MREF2 1022 and MREF3 839 fingers of w 8 um and l 2 um carry at most 1 uA per finger
at code 15 (0.6 uA at tt), so the outputs lose at most 1.4 % from 0.75 to 0.20 V under vcc at code 15
at every corner and hot crossing. The same area at l 1.5 um or l 2.5 um loses about 0.1 % more, and the
earlier fingers, four times denser at l 1.5 um, lost 3.8 % at the ff, bcs, 125 C, 1.425 V crossing.
The fixed share, about 18 % of ref2 and ref3 at code 8, shortens the lowest steps, where the stage gain
is steepest against current. MNS sinks 6/11 of MFS (two pbias fingers) from pexp, so MD carries it
beside the QB current and the outputs deliver it at their own low density. Fingers on pbias run
three to four times denser and would lose 3.5 to 4.5 % at 0.20 V under vcc when hot.
MF3, one pbias finger, tops up the fixed share of ref3 to that of the earlier law. It carries 0.5 %
of ref3 at code 15, so its own compliance does not count.
Stage 1 is held by its own loop from iref1 of ikal_bias and takes no share of the trim.} 1400 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 560 0 0 {name=MD l=2u w=320u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 590 0 1 {name=l205 lab=pexp}
C {lab_pin.sym} 1380 560 0 0 {name=l206 lab=pexp}
C {lab_pin.sym} 1420 530 0 1 {name=l207 lab=vcc}
C {lab_pin.sym} 1420 560 0 1 {name=l208 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 560 0 0 {name=MREF2 l=2u w=8176u ng=1022 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 590 0 1 {name=l209 lab=iref2}
C {lab_pin.sym} 1630 560 0 0 {name=l210 lab=pexp}
C {lab_pin.sym} 1670 530 0 1 {name=l211 lab=vcc}
C {lab_pin.sym} 1670 560 0 1 {name=l212 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 560 0 0 {name=MREF3 l=2u w=6712u ng=839 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 590 0 1 {name=l213 lab=iref3}
C {lab_pin.sym} 1880 560 0 0 {name=l214 lab=pexp}
C {lab_pin.sym} 1920 530 0 1 {name=l215 lab=vcc}
C {lab_pin.sym} 1920 560 0 1 {name=l216 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 760 0 0 {name=MF3 l=1.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 790 0 1 {name=l225 lab=iref3}
C {lab_pin.sym} 1880 760 0 0 {name=l226 lab=pbias}
C {lab_pin.sym} 1920 730 0 1 {name=l227 lab=vcc}
C {lab_pin.sym} 1920 760 0 1 {name=l228 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2550 560 0 0 {name=MFS l=1.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 590 0 1 {name=l364 lab=fix}
C {lab_pin.sym} 2530 560 0 0 {name=l365 lab=pbias}
C {lab_pin.sym} 2570 530 0 1 {name=l366 lab=vcc}
C {lab_pin.sym} 2570 560 0 1 {name=l367 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2550 760 0 0 {name=MNF l=4u w=22u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 730 0 1 {name=l368 lab=fix}
C {lab_pin.sym} 2530 760 0 0 {name=l369 lab=fix}
C {lab_pin.sym} 2570 790 0 1 {name=l370 lab=gnd}
C {lab_pin.sym} 2570 760 0 1 {name=l371 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 760 0 0 {name=MNS l=4u w=12u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 730 0 1 {name=l372 lab=pexp}
C {lab_pin.sym} 2780 760 0 0 {name=l373 lab=fix}
C {lab_pin.sym} 2820 790 0 1 {name=l374 lab=gnd}
C {lab_pin.sym} 2820 760 0 1 {name=l375 lab=gnd}
T {MNF and MNS: l 4 um holds the 6/11 ratio within 1 % while MNS
sits at pexp (0.61 to 1.0 V) and MNF at its own gate (0.63 to 0.77 V).} 2550 860 0 0 0.2 0.2 {}
T {Wire loads until extraction: 20 fF on ports, 5 fF inside} -40 1110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l229 lab=trim0_n}
C {lab_pin.sym} 0 1230 0 1 {name=l230 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 120 1200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l231 lab=trim0_d}
C {lab_pin.sym} 120 1230 0 1 {name=l232 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 240 1200 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 1170 0 1 {name=l233 lab=trim1_n}
C {lab_pin.sym} 240 1230 0 1 {name=l234 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 360 1200 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 1170 0 1 {name=l235 lab=trim1_d}
C {lab_pin.sym} 360 1230 0 1 {name=l236 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 480 1200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l237 lab=trim2_n}
C {lab_pin.sym} 480 1230 0 1 {name=l238 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l239 lab=trim2_d}
C {lab_pin.sym} 600 1230 0 1 {name=l240 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 720 1200 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l241 lab=trim3_n}
C {lab_pin.sym} 720 1230 0 1 {name=l242 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 1200 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 1170 0 1 {name=l243 lab=trim3_d}
C {lab_pin.sym} 840 1230 0 1 {name=l244 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 960 1200 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 1170 0 1 {name=l245 lab=tail0}
C {lab_pin.sym} 960 1230 0 1 {name=l246 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1080 1200 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 1170 0 1 {name=l247 lab=tail1}
C {lab_pin.sym} 1080 1230 0 1 {name=l248 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l249 lab=tail2}
C {lab_pin.sym} 1200 1230 0 1 {name=l250 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1320 1200 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l251 lab=tail3}
C {lab_pin.sym} 1320 1230 0 1 {name=l252 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 1360 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1330 0 1 {name=l253 lab=xb}
C {lab_pin.sym} 0 1390 0 1 {name=l254 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 120 1360 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 1330 0 1 {name=l255 lab=tx}
C {lab_pin.sym} 120 1390 0 1 {name=l256 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 240 1360 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 1330 0 1 {name=l257 lab=tmid1}
C {lab_pin.sym} 240 1390 0 1 {name=l258 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 360 1360 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 1330 0 1 {name=l259 lab=tmid2}
C {lab_pin.sym} 360 1390 0 1 {name=l260 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 480 1360 0 0 {name=CW17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 1330 0 1 {name=l261 lab=tmid3}
C {lab_pin.sym} 480 1390 0 1 {name=l262 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 1360 0 0 {name=CW18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1330 0 1 {name=l263 lab=tmid4}
C {lab_pin.sym} 600 1390 0 1 {name=l264 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 720 1360 0 0 {name=CW19 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 1330 0 1 {name=l265 lab=pexp}
C {lab_pin.sym} 720 1390 0 1 {name=l266 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 1360 0 0 {name=CW20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 1330 0 1 {name=l267 lab=pbias}
C {lab_pin.sym} 840 1390 0 1 {name=l268 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 960 1360 0 0 {name=CW21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 1330 0 1 {name=l269 lab=trim0}
C {lab_pin.sym} 960 1390 0 1 {name=l270 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1080 1360 0 0 {name=CW22 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1080 1330 0 1 {name=l271 lab=trim1}
C {lab_pin.sym} 1080 1390 0 1 {name=l272 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 1360 0 0 {name=CW23 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1330 0 1 {name=l273 lab=trim2}
C {lab_pin.sym} 1200 1390 0 1 {name=l274 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1320 1360 0 0 {name=CW24 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1320 1330 0 1 {name=l275 lab=trim3}
C {lab_pin.sym} 1320 1390 0 1 {name=l276 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 120 1520 0 0 {name=CW26 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 120 1490 0 1 {name=l279 lab=iref2}
C {lab_pin.sym} 120 1550 0 1 {name=l280 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 240 1520 0 0 {name=CW27 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 240 1490 0 1 {name=l281 lab=iref3}
C {lab_pin.sym} 240 1550 0 1 {name=l282 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 360 1520 0 0 {name=CW28 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 1490 0 1 {name=l376 lab=fix}
C {lab_pin.sym} 360 1550 0 1 {name=l377 lab=gnd}
