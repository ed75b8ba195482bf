* ==============================================================================
*  ikal_core.spice  --  drawn core: three gain stages and decoupling
* ==============================================================================
.subckt ikal_core vcc gnd rfin lad vb1 b1 ref2 ref3 rfout iref1 itail
x1 vcc gnd rfin lad vb1 b1 c1 iref1 itail ikal_stage1
x2 vcc gnd c1 c2 ref2 ikal_stage2
x3 vcc gnd c2 rfout ref3 ikal_stage3

* vcc decoupling, 4 x 5 pF
xcd1 vcc gnd cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcd2 vcc gnd cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcd3 vcc gnd cap_cmim w=57.7e-6 l=57.7e-6 m=1
xcd4 vcc gnd cap_cmim w=57.7e-6 l=57.7e-6 m=1
.ends ikal_core
