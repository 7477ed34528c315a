* ----------------------------------------------------------------------
* loop_probe.inc  -  loop gain and phase margin by double injection
* ----------------------------------------------------------------------
* Control lines only. The deck opens its loop with vinj from the node
* named by probe_x (the forward input) to the node named by probe_y (the
* returned node) and iinj into probe_y, both at zero AC. Middlebrook's
* two injections are combined here.
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
let loop_tv = -v($probe_y)/v($probe_x)
set loop_vplot = $curplot

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let loop_ti = -(1 + i(vinj))/i(vinj)
let loop_t = ({$loop_vplot}.loop_tv*loop_ti - 1)/({$loop_vplot}.loop_tv + loop_ti + 2)
alter @iinj[acmag] = 0

* margin at the last unity crossing
let loop_mag = abs(loop_t)
let loop_phase = 180/pi*cph(loop_t)
let loop_dc = real(loop_t[0])
meas ac loop_fc when loop_mag=1 fall=last
meas ac loop_phc find loop_phase at=loop_fc
if loop_dc gt 1
  let pm_deg = 180 + loop_phc
  let loop_gain_db = db(loop_dc)
  print pm_deg loop_gain_db
else
  echo "loop_open: no negative feedback at low frequency, margin not reported"
end
