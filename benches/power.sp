* ==============================================================================
*  power.sp  --  supply power from a settled transient
* ==============================================================================
.param vdd=1.5 vdig=1.2 code=15
.param tramp=1u
.include fixture_tran.inc

vin rfsrc 0 0
rsource rfsrc rfin 50
rload rfout 0 50

.tran 10n 20u 0 50n
.meas tran icc_avg avg par('-i(vcc)') from=15u to=20u
.meas tran power_mw param='1e3*vdd*icc_avg'
.end
