smoothread power_down: supply current and OUT with EN low, wake after 2 us and 1 ms
* ----------------------------------------------------------------------
* power_down.sp  -  power-down current, output level and wake time
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include channel.inc
.include trim_pins.inc
.include guess_core.inc
.include power_down.inc

.control
* full-node guess at this temperature
alterparam guess_temp = $temp
reset

set taps = ( bias input mirror dac tia buffer )
let wake_worst = 0
let wake_dead = 0
let pd_current_na = -1
let out_pd_mv = -1

foreach down 2u 1m
  alterparam tdown = $down
  reset
  let tdown = $down
  let tstop = 210e-6 + tdown
  * A step of 200 ns let the EN edge stall on "timestep too small" at
  * the bias once the DAC and the buffer were drawn; 100 ns does not.
  tran 20n $&tstop 0 100n
  let en_rise = 60.01e-6 + tdown

  * running values before EN fell
  meas tran out_run avg v(out) from=55u to=60u
  meas tran idd_run avg i(vdd) from=55u to=60u

  * with EN low: current over the last 10 us of the long power-down,
  * each block from its tap, and OUT into its 2 pF
  if tdown gt 100e-6
    let pd_from = en_rise - 10e-6
    let pd_to = en_rise - 0.01e-6
    meas tran idd_pd avg i(vdd) from=$&pd_from to=$&pd_to
    let pd_current_na = abs(1e9*idd_pd)
    foreach tap $taps
      meas tran idd_pd_$tap avg i(vtap$tap) from=$&pd_from to=$&pd_to
      let pd_{$tap}_na = 1e9*idd_pd_{$tap}
      print pd_{$tap}_na
    end
    meas tran out_pd max v(out) from=$&pd_from to=$&pd_to
    let out_pd_mv = 1e3*out_pd
    print pd_current_na out_pd_mv
  end

  * wake against the running point before EN fell
  .include wake.inc
  if wake_back eq 0
    let wake_dead = 1
    echo "wake_dead: after $down of power-down the channel did not return to its running point"
  else
    let wake_{$down}_us = wake_us
    print wake_{$down}_us
    if wake_us gt wake_worst
      let wake_worst = wake_us
    end
  end
end

if wake_dead eq 0
  let wake_us = wake_worst
  print wake_us
end
.endc
.end
