* ikal_core in the form Magic extracts it, cut to the devices the tests name
.subckt ikal_core vcc gnd rfin lad vb1 b1 ref2 ref3 rfout iref1 itail
X52 c2 vcc gnd rppd l=1.31u w=5.7u b=0
X55 c1 vcc gnd rppd l=2.04u w=4u b=0
X2_XQ2 c2 x2_b2 x2_e2 gnd npn13g2 nx=8
X1_XQ1 c1 b1 gnd gnd npn13g2 nx=10
x1 vcc gnd rfin lad vb1 b1 c1 iref1 itail ikal_stage1
x3 vcc gnd c2 rfout ref3 ikal_stage3
Rfloat0 net_0_2_n245_31 0 1e15
.ends ikal_core
