* ----------------------------------------------------------------------
* array.inc  -  the centre array alone, with its real bias and input stage
* ----------------------------------------------------------------------
vdd  vdd  0  {vdd}

* bias, the other outputs sinking straight from the supply
xbias  vdd 0 vdd vdd vdd ibmir ibinc vdd vdd vdd vdd vdd vdd vdd vdd vdd sr_bias

* centre pixel and its input stage, 1 uA per volt of control
.model pixmod pixel scale=1e-6 gout=1n vknee=0.04 ccol=1p
vctl   ctl    0     dc 0.2
npixc  pixc   ctl   0    pixmod
xinc   vdd 0 pixc pixc cin ibinc vdd sr_input

* array, input through an ammeter, output held at VREF
vin    cin    in    0
xdut   vdd 0 in out ibmir sr_mirror
vout   out    0     {vref}
