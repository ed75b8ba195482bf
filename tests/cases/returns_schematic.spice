* ==============================================================================
*  returns_schematic.spice  --  small core for the device match of returns.py
* ==============================================================================
.subckt small_stage vcc gnd in out
XQ1 out in e gnd npn13G2 Nx=2
XRE e gnd gnd rppd w=2e-6 l=1e-6 m=1 b=0
XCE e gnd cap_cmim w=10e-6 l=10e-6 m=1
XRL vcc out gnd rppd w=4e-6 l=2.003e-6 m=1 b=0
XRA vcc mid gnd rppd w=1e-6 l=5e-6 m=1 b=0
XRB mid in gnd rppd w=1e-6 l=5e-6 m=1 b=0
XMT in in gnd gnd sg13_hv_nmos w=20u l=1u ng=2 m=1
.ends
.subckt ikal_core vcc gnd in out
x1 vcc gnd in out small_stage
xcd1 vcc gnd cap_cmim w=20e-6 l=20e-6 m=1
xcd2 vcc gnd cap_cmim w=20e-6 l=20e-6 m=1
.ends
