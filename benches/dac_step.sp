smoothread dac_step: trim DAC alone, the step from code 15 to 16
* ----------------------------------------------------------------------
* dac_step.sp  -  carry step of the trim DAC alone
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice
.include enable.inc
.include trim_pins.inc
.include guess_dac_step.inc

vdd      vdd      0     {vdd}
vrefsrc  vrefsrc  0     {vref}
xrref    vrefsrc  vref  0  rppd  w=1u  l=4u

* bias, the outputs that no block here uses sinking straight from the supply
xbias  vdd 0 vdd vdd ibdac vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd en sr_bias

* DAC into SUM, held at VREF as the transimpedance stage holds it, through
* an ammeter; its reference loop closed as in the core
xdac   vdd 0 vref sum trim4 trim3 trim2 trim1 trim0 ibdac rd rd en sr_dac
cw_sum   sum   0     150f
vsum     sum   sumref  0
vsumref  sumref  0   {vref}

.control
* full-node guess at this temperature
alterparam guess_temp = $temp

* current into SUM at the two ends and either side of the carry
foreach code 0 15 16 31
  alterparam code = $code
  reset
  op
  let into_sum = -i(vsum)
  set into_sum_{$code} = "$&into_sum"
end
let lsb = ($into_sum_31 - $into_sum_0)/31
let dac_lsb_na = 1e9*lsb
let dac_carry_step_lsb = ($into_sum_16 - $into_sum_15)/lsb
print dac_lsb_na dac_carry_step_lsb
.endc
.end
