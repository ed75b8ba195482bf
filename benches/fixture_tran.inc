* ==============================================================================
*  fixture_tran.inc  --  supply ramp, trim edges, pad and mixer load
* ==============================================================================
* The trim pins rise 100 ps after the supply ramp ends, as the 1.2 V logic
* comes up with it, and stay high through a dip of vcc.

.include ../spice/ikal_lna.spice
.include ../spice/ikal_pad.spice

* supply ramp from 0 V, with an optional dip to 0 V
* A deck that uses the dip sets these parameters after this include, because
* the last .param of a name wins. By default the dip lies 1 s out, beyond
* every run.
.param dip=0 dip_start=1 dip_fall=1u dip_length=20u
vcc vcc 0 pwl(0 0 {tramp} {vdd} {dip_start} {vdd} {dip_start+dip_fall} {vdd*(1-dip)}
+ {dip_start+dip_fall+dip_length} {vdd*(1-dip)} {dip_start+dip_fall+dip_length+tramp} {vdd})

* trim code through 1 kohm with 100 ps edges
vtrim0 trimsrc0 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdig*(floor(code/1) - 2*floor(code/2))})
vtrim1 trimsrc1 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdig*(floor(code/2) - 2*floor(code/4))})
vtrim2 trimsrc2 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdig*(floor(code/4) - 2*floor(code/8))})
vtrim3 trimsrc3 0 pwl(0 0 {tramp} 0 {tramp+100p} {vdig*(floor(code/8) - 2*floor(code/16))})
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

* amplifier, pad and mixer input capacitance
xpad rfin 0 ikal_pad
xdut rfin rfout vcc 0 trim0 trim1 trim2 trim3 ikal_lna
xcmix rfout 0 cparasitic c=100f
