smoothread startup: supply ramps of 1 us and 100 us at a known d
* ----------------------------------------------------------------------
* startup.sp  -  settling after power-up against the running channel
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include channel.inc
.include trim_pins.inc
.include sweep.inc
.include guess.inc

* vstart = vdd holds the supply flat for the reference operating point
.param vstart={vdd} tramp=1u
vdd  vdd  0  pwl(0 {vstart} {tramp} {vdd})
xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+    trim4 trim3 trim2 trim1 trim0 out smoothread

.control
* reference: the running channel at this corner, from the full-node guess,
* at d = +150 nA, so a dead channel cannot sit at the reference level
alterparam guess_temp = $temp
reset
alter vhalf dc = 0.15
op
let out_ref = v(out)
let idd_ref = -i(vdd)
let vdd_90 = 0.9*v(vdd)
set supply_90 = "$&vdd_90"
let out_expect = 1.5 + 4e-3*150
set ref_out = "$&out_ref"
if abs(out_ref - out_expect) lt 0.2 and idd_ref gt 30e-6
  set ref_ok = 1
else
  set ref_ok = 0
  echo "startup_reference: the operating point is not a running channel"
end

* the two ramps, each judged from VDD crossing 90 %. A guess_temp that
* no block of the guess carries leaves the ramps without nodesets, so
* they start from a dead channel.
alterparam vstart = 0
alterparam guess_temp = 1000
foreach ramp 1u 100u
  alterparam tramp = $ramp
  reset
  alter vhalf dc = 0.15
  tran 20n 300u 0 50n
  meas tran t_supply when v(vdd)=$supply_90 rise=1
  set settle_node = out
  let settle_start = t_supply
  let settle_target = $ref_out
  .include settle.inc
  let out_final = abs(v(out)[length(time) - 1] - settle_target)
  if $ref_ok eq 1 and out_final lt 4.8e-3
    print settle_us
  else
    echo "startup_dead: OUT did not reach the running operating point"
  end
end
.endc
.end
