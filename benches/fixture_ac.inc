* ==============================================================================
*  fixture_ac.inc  --  static supply, trim pins, pad and mixer load
* ==============================================================================

.include ../spice/ikal_lna.spice
.include ../spice/ikal_pad.spice

* supply and trim code
vcc vcc 0 {vdd}
vtrim0 trimsrc0 0 {vdig*(floor(code/1) - 2*floor(code/2))}
vtrim1 trimsrc1 0 {vdig*(floor(code/2) - 2*floor(code/4))}
vtrim2 trimsrc2 0 {vdig*(floor(code/4) - 2*floor(code/8))}
vtrim3 trimsrc3 0 {vdig*(floor(code/8) - 2*floor(code/16))}
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k

* amplifier, pad and mixer input capacitance
xpad rfin 0 ikal_pad
xdut rfin rfout vcc 0 trim0 trim1 trim2 trim3 ikal_lna
xcmix rfout 0 cparasitic c=100f
