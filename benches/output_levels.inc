* ----------------------------------------------------------------------
* output_levels.inc  -  a loop probed at five output levels
* ----------------------------------------------------------------------
* Control lines only. The deck names its probe nodes in probe_x and
* probe_y as loop_probe.inc asks, and its loop's margin is taken with
* OUT set by the pixels from 0.17 to 2.83 V. Each level starts from the
* full-node guess taken there, which the reset brings in.
.include level.inc
foreach level 0.17 0.6 1.5 2.4 2.83
  let dh_level = ($level - $out_mid)/$out_slope
  set dh_value = "$&dh_level"
  alterparam guess_level = $level
  reset
  alter vhalf dc = $dh_value
  .include loop_probe.inc
end
