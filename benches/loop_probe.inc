* ----------------------------------------------------------------------
* loop_probe.inc  -  loop gain and phase margin by double injection
* ----------------------------------------------------------------------
* Control lines only. The deck opens its loop with vinj from the node
* named by probe_x (the forward input) to the node named by probe_y (the
* returned node) and iinj into probe_y, both at zero AC. Middlebrook's
* two injections are combined here.
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10m 1g
let loop_tv = -v($probe_y)/v($probe_x)
set loop_vplot = $curplot

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10m 1g
let loop_ti = -(1 + i(vinj))/i(vinj)
let loop_t = ({$loop_vplot}.loop_tv*loop_ti - 1)/({$loop_vplot}.loop_tv + loop_ti + 2)
alter @iinj[acmag] = 0

* margin at the last unity crossing, from the principal phase there,
* because the phase unwrapped from the lowest frequency is not reliable
* where the loop gain is 1e6 or more
let loop_mag = abs(loop_t)
let loop_phase = 180/pi*ph(loop_t)
meas ac loop_fc when loop_mag=1 fall=last
meas ac loop_phc find loop_phase at=loop_fc
if loop_phc le 0
  let pm_deg = 180 + loop_phc
else
  let pm_deg = loop_phc - 180
end
let loop_gain_db = db(loop_mag[0])
print pm_deg loop_gain_db
