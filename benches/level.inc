* ----------------------------------------------------------------------
* level.inc  -  output level against d, for setting OUT by the pixels
* ----------------------------------------------------------------------
* Control lines only. Leaves out_mid (V) and out_slope (V per volt of
* vhalf). Each half steps out from d = 0, where the guess was taken,
* because a sweep that starts 225 nA away found no operating point.
dc vhalf 0 0.225 0.025
let level_last = length(v(out)) - 1
let level_high = v(out)[level_last]
let level_zero = v(out)[0]
set out_high = "$&level_high"
set out_mid = "$&level_zero"
dc vhalf 0 -0.225 -0.025
let level_last = length(v(out)) - 1
let level_low = v(out)[level_last]
let level_slope = ($out_high - level_low)/0.45
set out_slope = "$&level_slope"
