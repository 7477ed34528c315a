* ----------------------------------------------------------------------
* blocks.inc  -  block fixtures for the model's gain and dynamics
* ----------------------------------------------------------------------
* Each block sits alone with its own bias output and the load that it
* drives in the channel. The deck adds the bench pixel model and the top
* level's wire loads on sum, tiaout and cin. Every 0 V source reads the
* current of the port that it sits at.
vdd    vdd   0  {vdd}
vref   vref  0  {vref}

* bias, one output to each block, the others sinking from the supply
xbias  vdd 0 tia_ib load_ib dac_ib array_ib centre_ib stage_ib
+      vdd vdd vdd vdd vdd vdd vdd vdd sr_bias

* ----------------------------------------------------------------------
* transimpedance stage, closed, driven by a current at SUM
* ----------------------------------------------------------------------
* It drives the buffer, which drives the ADC's 2 pF.
itia      tia_sum   0         dc 0 ac 0
xtia      vdd 0 vref tia_sum tia_sum tia_out tia_ib sr_tia
xtiaload  vdd 0 tia_out tia_load tia_load load_ib vdd sr_buffer
xtiaadc   tia_load  0         cap_cmim  w=36.5u  l=36.5u

* ----------------------------------------------------------------------
* centre stage into the array, one neighbour stage into VREF
* ----------------------------------------------------------------------
* One control drives both bench pixels, 1 uA per volt.
vpixel     pixel_ctl   0           dc 0.2 ac 0
ncentre    centre_col  pixel_ctl   0  pixmod
vcentre    centre_pin  centre_col  0
xcentre    vdd 0 centre_pin centre_pin array_cin centre_ib vdd sr_input
vdiode     array_in    array_cin   0
xarray     vdd 0 array_in array_out array_ib sr_mirror
varray     array_out   0           dc {vref} ac 0

nstage     stage_col   pixel_ctl   0  pixmod
vstage     stage_pin   stage_col   0
xstage     vdd 0 stage_pin stage_pin stage_out stage_ib vdd sr_input
vstageout  stage_out   0           dc {vref} ac 0

* ----------------------------------------------------------------------
* trim DAC at code 16 into VREF
* ----------------------------------------------------------------------
vdac     dac_out  0  dc {vref} ac 0
vdacbit  dac_t4   0  {vdd}
xdac     vdd 0 vref dac_out dac_t4 0 0 0 0 dac_ib dac_rd dac_rd vdd sr_dac
