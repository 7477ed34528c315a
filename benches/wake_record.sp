smoothread wake_record: OUT and VDD current recorded across the wake from power-down
* ----------------------------------------------------------------------
* wake_record.sp  -  OUT and supply current across the wake
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include channel.inc
.include trim_pins.inc
.include guess_core.inc

* ----------------------------------------------------------------------
* supply, one ammeter a block
* ----------------------------------------------------------------------
vdd        vdd  0          {vdd}
vtapbias   vdd  vddbias    0
vtapinput  vdd  vddinput   0
vtapmirror vdd  vddmirror  0
vtapdac    vdd  vdddac     0
vtaptia    vdd  vddtia     0
vtapbuffer vdd  vddbuffer  0

xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+    trim4 trim3 trim2 trim1 trim0 en out
+    pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8 sum sum out dacrd dacrd
+    vddbias vddinput vddmirror vdddac vddtia vddbuffer
+    smoothread_core

* ----------------------------------------------------------------------
* EN through about 1 kOhm, 10 ns edges
* ----------------------------------------------------------------------
* As the power-down bench: the pixels step at 5 us from the guess's
* 200 nA to 50 nA at the centre and 350 nA at the neighbours, EN falls
* at 60 us and rises after tdown.
.param tdown=2u
ven   ensrc  0  pwl(0 {vdd} 60u {vdd} 60.01u 0 {60u+tdown} 0 {60.01u+tdown} {vdd})
xren  ensrc  en  0  rppd  w=1u  l=4u

vctlcref  ctlcref  0  0
vctlnref  ctlnref  0  0
vctlc   ctlc   0  pwl(0 0.2 5u 0.2 5.2u 0.05)
vctln1  ctln1  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln2  ctln2  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln3  ctln3  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln4  ctln4  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln5  ctln5  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln6  ctln6  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln7  ctln7  0  pwl(0 0.2 5u 0.2 5.2u 0.35)
vctln8  ctln8  0  pwl(0 0.2 5u 0.2 5.2u 0.35)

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
  tran 20n $&tstop 0 200n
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
