v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
 ikal_dac.sch
 4-bit current-steering trim DAC
==============================================================} -400 -900 0 0 0.3 0.3 {}
T {MOS junction areas and perimeters come from w and ng
(kit subcircuits with as=0 and pre_layout=1).} -400 -600 0 0 0.2 0.2 {}
T {Unit sources MU use the ikal_bias finger (w 8 um, l 1.5 um) on pbias.
Bit k: 18 x 2^k fingers to itrim2 (45 uA LSB), 10 x 2^k to itrim3 (25 uA LSB).} -400 -540 0 0 0.2 0.2 {}
T {The trim pins drive only hv inverters on vcc, so a 1.08 V high still gives
full-swing gates: MO is on and MX off while trim is high, and the other way round.} -400 -480 0 0 0.2 0.2 {}
T {Switch bulks sit on vcc. Tied to the tail, an off switch would forward-bias its drain
junction whenever the output stands above the dumping tail.} -400 -420 0 0 0.2 0.2 {}
T {Bit 0} 0 -380 0 0 0.25 0.25 {}
T {Bit 1} 900 -380 0 0 0.25 0.25 {}
T {Bit 2} 1800 -380 0 0 0.25 0.25 {}
T {Bit 3} 2700 -380 0 0 0.25 0.25 {}
T {Wire loads until extraction: 20 fF on ports, 5 fF inside} -40 610 0 0 0.25 0.25 {}
C {iopin.sym} -360 -700 0 0 {name=p1 lab=vcc}
C {iopin.sym} -360 -680 0 0 {name=p2 lab=gnd}
C {ipin.sym} -360 -660 0 0 {name=p3 lab=pbias}
C {ipin.sym} -260 -700 0 0 {name=p4 lab=trim0}
C {ipin.sym} -260 -680 0 0 {name=p5 lab=trim1}
C {ipin.sym} -260 -660 0 0 {name=p6 lab=trim2}
C {ipin.sym} -160 -700 0 0 {name=p7 lab=trim3}
C {opin.sym} -160 -680 0 0 {name=p8 lab=itrim2}
C {opin.sym} -160 -660 0 0 {name=p9 lab=itrim3}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MU2_0 l=1.5u w=144u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=tail2_0}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 20 70 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 100 0 0 {name=MO2_0 l=0.4u w=54u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 130 0 1 {name=l21 lab=itrim2}
C {lab_pin.sym} 230 100 0 0 {name=l22 lab=trim0_n}
C {lab_pin.sym} 270 70 0 1 {name=l23 lab=tail2_0}
C {lab_pin.sym} 270 100 0 1 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MX2_0 l=0.4u w=18u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=trim0_d}
C {lab_pin.sym} 520 70 0 1 {name=l27 lab=tail2_0}
C {lab_pin.sym} 520 100 0 1 {name=l28 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MU3_0 l=1.5u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=tail3_0}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=vcc}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 300 0 0 {name=MO3_0 l=0.4u w=30u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 330 0 1 {name=l33 lab=itrim3}
C {lab_pin.sym} 230 300 0 0 {name=l34 lab=trim0_n}
C {lab_pin.sym} 270 270 0 1 {name=l35 lab=tail3_0}
C {lab_pin.sym} 270 300 0 1 {name=l36 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MX3_0 l=0.4u w=12u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=trim0_d}
C {lab_pin.sym} 520 270 0 1 {name=l39 lab=tail3_0}
C {lab_pin.sym} 520 300 0 1 {name=l40 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=MIP1A l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -220 0 1 {name=l41 lab=trim1_n}
C {lab_pin.sym} 880 -250 0 0 {name=l42 lab=trim1}
C {lab_pin.sym} 920 -280 0 1 {name=l43 lab=vcc}
C {lab_pin.sym} 920 -250 0 1 {name=l44 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -120 0 0 {name=MIN1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l45 lab=trim1_n}
C {lab_pin.sym} 880 -120 0 0 {name=l46 lab=trim1}
C {lab_pin.sym} 920 -90 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 920 -120 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -250 0 0 {name=MIP1B l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -220 0 1 {name=l49 lab=trim1_d}
C {lab_pin.sym} 1130 -250 0 0 {name=l50 lab=trim1_n}
C {lab_pin.sym} 1170 -280 0 1 {name=l51 lab=vcc}
C {lab_pin.sym} 1170 -250 0 1 {name=l52 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -120 0 0 {name=MIN1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -150 0 1 {name=l53 lab=trim1_d}
C {lab_pin.sym} 1130 -120 0 0 {name=l54 lab=trim1_n}
C {lab_pin.sym} 1170 -90 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 1170 -120 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MU2_1 l=1.5u w=288u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l57 lab=tail2_1}
C {lab_pin.sym} 880 100 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 920 70 0 1 {name=l59 lab=vcc}
C {lab_pin.sym} 920 100 0 1 {name=l60 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 100 0 0 {name=MO2_1 l=0.4u w=108u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 130 0 1 {name=l61 lab=itrim2}
C {lab_pin.sym} 1130 100 0 0 {name=l62 lab=trim1_n}
C {lab_pin.sym} 1170 70 0 1 {name=l63 lab=tail2_1}
C {lab_pin.sym} 1170 100 0 1 {name=l64 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MX2_1 l=0.4u w=36u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l65 lab=gnd}
C {lab_pin.sym} 1380 100 0 0 {name=l66 lab=trim1_d}
C {lab_pin.sym} 1420 70 0 1 {name=l67 lab=tail2_1}
C {lab_pin.sym} 1420 100 0 1 {name=l68 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MU3_1 l=1.5u w=160u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l69 lab=tail3_1}
C {lab_pin.sym} 880 300 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 920 270 0 1 {name=l71 lab=vcc}
C {lab_pin.sym} 920 300 0 1 {name=l72 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 300 0 0 {name=MO3_1 l=0.4u w=60u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 330 0 1 {name=l73 lab=itrim3}
C {lab_pin.sym} 1130 300 0 0 {name=l74 lab=trim1_n}
C {lab_pin.sym} 1170 270 0 1 {name=l75 lab=tail3_1}
C {lab_pin.sym} 1170 300 0 1 {name=l76 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MX3_1 l=0.4u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l77 lab=gnd}
C {lab_pin.sym} 1380 300 0 0 {name=l78 lab=trim1_d}
C {lab_pin.sym} 1420 270 0 1 {name=l79 lab=tail3_1}
C {lab_pin.sym} 1420 300 0 1 {name=l80 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -250 0 0 {name=MIP2A l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -220 0 1 {name=l81 lab=trim2_n}
C {lab_pin.sym} 1780 -250 0 0 {name=l82 lab=trim2}
C {lab_pin.sym} 1820 -280 0 1 {name=l83 lab=vcc}
C {lab_pin.sym} 1820 -250 0 1 {name=l84 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -120 0 0 {name=MIN2A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -150 0 1 {name=l85 lab=trim2_n}
C {lab_pin.sym} 1780 -120 0 0 {name=l86 lab=trim2}
C {lab_pin.sym} 1820 -90 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 1820 -120 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -250 0 0 {name=MIP2B l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -220 0 1 {name=l89 lab=trim2_d}
C {lab_pin.sym} 2030 -250 0 0 {name=l90 lab=trim2_n}
C {lab_pin.sym} 2070 -280 0 1 {name=l91 lab=vcc}
C {lab_pin.sym} 2070 -250 0 1 {name=l92 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 -120 0 0 {name=MIN2B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -150 0 1 {name=l93 lab=trim2_d}
C {lab_pin.sym} 2030 -120 0 0 {name=l94 lab=trim2_n}
C {lab_pin.sym} 2070 -90 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 2070 -120 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 100 0 0 {name=MU2_2 l=1.5u w=576u ng=72 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l97 lab=tail2_2}
C {lab_pin.sym} 1780 100 0 0 {name=l98 lab=pbias}
C {lab_pin.sym} 1820 70 0 1 {name=l99 lab=vcc}
C {lab_pin.sym} 1820 100 0 1 {name=l100 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 100 0 0 {name=MO2_2 l=0.4u w=216u ng=72 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 130 0 1 {name=l101 lab=itrim2}
C {lab_pin.sym} 2030 100 0 0 {name=l102 lab=trim2_n}
C {lab_pin.sym} 2070 70 0 1 {name=l103 lab=tail2_2}
C {lab_pin.sym} 2070 100 0 1 {name=l104 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 100 0 0 {name=MX2_2 l=0.4u w=72u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 130 0 1 {name=l105 lab=gnd}
C {lab_pin.sym} 2280 100 0 0 {name=l106 lab=trim2_d}
C {lab_pin.sym} 2320 70 0 1 {name=l107 lab=tail2_2}
C {lab_pin.sym} 2320 100 0 1 {name=l108 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=MU3_2 l=1.5u w=320u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l109 lab=tail3_2}
C {lab_pin.sym} 1780 300 0 0 {name=l110 lab=pbias}
C {lab_pin.sym} 1820 270 0 1 {name=l111 lab=vcc}
C {lab_pin.sym} 1820 300 0 1 {name=l112 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 300 0 0 {name=MO3_2 l=0.4u w=120u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 330 0 1 {name=l113 lab=itrim3}
C {lab_pin.sym} 2030 300 0 0 {name=l114 lab=trim2_n}
C {lab_pin.sym} 2070 270 0 1 {name=l115 lab=tail3_2}
C {lab_pin.sym} 2070 300 0 1 {name=l116 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 300 0 0 {name=MX3_2 l=0.4u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 330 0 1 {name=l117 lab=gnd}
C {lab_pin.sym} 2280 300 0 0 {name=l118 lab=trim2_d}
C {lab_pin.sym} 2320 270 0 1 {name=l119 lab=tail3_2}
C {lab_pin.sym} 2320 300 0 1 {name=l120 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -250 0 0 {name=MIP3A l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -220 0 1 {name=l121 lab=trim3_n}
C {lab_pin.sym} 2680 -250 0 0 {name=l122 lab=trim3}
C {lab_pin.sym} 2720 -280 0 1 {name=l123 lab=vcc}
C {lab_pin.sym} 2720 -250 0 1 {name=l124 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -120 0 0 {name=MIN3A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -150 0 1 {name=l125 lab=trim3_n}
C {lab_pin.sym} 2680 -120 0 0 {name=l126 lab=trim3}
C {lab_pin.sym} 2720 -90 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 2720 -120 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 -250 0 0 {name=MIP3B l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 -220 0 1 {name=l129 lab=trim3_d}
C {lab_pin.sym} 2930 -250 0 0 {name=l130 lab=trim3_n}
C {lab_pin.sym} 2970 -280 0 1 {name=l131 lab=vcc}
C {lab_pin.sym} 2970 -250 0 1 {name=l132 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2950 -120 0 0 {name=MIN3B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 -150 0 1 {name=l133 lab=trim3_d}
C {lab_pin.sym} 2930 -120 0 0 {name=l134 lab=trim3_n}
C {lab_pin.sym} 2970 -90 0 1 {name=l135 lab=gnd}
C {lab_pin.sym} 2970 -120 0 1 {name=l136 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 100 0 0 {name=MU2_3 l=1.5u w=1152u ng=144 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l137 lab=tail2_3}
C {lab_pin.sym} 2680 100 0 0 {name=l138 lab=pbias}
C {lab_pin.sym} 2720 70 0 1 {name=l139 lab=vcc}
C {lab_pin.sym} 2720 100 0 1 {name=l140 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 100 0 0 {name=MO2_3 l=0.4u w=432u ng=144 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 130 0 1 {name=l141 lab=itrim2}
C {lab_pin.sym} 2930 100 0 0 {name=l142 lab=trim3_n}
C {lab_pin.sym} 2970 70 0 1 {name=l143 lab=tail2_3}
C {lab_pin.sym} 2970 100 0 1 {name=l144 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 100 0 0 {name=MX2_3 l=0.4u w=144u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 130 0 1 {name=l145 lab=gnd}
C {lab_pin.sym} 3180 100 0 0 {name=l146 lab=trim3_d}
C {lab_pin.sym} 3220 70 0 1 {name=l147 lab=tail2_3}
C {lab_pin.sym} 3220 100 0 1 {name=l148 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 300 0 0 {name=MU3_3 l=1.5u w=640u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 330 0 1 {name=l149 lab=tail3_3}
C {lab_pin.sym} 2680 300 0 0 {name=l150 lab=pbias}
C {lab_pin.sym} 2720 270 0 1 {name=l151 lab=vcc}
C {lab_pin.sym} 2720 300 0 1 {name=l152 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 300 0 0 {name=MO3_3 l=0.4u w=240u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 330 0 1 {name=l153 lab=itrim3}
C {lab_pin.sym} 2930 300 0 0 {name=l154 lab=trim3_n}
C {lab_pin.sym} 2970 270 0 1 {name=l155 lab=tail3_3}
C {lab_pin.sym} 2970 300 0 1 {name=l156 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 300 0 0 {name=MX3_3 l=0.4u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l157 lab=gnd}
C {lab_pin.sym} 3180 300 0 0 {name=l158 lab=trim3_d}
C {lab_pin.sym} 3220 270 0 1 {name=l159 lab=tail3_3}
C {lab_pin.sym} 3220 300 0 1 {name=l160 lab=vcc}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l161 lab=trim0_n}
C {lab_pin.sym} 0 730 0 1 {name=l162 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 120 700 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l163 lab=trim0_d}
C {lab_pin.sym} 120 730 0 1 {name=l164 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 240 700 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 670 0 1 {name=l165 lab=tail2_0}
C {lab_pin.sym} 240 730 0 1 {name=l166 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 360 700 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 670 0 1 {name=l167 lab=tail3_0}
C {lab_pin.sym} 360 730 0 1 {name=l168 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 480 700 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 670 0 1 {name=l169 lab=trim1_n}
C {lab_pin.sym} 480 730 0 1 {name=l170 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l171 lab=trim1_d}
C {lab_pin.sym} 600 730 0 1 {name=l172 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 720 700 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l173 lab=tail2_1}
C {lab_pin.sym} 720 730 0 1 {name=l174 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 700 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 670 0 1 {name=l175 lab=tail3_1}
C {lab_pin.sym} 840 730 0 1 {name=l176 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 960 700 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 670 0 1 {name=l177 lab=trim2_n}
C {lab_pin.sym} 960 730 0 1 {name=l178 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1080 700 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 670 0 1 {name=l179 lab=trim2_d}
C {lab_pin.sym} 1080 730 0 1 {name=l180 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 670 0 1 {name=l181 lab=tail2_2}
C {lab_pin.sym} 1200 730 0 1 {name=l182 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1320 700 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l183 lab=tail3_2}
C {lab_pin.sym} 1320 730 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 0 830 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 800 0 1 {name=l185 lab=trim3_n}
C {lab_pin.sym} 0 860 0 1 {name=l186 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 120 830 0 0 {name=CW14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 800 0 1 {name=l187 lab=trim3_d}
C {lab_pin.sym} 120 860 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 240 830 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 800 0 1 {name=l189 lab=tail2_3}
C {lab_pin.sym} 240 860 0 1 {name=l190 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 360 830 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 800 0 1 {name=l191 lab=tail3_3}
C {lab_pin.sym} 360 860 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 480 830 0 0 {name=CW17 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 800 0 1 {name=l193 lab=pbias}
C {lab_pin.sym} 480 860 0 1 {name=l194 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 830 0 0 {name=CW18 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 800 0 1 {name=l195 lab=trim0}
C {lab_pin.sym} 600 860 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 720 830 0 0 {name=CW19 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 800 0 1 {name=l197 lab=trim1}
C {lab_pin.sym} 720 860 0 1 {name=l198 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 840 830 0 0 {name=CW20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 800 0 1 {name=l199 lab=trim2}
C {lab_pin.sym} 840 860 0 1 {name=l200 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 960 830 0 0 {name=CW21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 800 0 1 {name=l201 lab=trim3}
C {lab_pin.sym} 960 860 0 1 {name=l202 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1080 830 0 0 {name=CW22 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1080 800 0 1 {name=l203 lab=itrim2}
C {lab_pin.sym} 1080 860 0 1 {name=l204 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 830 0 0 {name=CW23 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 800 0 1 {name=l205 lab=itrim3}
C {lab_pin.sym} 1200 860 0 1 {name=l206 lab=gnd}
