* ----------------------------------------------------------------------
* wake.inc  -  wake time after EN rises
* ----------------------------------------------------------------------
* Control lines only, on the current transient. The deck sets the vectors
* en_rise (s), out_run (V) and idd_run (A), OUT and the VDD current before
* EN fell. Leaves wake_us, the last time after en_rise that OUT lies
* outside 0.2 % of full scale of out_run or the VDD current outside 5 % of
* idd_run, and wake_back, 0 where either is still outside 10 us before the
* end of the run: such a channel has not come back.
let wake_after = time gt en_rise
let wake_out = wake_after*(abs(v(out) - out_run) gt 4.8e-3)
let wake_idd = wake_after*(abs(i(vdd) - idd_run) gt 0.05*abs(idd_run))
let wake_last = vecmax(time*(wake_out + wake_idd gt 0))
let wake_us = 1e6*(wake_last - en_rise)
if wake_last lt en_rise
  let wake_us = 0
end
let wake_back = time[length(time) - 1] - wake_last ge 10e-6
