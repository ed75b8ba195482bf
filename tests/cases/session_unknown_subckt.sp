IKAL session test, instance of an undefined subcircuit
* ==============================================================================
*  session_unknown_subckt.sp  --  deck that ngspice must refuse
* ==============================================================================

v1   in   0   dc 1
r1   in   0   1k
x1   in   0   no_such_cell

.end
