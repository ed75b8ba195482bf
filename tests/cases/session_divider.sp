IKAL session test, resistive divider
* ==============================================================================
*  session_divider.sp  --  divider with a ratio of exactly 1/4
* ==============================================================================
* With rtop altered to 1k the ratio becomes exactly 1/2.

.param rtop=3k

v1   in   0   dc 1 ac 1
r1   in   out {rtop}
r2   out  0   1k

.end
