* ==============================================================================
*  powerup.sp  --  bias core start from a supply ramp or dip
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=0
.param tramp=10u
.include fixture_tran.inc
.include guard.inc

* ramp, hold and dip
* The run holds the supply for 100 us after each ramp. With dip=1 the supply
* falls to 0 V in 1 us, stays there 20 us and comes back with the same ramp.
.param dip=0 hold=100u
.param dip_start={tramp+hold}
.param tstop={tramp+hold+dip*(dip_fall+dip_length+tramp+hold)}

* Steps are held to 0.1 us over the whole run, ramp included. At ss_cold a
* 1 ms ramp with a 0.2 us limit stopped on a time step in a bias-core HBT
* at 0.85 V of supply, and ran through with 0.1 us and 50 ns.
.param tmax=100n

vin rfsrc 0 0
rsource rfsrc rfin 50
rload rfout 0 50

.save v(vcc) i(vcc) v(codeprobe)
.tran {tmax} {tstop} 0 {tmax}

.control
run
let supply = v(vcc)
let icc = -i(vcc)
let code = v(codeprobe)
set wr_singlescale
set wr_vecnames
wrdata powerup.txt supply icc code
.endc
.end
