* ----------------------------------------------------------------------
* block_noise.inc  -  block fixtures for the noise terms of the model
* ----------------------------------------------------------------------
* Each holding source carries an AC value, because ngspice takes the
* noise gain from the source that an analysis names.
vdd    vdd   0  {vdd}
vref   vref  0  {vref}
xbias  vdd 0 ibtia ibbuf ibdac ibmir ibinc vdd vdd vdd vdd vdd vdd vdd vdd vdd sr_bias

* ----------------------------------------------------------------------
* mirror at 200 nA, its eight output units held at VREF
* ----------------------------------------------------------------------
imirror  mirin      0  200n
vmirout  mirout     0  dc 1.5 ac 1
xmirror  vdd 0 mirin mirout ibmir sr_mirror

* ----------------------------------------------------------------------
* one input stage at 200 nA from a bench pixel, output held
* ----------------------------------------------------------------------
vinctl   inctl      0  0.2
npixel   inpix  inctl  0  pixmod
vinout   inout      0  dc 1.5 ac 1
xinput   vdd 0 inpix inpix inout ibinc vdd sr_input

* ----------------------------------------------------------------------
* OTA of the transimpedance stage as a follower
* ----------------------------------------------------------------------
* SUM is held, so Rf only loads the follower output, and the noise of Rf
* flows into that low impedance and stays out of the figure.
votaref  otaref     0  dc {vref} ac 1
votasum  otasum     0  1.5
xtiaota  vdd 0 otaref otasum otaout otaout ibtia sr_tia

* ----------------------------------------------------------------------
* Rf with both ends and the OTA input held at 1.5 V
* ----------------------------------------------------------------------
vrfsum   rfsum      0  dc 1.5 ac 1
vrfinn   rfinn      0  1.5
vrfout   rfout      0  1.5
xtiarf   vdd 0 vref rfsum rfinn rfout ibbuf sr_tia

* ----------------------------------------------------------------------
* DAC at code 16, SUM held at 1.5 V
* ----------------------------------------------------------------------
vdacsum  dacsum     0  dc 1.5 ac 1
vdact4   dact4      0  {vdd}
xdac     vdd 0 vref dacsum dact4 0 0 0 0 ibdac dacrd dacrd vdd sr_dac
