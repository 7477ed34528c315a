smoothread wake_record: OUT and VDD current recorded across the wake from power-down
* ----------------------------------------------------------------------
* wake_record.sp  -  OUT and supply current across the wake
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

set wr_singlescale
set wr_vecnames

foreach down 20n 100n 500n 2u 1m
  alterparam tdown = $down
  reset
  let tdown = $down
  let tstop = 210e-6 + tdown
  * A step of 200 ns let the EN edge stall on "timestep too small" at
  * the bias once the DAC and the buffer were drawn; 100 ns does not.
  tran 20n $&tstop 0 100n
  let en_rise = 60.01e-6 + tdown

  * ----------------------------------------------------------------------
  * wake, judged as the power-down bench judges it
  * ----------------------------------------------------------------------
  meas tran out_run avg v(out) from=55u to=60u
  meas tran idd_run avg i(vdd) from=55u to=60u

  .include wake.inc
  if wake_back eq 0
    echo "wake_dead: after $down of power-down the channel did not return to its running point"
  else
    let wake_{$down}_us = wake_us
    print wake_{$down}_us
  end

  * ----------------------------------------------------------------------
  * curve of the long power-downs, time from EN rising
  * ----------------------------------------------------------------------
  * wrdata needs every vector as long as the plot's scale, so the window
  * is cut into a plot of its own and written there.
  if tdown gt 1e-6
    let window_from = en_rise - 5e-6
    let window_to = en_rise + 60e-6
    let window_first = nint(mean(time lt window_from)*length(time))
    let window_last = window_first + nint(mean((time ge window_from)*(time le window_to))*length(time)) - 1
    set tranplot = $curplot
    setplot new
    set windowplot = $curplot
    let time_us = 1e6*({$tranplot}.time[{$tranplot}.window_first,{$tranplot}.window_last] - {$tranplot}.en_rise)
    let out_v = {$tranplot}.v(out)[{$tranplot}.window_first,{$tranplot}.window_last]
    let idd_ua = -1e6*{$tranplot}.i(vdd)[{$tranplot}.window_first,{$tranplot}.window_last]
    setscale time_us
    wrdata wake_{$down}.txt out_v idd_ua
    setplot $tranplot
    destroy $windowplot
  end
end
.endc
.end
