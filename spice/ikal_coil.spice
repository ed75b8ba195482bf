* ==============================================================================
*  ikal_coil.spice  --  lumped coil, Q of 10 at 6.5 GHz
* ==============================================================================
* The series loss is fixed at 6.5 GHz, so Q grows with frequency. The kit has
* no inductor model and the coils sit outside the drawn core.

.subckt ikal_coil a b l=1n
.param rloss={2*3.141592653589793*6.5e9*l/10}
lcoil a mid {l}
rloss mid b {rloss}
.ends ikal_coil
