* ==============================================================================
*  trim_fixture.inc  --  two-port set-up for the trim point and corner
* ==============================================================================

.include fixture_ac.inc

vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
