* ==============================================================================
*  powerup.inc  --  one analysis from a reset, retried over power-up profiles
* ==============================================================================
* Included inside a .control block after "set powerup_analysis = op", or = sp,
* ac or noise with its arguments in powerup_sweep. A deck that wants Newton's
* operating point where it converges sets powerup_newton = 0 first. The
* command is chosen by name, because ngspice expands an alias when it reads a
* loop, and the deck's own loops would run it before it was set. A failed op
* still leaves a plot, with empty vectors, so op must also give the supply
* node vcc a value. A failed sp, ac or noise analysis leaves no plot.
*
* ngspice falls back to a transient operating point whenever Newton and
* source stepping fail, and the small-signal analysis then takes the matrix
* of the last time step (doc/failures.rst, entries 3 and 20). The fallback is
* a real power-up: supplies ramped over 10 us, run to 100 us in steps of at
* most 0.2 us. Where a step size stops on a time step, the circuit is reset
* and the next profile is tried, with the steps of the trim bench
* (python/ikal/trimbench.py). Every try starts from a reset, because a retry
* from a failed state once ended with the core off.
*
* A failed try leaves its ngspice errors in the log, and signoff voids any run
* whose log holds one. A retried run therefore writes its figures and data
* files but gives no verdict under signoff.

strcmp powerup_op $powerup_analysis op
strcmp powerup_sp $powerup_analysis sp
strcmp powerup_ac $powerup_analysis ac
strcmp powerup_noise $powerup_analysis noise
if $?powerup_newton eq 0
  set powerup_newton = 1
end
set powerup_steps = ( "200n" "150n" "100n" "300n" "500n" "700n" )
set powerup_profile = 0
set powerup_taken = 0
foreach powerup_step $powerup_steps
  let powerup_count = $powerup_profile + 1
  set powerup_profile = "$&powerup_count"
  reset
  set powerup_before = $curplot
  optran $powerup_newton 0 1 $powerup_step 100u 10u
  if $powerup_op eq 0
    op
  end
  if $powerup_sp eq 0
    sp $powerup_sweep
  end
  if $powerup_ac eq 0
    ac $powerup_sweep
  end
  if $powerup_noise eq 0
    noise $powerup_sweep
  end

  strcmp powerup_same $curplot $powerup_before
  if $powerup_same ne 0
    if $powerup_op eq 0
      let powerup_points = length(vcc)
      if powerup_points gt 0
        set powerup_taken = $powerup_profile
      end
    else
      set powerup_taken = $powerup_profile
    end
  end
  if $powerup_taken ne 0
    echo powerup: profile $powerup_taken (optran $powerup_newton 0 1 $powerup_step 100u 10u)
    break
  end
end
if $powerup_taken eq 0
  echo powerup: no profile gave an operating point for $powerup_analysis
end
