* ==============================================================================
*  ikal_lna.spice  --  IKAL hard macro
* ==============================================================================
* The pad and the mixer load are bench fixtures and stay out of this cell.
* ikal_core comes with the cell netlists, drawn and extracted or schematic.

.include ikal_coil.spice

.subckt ikal_lna rfin rfout vcc gnd trim0 trim1 trim2 trim3
xcore vcc gnd rfin lad vb1 b1 ref2 ref3 rfout iref1 itail ikal_core

* ladder coils
xl1 lad vb1 ikal_coil l=2.88n
xl2 lad b1 ikal_coil l=0.853n

* bias and trim
xbias vcc gnd pbias iref1 itail ikal_bias
xdac vcc gnd pbias trim0 trim1 trim2 trim3 ref2 ref3 ikal_dac
.ends ikal_lna
