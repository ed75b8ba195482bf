* ikal_core, extracted by Magic
.subckt ikal_core vcc gnd in out
X0 x1_e gnd gnd rppd l=1u w=2u b=0
X1 out vcc gnd rppd l=2.005u w=4u b=0
X2 x1_e gnd cap_cmim l=10u w=10u
X3 vcc gnd cap_cmim l=20u w=20u
X4 vcc gnd cap_cmim l=20u w=20u
X5 in in gnd gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X6 gnd in in gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X7 net_5_1 vcc gnd rppd l=5u w=1u b=0
X8 in net_5_1
+ gnd rppd l=5u w=1u b=0
X1_XQ1 out in x1_e gnd npn13g2 nx=2
Cw0 out gnd 1.2e-15
Cw1 x1_e vcc 2.0e-16
Rfloat0 net_9_2 0 1e15
.ends ikal_core
