smoothread tia_alone: transimpedance stage alone, loop opened at its inverting input
* ----------------------------------------------------------------------
* tia_alone.sp  -  phase margin of the transimpedance stage alone
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include enable.inc
.include guess_tia_alone.inc

vdd      vdd      0     {vdd}
vrefsrc  vrefsrc  0     {vref}
xrref    vrefsrc  vref  0  rppd  w=1u  l=4u

* bias, the outputs that no block here uses sinking straight from the supply
xbias  vdd 0 ibtia ibbuf vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd en sr_bias

* SUM's load: 0.806 pF, the largest SUM capacitance of the three corners
* (0.656 pF at ff, signoff sim signoff/smoothread.toml model --corner ff,
* nominal devices, extracted blocks) plus 150 fF of wiring. Drawn 0.904
* pF so that the bcs corner's 0.9 of cmim still leaves 0.814 pF.
xcsum  sum  0  cap_cmim  w=24.5u  l=24.5u

* Input current through a copy of Rf's 20 segments in one, so that OUT
* sits at 2 VREF - V(drive) at every corner. At the loop's crossover its
* 0.5 MOhm is a hundred times SUM's reactance.
.param level = 1.5
vdrive  drive  0    {2*vref - level}
xrin    drive  sum  0  rppd  w=1u  l=1940u

* stage under test, opened between SUM and its inverting input
xtia   vdd 0 vref sum inn tiaout ibtia sr_tia
vinj   inn  sum  dc 0 ac 0
iinj   0    sum  dc 0 ac 0

* buffer into the ADC's 2 pF as the stage's load
cw_tiaout  tiaout  0  30f
xbuf   vdd 0 tiaout out out ibbuf en sr_buffer
xcadc  out  0  cap_cmim  w=36.5u  l=36.5u

.control
* full-node guess at this temperature and level
alterparam guess_temp = $temp
set probe_x = inn
set probe_y = sum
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
