smoothread window: scan of textured windows, a full-scale and a dark step, whole channel
* ----------------------------------------------------------------------
* window.sp  -  scan error, calibrated scan error and settling
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include channel.inc
.include trim_pins.inc
.include enable.inc
.include guess.inc

vdd  vdd  0  {vdd}
xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+    trim4 trim3 trim2 trim1 trim0 en out smoothread

* ----------------------------------------------------------------------
* pixel controls, 1 uA per volt, 200 ns edges
* ----------------------------------------------------------------------
* Windows of 20 us: a start at d = 0, calibration at d = -225 and +225 nA,
* six textured windows (d = 25, -87.5, 55, 215, -130 and 0 nA), then d =
* -300 nA and the step to +300 nA with the centre at 50 nA, held 60 us.
* Then a flat field at 350 nA for 20 us and the dark step of all nine to
* 50 nA, held 60 us. Its d stays at 0, but the neighbours fall at once and
* the centre's copy lags, so OUT falls below 1.5 V and returns through the
* mirror pole at 50 nA, as the full step's 1.2 V tail does.
vctlcref  ctlcref  0  0
vctlnref  ctlnref  0  0

vctlc   ctlc  0 pwl(
+    0.0u  0.2000    20.0u  0.2000
+   20.2u  0.3125    40.0u  0.3125
+   40.2u  0.0875    60.0u  0.0875
+   60.2u  0.1700    80.0u  0.1700
+   80.2u  0.3000   100.0u  0.3000
+  100.2u  0.0600   120.0u  0.0600
+  120.2u  0.1000   140.0u  0.1000
+  140.2u  0.3300   160.0u  0.3300
+  160.2u  0.2000   180.0u  0.2000
+  180.2u  0.3500   200.0u  0.3500
+  200.2u  0.0500   260.0u  0.0500
+  260.2u  0.3500   280.0u  0.3500
+  280.2u  0.0500   340.0u  0.0500)

vctln1  ctln1 0 pwl(
+    0.0u  0.2000    20.0u  0.2000
+   20.2u  0.0875    40.0u  0.0875
+   40.2u  0.3125    60.0u  0.3125
+   60.2u  0.0500    80.0u  0.0500
+   80.2u  0.3000   100.0u  0.3000
+  100.2u  0.0800   120.0u  0.0800
+  120.2u  0.3500   140.0u  0.3500
+  140.2u  0.0500   160.0u  0.0500
+  160.2u  0.2000   180.0u  0.2000
+  180.2u  0.0500   200.0u  0.0500
+  200.2u  0.3500   280.0u  0.3500
+  280.2u  0.0500   340.0u  0.0500)

vctln2  ctln2 0 pwl(
+    0.0u  0.2000    20.0u  0.2000
+   20.2u  0.0875    40.0u  0.0875
+   40.2u  0.3125    60.0u  0.3125
+   60.2u  0.1200    80.0u  0.1200
+   80.2u  0.2500   100.0u  0.2500
+  100.2u  0.0900   120.0u  0.0900
+  120.2u  0.3400   140.0u  0.3400
+  140.2u  0.3500   160.0u  0.3500
+  160.2u  0.2000   180.0u  0.2000
+  180.2u  0.0500   200.0u  0.0500
+  200.2u  0.3500   280.0u  0.3500
+  280.2u  0.0500   340.0u  0.0500)

vctln3  ctln3 0 pwl(
+    0.0u  0.2000    20.0u  0.2000
+   20.2u  0.0875    40.0u  0.0875
+   40.2u  0.3125    60.0u  0.3125
+   60.2u  0.2000    80.0u  0.2000
+   80.2u  0.2000   100.0u  0.2000
+  100.2u  0.1000   120.0u  0.1000
+  120.2u  0.3300   140.0u  0.3300
+  140.2u  0.0500   160.0u  0.0500
+  160.2u  0.2000   180.0u  0.2000
+  180.2u  0.0500   200.0u  0.0500
+  200.2u  0.3500   280.0u  0.3500
+  280.2u  0.0500   340.0u  0.0500)

vctln4  ctln4 0 pwl(
+    0.0u  0.2000    20.0u  0.2000
+   20.2u  0.0875    40.0u  0.0875
+   40.2u  0.3125    60.0u  0.3125
+   60.2u  0.3500    80.0u  0.3500
+   80.2u  0.1500   100.0u  0.1500
+  100.2u  0.1100   120.0u  0.1100
+  120.2u  0.3200   140.0u  0.3200
+  140.2u  0.3500   160.0u  0.3500
+  160.2u  0.2000   180.0u  0.2000
+  180.2u  0.0500   200.0u  0.0500
+  200.2u  0.3500   280.0u  0.3500
+  280.2u  0.0500   340.0u  0.0500)

vctln5  ctln5 0 pwl(
+    0.0u  0.2000    20.0u  0.2000
+   20.2u  0.0875    40.0u  0.0875
+   40.2u  0.3125    60.0u  0.3125
+   60.2u  0.2800    80.0u  0.2800
+   80.2u  0.1000   100.0u  0.1000
+  100.2u  0.1200   120.0u  0.1200
+  120.2u  0.3100   140.0u  0.3100
+  140.2u  0.0500   160.0u  0.0500
+  160.2u  0.2000   180.0u  0.2000
+  180.2u  0.0500   200.0u  0.0500
+  200.2u  0.3500   280.0u  0.3500
+  280.2u  0.0500   340.0u  0.0500)

vctln6  ctln6 0 pwl(
+    0.0u  0.2000    20.0u  0.2000
+   20.2u  0.0875    40.0u  0.0875
+   40.2u  0.3125    60.0u  0.3125
+   60.2u  0.0900    80.0u  0.0900
+   80.2u  0.0500   100.0u  0.0500
+  100.2u  0.1300   120.0u  0.1300
+  120.2u  0.3000   140.0u  0.3000
+  140.2u  0.3500   160.0u  0.3500
+  160.2u  0.2000   180.0u  0.2000
+  180.2u  0.0500   200.0u  0.0500
+  200.2u  0.3500   280.0u  0.3500
+  280.2u  0.0500   340.0u  0.0500)

vctln7  ctln7 0 pwl(
+    0.0u  0.2000    20.0u  0.2000
+   20.2u  0.0875    40.0u  0.0875
+   40.2u  0.3125    60.0u  0.3125
+   60.2u  0.3100    80.0u  0.3100
+   80.2u  0.3500   100.0u  0.3500
+  100.2u  0.1400   120.0u  0.1400
+  120.2u  0.2900   140.0u  0.2900
+  140.2u  0.0500   160.0u  0.0500
+  160.2u  0.2000   180.0u  0.2000
+  180.2u  0.0500   200.0u  0.0500
+  200.2u  0.3500   280.0u  0.3500
+  280.2u  0.0500   340.0u  0.0500)

vctln8  ctln8 0 pwl(
+    0.0u  0.2000    20.0u  0.2000
+   20.2u  0.0875    40.0u  0.0875
+   40.2u  0.3125    60.0u  0.3125
+   60.2u  0.1600    80.0u  0.1600
+   80.2u  0.3000   100.0u  0.3000
+  100.2u  0.1500   120.0u  0.1500
+  120.2u  0.2800   140.0u  0.2800
+  140.2u  0.3500   160.0u  0.3500
+  160.2u  0.2000   180.0u  0.2000
+  180.2u  0.0500   200.0u  0.0500
+  200.2u  0.3500   280.0u  0.3500
+  280.2u  0.0500   340.0u  0.0500)

.control
* full-node guess at this temperature
alterparam guess_temp = $temp
reset

tran 20n 340u 0 50n

* ----------------------------------------------------------------------
* scan windows, sampled at their ends
* ----------------------------------------------------------------------
meas tran out1 find v(out) at=40u
meas tran out2 find v(out) at=60u
meas tran out3 find v(out) at=80u
meas tran out4 find v(out) at=100u
meas tran out5 find v(out) at=120u
meas tran out6 find v(out) at=140u
meas tran out7 find v(out) at=160u
meas tran out8 find v(out) at=180u
meas tran move1 pp v(out) from=38u to=40u
meas tran move2 pp v(out) from=58u to=60u
meas tran move3 pp v(out) from=78u to=80u
meas tran move4 pp v(out) from=98u to=100u
meas tran move5 pp v(out) from=118u to=120u
meas tran move6 pp v(out) from=138u to=140u
meas tran move7 pp v(out) from=158u to=160u
meas tran move8 pp v(out) from=178u to=180u
compose moves values $&move1 $&move2 $&move3 $&move4 $&move5 $&move6 $&move7 $&move8
let window_move_mv = 1e3*vecmax(moves)
print window_move_mv

* textured windows against the ideal filter at 4.0 mV/nA about 1.5 V
compose d_scan values 25 (-87.5) 55 215 (-130) 0
compose out_scan values $&out3 $&out4 $&out5 $&out6 $&out7 $&out8
let error_nominal = (out_scan - 1.5)/4e-3 - d_scan

* the same after the two-point calibration at d = -225 and +225 nA
let gain_cal = (out2 - out1)/450
let offset_cal = (out1 + out2)/2
let error_cal = (out_scan - offset_cal)/gain_cal - d_scan

if window_move_mv lt 1
  let scan_error_na = vecmax(abs(error_nominal))
  let scan_error_cal_na = vecmax(abs(error_cal))
  print scan_error_na scan_error_cal_na
else
  echo "window_unsettled: a window moved 1 mV or more over its last 2 us"
end

* ----------------------------------------------------------------------
* settling, full-scale step at 200 us and dark step at 280 us
* ----------------------------------------------------------------------
* Each step counts only if the window before it and its own window end
* settled, by the same 1 mV over 2 us as the scan windows, within the run.
meas tran out_end find v(out) at=260u
meas tran out_dark_end find v(out) at=340u
set settle_node = out
let settle_first_start   = 200u
let settle_first_end     = 260u
let settle_first_target  = out_end
let settle_second_start  = 280u
let settle_second_end    = 340u
let settle_second_target = out_dark_end
.include settle_cases.inc
let settle_step_us = settle_first_us
let settle_dark_us = settle_second_us
print settle_move_mv

if settle_settled
  print settle_step_us settle_dark_us settle_us
else
  echo "settle_unsettled: a step window moved 1 mV or more over its last 2 us, or ends after the transient"
end
.endc
.end
