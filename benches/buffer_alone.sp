smoothread buffer_alone: output buffer alone into 2 pF, loop opened at its inverting input
* ----------------------------------------------------------------------
* buffer_alone.sp  -  phase margin of the output buffer alone
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include enable.inc
.include guess_buffer_alone.inc

vdd   vdd  0  {vdd}

* bias, the outputs that no block here uses sinking straight from the supply
xbias  vdd 0 vdd ibbuf vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd en sr_bias

* input level through about 1 kOhm, and the transimpedance output's wiring
.param level = 1.5
vlevel     level   0  dc {level}
xrlevel    level   tiaout  0  rppd  w=1u  l=4u
cw_tiaout  tiaout  0  30f

* buffer under test, opened between OUT and its inverting input, into the ADC
xbuf   vdd 0 tiaout inn out ibbuf en sr_buffer
vinj   inn  out  dc 0 ac 0
iinj   0    out  dc 0 ac 0
xcadc  out  0  cap_cmim  w=36.5u  l=36.5u

.control
* full-node guess at this temperature and level
alterparam guess_temp = $temp
set probe_x = inn
set probe_y = out
foreach level 0.17 1.5 2.83
  alterparam level = $level
  reset
  op
  let out_level = v(out)
  print out_level
  .include loop_probe.inc
end
.endc
.end
