* ----------------------------------------------------------------------
* noise_resistor.spice  -  100 kOhm held at 0 V, 4kT/R known
* ----------------------------------------------------------------------
* 4kT/R at 27 C is 1.6576e-25 A^2/Hz.
.temp 27
.option tnom=27

rplain   plain  0  100k
vplain   plain  0  dc 0 ac 1
