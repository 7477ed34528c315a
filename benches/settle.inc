* ----------------------------------------------------------------------
* settle.inc  -  settling time to 0.2 % of the 2.4 V full scale
* ----------------------------------------------------------------------
* Control lines only, on the current transient. The deck sets the vector
* settle_start (s) and settle_target (V) and the variable settle_node.
* Leaves settle_us, the last time outside the band after the start.
let settle_outside = (time gt settle_start)*(abs(v($settle_node) - settle_target) gt 4.8e-3)
let settle_last = vecmax(time*settle_outside)
let settle_us = 1e6*(settle_last - settle_start)
if settle_last lt settle_start
  let settle_us = 0
end
