* two-level netlist for the layout's device reader
.subckt leaf vcc gnd in out
XQ1 out in e gnd npn13G2 Nx=3
XR1 e gnd gnd rppd w=2e-6 l=2.503e-6 m=1 b=0
XC1 vcc gnd cap_cmim w=10u l=10u m=1
XCW1 out gnd cparasitic C=5f
.ends
.subckt top vcc gnd a b
x1 vcc gnd a mid leaf
x2 vcc gnd mid b
+ leaf
.ends top
