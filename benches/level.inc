* ----------------------------------------------------------------------
* level.inc  -  output level against d, for setting OUT by the pixels
* ----------------------------------------------------------------------
* Control lines only. Leaves out_mid (V) and out_slope (V per volt of vhalf).
dc vhalf -0.225 0.225 0.225
let level_out = v(out)
let level_slope = (level_out[2] - level_out[0])/0.45
let level_mid = level_out[1]
set out_slope = "$&level_slope"
set out_mid = "$&level_mid"
