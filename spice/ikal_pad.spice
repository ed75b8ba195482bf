* ==============================================================================
*  ikal_pad.spice  --  RF input pad capacitance
* ==============================================================================

.subckt ikal_pad pad gnd
xcpad pad gnd cparasitic c=60f
.ends ikal_pad
