smoothread startup: supply ramps, a late EN and a supply dip at a known d
* ----------------------------------------------------------------------
* startup.sp  -  settling after power-up against the running channel
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include channel.inc
.include trim_pins.inc
.include sweep.inc
.include guess.inc

* ----------------------------------------------------------------------
* supply: a ramp from vstart, then a dip to 0.6 V of 2 us from tdip
* ----------------------------------------------------------------------
* vstart = vdd holds the supply flat for the reference operating point.
.param vstart={vdd} tramp=1u dip=0 tdip=20u
vdd    vddramp  0        pwl(0 {vstart} {tramp} {vdd})
vdip   vdd      vddramp  pwl(0 0 {tdip} 0 {tdip+0.1u} {-dip} {tdip+2.1u} {-dip} {tdip+2.2u} 0)

xdut vdd 0 vref pixc pixn1 pixn2 pixn3 pixn4 pixn5 pixn6 pixn7 pixn8
+    trim4 trim3 trim2 trim1 trim0 en out smoothread

* ----------------------------------------------------------------------
* EN, a logic level of VDD through about 1 kOhm
* ----------------------------------------------------------------------
* With tenable = 0 EN follows VDD; otherwise it rises with a 10 ns edge
* tenable after the end of the ramp.
.param tenable=0
vengate  engate  0  pwl(0 {tenable > 0 ? 0 : 1} {tramp+tenable} {tenable > 0 ? 0 : 1} {tramp+tenable+10n} 1)
benable  ensrc   0  v = v(vdd)*v(engate)
xren     ensrc   en  0  rppd  w=1u  l=4u

.control
let settle_worst = 0
let dead = 0

* reference: the running channel at this corner, from the full-node guess,
* at d = +150 nA, so a dead channel cannot sit at the reference level
alterparam guess_temp = $temp
reset
alter vhalf dc = 0.15
op
let out_ref = v(out)
let idd_ref = -i(vdd)
let vdd_90 = 0.9*v(vdd)
let dip_depth = v(vdd) - 0.6
let vdd_run = v(vdd)
set supply_90 = "$&vdd_90"
set dip_value = "$&dip_depth"
set vdd_value = "$&vdd_run"
let out_expect = 1.5 + 4e-3*150
set ref_out = "$&out_ref"
if abs(out_ref - out_expect) lt 0.2 and idd_ref gt 30e-6
  set ref_ok = 1
else
  set ref_ok = 0
  echo "startup_reference: the operating point is not a running channel"
end

* Each case is judged from VDD crossing 90 % on its way up. The ramps
* take a guess_temp that no block of the guess carries, so they start
* from a dead channel; the dip starts from the running one.
set cases = ( fast slow late dip )
foreach case $cases
  alterparam vstart = 0
  alterparam guess_temp = 1000
  alterparam dip = 0
  alterparam tenable = 0
  alterparam tramp = 100u
  strcmp is_fast $case fast
  strcmp is_late $case late
  strcmp is_dip $case dip
  set disturbed = 100e-6
  if $is_fast eq 0
    alterparam tramp = 1u
    set disturbed = 1e-6
  end
  if $is_late eq 0
    alterparam tenable = 10u
    set disturbed = 110e-6
  end
  if $is_dip eq 0
    alterparam vstart = $vdd_value
    alterparam guess_temp = $temp
    alterparam dip = $dip_value
    set disturbed = 22.2e-6
  end
  reset
  alter vhalf dc = 0.15

  * At -20 C the ramps from a dead channel run on KLU, because there
  * Sparse took twenty times as long on the drawn blocks' extracted
  * netlists, while at 27 and 85 C KLU needed ten times the Newton
  * iterations and took longer than Sparse. A reset takes the option
  * back, so it follows one. The dip stays on Sparse.
  if $is_dip ne 0 and $temp lt 0
    option klu
  end

  * 150 us past the end of the ramp, the EN edge or the dip, half as
  * long again as the 100 us that the channel has to start in. Steps of
  * 100 ns let the late EN edge stall on "timestep too small" at ss.
  let tstop = $disturbed + 150e-6
  tran 20n $&tstop 0 50n
  meas tran t_supply when v(vdd)=$supply_90 rise=1
  set settle_node = out
  let settle_start = t_supply
  let settle_target = $ref_out
  .include settle.inc
  let out_final = abs(v(out)[length(time) - 1] - settle_target)
  if $ref_ok eq 1 and out_final lt 4.8e-3
    let settle_{$case}_us = settle_us
    print settle_{$case}_us
    if settle_us gt settle_worst
      let settle_worst = settle_us
    end
  else
    let dead = 1
    echo "startup_dead: after the $case case OUT did not reach the running operating point"
  end
end

if dead eq 0
  let settle_us = settle_worst
  print settle_us
end
.endc
.end
