IKAL session test, two unequal sources in parallel
* ==============================================================================
*  session_source_loop.sp  --  operating point that cannot be solved
* ==============================================================================

v1   a    0   dc 1
v2   a    0   dc 2
r1   a    0   1k

.end
