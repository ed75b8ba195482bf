IKAL session test, resistor with a linear temperature coefficient
* ==============================================================================
*  session_tc_resistor.sp  --  1 V across 1 kohm with tc1 = 0.01 per K
* ==============================================================================
* The resistance is 1k (1 + 0.01 (T - 27)), so the source current is
* -1 mA at 27 C, -0.5 mA at 127 C and -2 mA at -23 C.

v1   a    0   dc 1
r1   a    0   1k tc1=0.01

.temp 27
.end
