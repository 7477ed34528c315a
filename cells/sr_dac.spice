* ----------------------------------------------------------------------
* sr_dac.spice  -  5-bit offset trim current DAC
* ----------------------------------------------------------------------
.subckt sr_dac vdd vss vref sum t4 t3 t2 t1 t0 ib fb rd en

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
xpbias    ib         ib         vdd     vdd  sg13_hv_pmos  w=4u    l=4u   ng=4
xpbiasn   bias_n     ib         vdd     vdd  sg13_hv_pmos  w=1u    l=4u   ng=1    $ quarter of ib
xnbias    bias_n     bias_n     vss     vss  sg13_hv_nmos  w=1u    l=4u   ng=1
xntail    tail       bias_n     vss     vss  sg13_hv_nmos  w=2u    l=4u   ng=2

* ----------------------------------------------------------------------
* Reference loop
* ----------------------------------------------------------------------
* OTA
xninp     mirror     vref       tail    vss  sg13_hv_nmos  w=10u   l=4u   ng=2    $ 40 um2 for 1.6 mV pair offset sigma
xninm     drive      fb         tail    vss  sg13_hv_nmos  w=10u   l=4u   ng=2
xpload    mirror     mirror     vdd     vdd  sg13_hv_pmos  w=2u    l=8u   ng=1    $ long for a loop gain of 500
xpload2   drive      mirror     vdd     vdd  sg13_hv_pmos  w=2u    l=8u   ng=1
xccomp    drive      vss        cap_cmim  w=18.25u  l=18.25u                      $ dominant pole, 1.3 MHz crossover

* follower
xnfollow  unit_gate  drive      rd      vss  sg13_hv_nmos  w=20u   l=1u   ng=4    $ wide so drive stays 0.45 V below VDD at ss

* R_D, twenty segments as in Rf
xrd1      rd         rd_1       vss  rppd  w=1u  l=97u
xrd2      rd_1       rd_2       vss  rppd  w=1u  l=97u
xrd3      rd_2       rd_3       vss  rppd  w=1u  l=97u
xrd4      rd_3       rd_4       vss  rppd  w=1u  l=97u
xrd5      rd_4       rd_5       vss  rppd  w=1u  l=97u
xrd6      rd_5       rd_6       vss  rppd  w=1u  l=97u
xrd7      rd_6       rd_7       vss  rppd  w=1u  l=97u
xrd8      rd_7       rd_8       vss  rppd  w=1u  l=97u
xrd9      rd_8       rd_9       vss  rppd  w=1u  l=97u
xrd10     rd_9       rd_10      vss  rppd  w=1u  l=97u
xrd11     rd_10      rd_11      vss  rppd  w=1u  l=97u
xrd12     rd_11      rd_12      vss  rppd  w=1u  l=97u
xrd13     rd_12      rd_13      vss  rppd  w=1u  l=97u
xrd14     rd_13      rd_14      vss  rppd  w=1u  l=97u
xrd15     rd_14      rd_15      vss  rppd  w=1u  l=97u
xrd16     rd_15      rd_16      vss  rppd  w=1u  l=97u
xrd17     rd_16      rd_17      vss  rppd  w=1u  l=97u
xrd18     rd_17      rd_18      vss  rppd  w=1u  l=97u
xrd19     rd_18      rd_19      vss  rppd  w=1u  l=97u
xrd20     rd_19      vss        vss  rppd  w=1u  l=97u

* unit gate diode
* It has 152 fingers rather than 150 because a five-device stack carries 1.3% more
* than a fifth of one finger at the same gate voltage.
xpref     unit_gate  unit_gate  vdd     vdd  sg13_hv_pmos  w=152u  l=10u  ng=152  $ unit density, 1:760 to a unit

* ----------------------------------------------------------------------
* Bit sources
* ----------------------------------------------------------------------
* Every unit is five 1u x 10u segments in series on its own nets, as drawn
* in the unit matrix (1u x 50u for 0.85% sigma at 4 nA).

* bit 4, 16 units
xb4u01a     b4u01s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u01b     b4u01s2   unit_gate  b4u01s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u01c     b4u01s3   unit_gate  b4u01s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u01d     b4u01s4   unit_gate  b4u01s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u01e     bit4      unit_gate  b4u01s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u02a     b4u02s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u02b     b4u02s2   unit_gate  b4u02s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u02c     b4u02s3   unit_gate  b4u02s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u02d     b4u02s4   unit_gate  b4u02s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u02e     bit4      unit_gate  b4u02s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u03a     b4u03s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u03b     b4u03s2   unit_gate  b4u03s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u03c     b4u03s3   unit_gate  b4u03s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u03d     b4u03s4   unit_gate  b4u03s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u03e     bit4      unit_gate  b4u03s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u04a     b4u04s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u04b     b4u04s2   unit_gate  b4u04s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u04c     b4u04s3   unit_gate  b4u04s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u04d     b4u04s4   unit_gate  b4u04s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u04e     bit4      unit_gate  b4u04s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u05a     b4u05s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u05b     b4u05s2   unit_gate  b4u05s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u05c     b4u05s3   unit_gate  b4u05s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u05d     b4u05s4   unit_gate  b4u05s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u05e     bit4      unit_gate  b4u05s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u06a     b4u06s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u06b     b4u06s2   unit_gate  b4u06s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u06c     b4u06s3   unit_gate  b4u06s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u06d     b4u06s4   unit_gate  b4u06s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u06e     bit4      unit_gate  b4u06s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u07a     b4u07s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u07b     b4u07s2   unit_gate  b4u07s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u07c     b4u07s3   unit_gate  b4u07s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u07d     b4u07s4   unit_gate  b4u07s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u07e     bit4      unit_gate  b4u07s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u08a     b4u08s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u08b     b4u08s2   unit_gate  b4u08s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u08c     b4u08s3   unit_gate  b4u08s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u08d     b4u08s4   unit_gate  b4u08s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u08e     bit4      unit_gate  b4u08s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u09a     b4u09s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u09b     b4u09s2   unit_gate  b4u09s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u09c     b4u09s3   unit_gate  b4u09s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u09d     b4u09s4   unit_gate  b4u09s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u09e     bit4      unit_gate  b4u09s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u10a     b4u10s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u10b     b4u10s2   unit_gate  b4u10s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u10c     b4u10s3   unit_gate  b4u10s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u10d     b4u10s4   unit_gate  b4u10s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u10e     bit4      unit_gate  b4u10s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u11a     b4u11s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u11b     b4u11s2   unit_gate  b4u11s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u11c     b4u11s3   unit_gate  b4u11s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u11d     b4u11s4   unit_gate  b4u11s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u11e     bit4      unit_gate  b4u11s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u12a     b4u12s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u12b     b4u12s2   unit_gate  b4u12s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u12c     b4u12s3   unit_gate  b4u12s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u12d     b4u12s4   unit_gate  b4u12s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u12e     bit4      unit_gate  b4u12s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u13a     b4u13s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u13b     b4u13s2   unit_gate  b4u13s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u13c     b4u13s3   unit_gate  b4u13s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u13d     b4u13s4   unit_gate  b4u13s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u13e     bit4      unit_gate  b4u13s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u14a     b4u14s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u14b     b4u14s2   unit_gate  b4u14s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u14c     b4u14s3   unit_gate  b4u14s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u14d     b4u14s4   unit_gate  b4u14s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u14e     bit4      unit_gate  b4u14s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u15a     b4u15s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u15b     b4u15s2   unit_gate  b4u15s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u15c     b4u15s3   unit_gate  b4u15s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u15d     b4u15s4   unit_gate  b4u15s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u15e     bit4      unit_gate  b4u15s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u16a     b4u16s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u16b     b4u16s2   unit_gate  b4u16s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u16c     b4u16s3   unit_gate  b4u16s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u16d     b4u16s4   unit_gate  b4u16s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb4u16e     bit4      unit_gate  b4u16s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1

* bit 3, 8 units
xb3u01a     b3u01s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u01b     b3u01s2   unit_gate  b3u01s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u01c     b3u01s3   unit_gate  b3u01s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u01d     b3u01s4   unit_gate  b3u01s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u01e     bit3      unit_gate  b3u01s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u02a     b3u02s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u02b     b3u02s2   unit_gate  b3u02s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u02c     b3u02s3   unit_gate  b3u02s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u02d     b3u02s4   unit_gate  b3u02s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u02e     bit3      unit_gate  b3u02s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u03a     b3u03s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u03b     b3u03s2   unit_gate  b3u03s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u03c     b3u03s3   unit_gate  b3u03s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u03d     b3u03s4   unit_gate  b3u03s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u03e     bit3      unit_gate  b3u03s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u04a     b3u04s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u04b     b3u04s2   unit_gate  b3u04s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u04c     b3u04s3   unit_gate  b3u04s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u04d     b3u04s4   unit_gate  b3u04s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u04e     bit3      unit_gate  b3u04s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u05a     b3u05s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u05b     b3u05s2   unit_gate  b3u05s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u05c     b3u05s3   unit_gate  b3u05s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u05d     b3u05s4   unit_gate  b3u05s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u05e     bit3      unit_gate  b3u05s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u06a     b3u06s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u06b     b3u06s2   unit_gate  b3u06s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u06c     b3u06s3   unit_gate  b3u06s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u06d     b3u06s4   unit_gate  b3u06s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u06e     bit3      unit_gate  b3u06s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u07a     b3u07s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u07b     b3u07s2   unit_gate  b3u07s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u07c     b3u07s3   unit_gate  b3u07s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u07d     b3u07s4   unit_gate  b3u07s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u07e     bit3      unit_gate  b3u07s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u08a     b3u08s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u08b     b3u08s2   unit_gate  b3u08s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u08c     b3u08s3   unit_gate  b3u08s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u08d     b3u08s4   unit_gate  b3u08s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb3u08e     bit3      unit_gate  b3u08s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1

* bit 2, 4 units
xb2u01a     b2u01s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u01b     b2u01s2   unit_gate  b2u01s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u01c     b2u01s3   unit_gate  b2u01s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u01d     b2u01s4   unit_gate  b2u01s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u01e     bit2      unit_gate  b2u01s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u02a     b2u02s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u02b     b2u02s2   unit_gate  b2u02s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u02c     b2u02s3   unit_gate  b2u02s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u02d     b2u02s4   unit_gate  b2u02s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u02e     bit2      unit_gate  b2u02s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u03a     b2u03s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u03b     b2u03s2   unit_gate  b2u03s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u03c     b2u03s3   unit_gate  b2u03s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u03d     b2u03s4   unit_gate  b2u03s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u03e     bit2      unit_gate  b2u03s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u04a     b2u04s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u04b     b2u04s2   unit_gate  b2u04s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u04c     b2u04s3   unit_gate  b2u04s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u04d     b2u04s4   unit_gate  b2u04s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb2u04e     bit2      unit_gate  b2u04s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1

* bit 1, 2 units
xb1u01a     b1u01s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb1u01b     b1u01s2   unit_gate  b1u01s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb1u01c     b1u01s3   unit_gate  b1u01s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb1u01d     b1u01s4   unit_gate  b1u01s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb1u01e     bit1      unit_gate  b1u01s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb1u02a     b1u02s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb1u02b     b1u02s2   unit_gate  b1u02s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb1u02c     b1u02s3   unit_gate  b1u02s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb1u02d     b1u02s4   unit_gate  b1u02s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb1u02e     bit1      unit_gate  b1u02s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1

* bit 0, 1 unit
xb0u01a     b0u01s1   unit_gate  vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb0u01b     b0u01s2   unit_gate  b0u01s1   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb0u01c     b0u01s3   unit_gate  b0u01s2   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb0u01d     b0u01s4   unit_gate  b0u01s3   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xb0u01e     bit0      unit_gate  b0u01s4   vdd  sg13_hv_pmos  w=1u  l=10u  ng=1

* ----------------------------------------------------------------------
* Dummy units, 32 stacks of five segments tied off
* ----------------------------------------------------------------------
* The ring of 28 around the matrix and the four spare positions in it.
xdum00a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum00b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum00c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum00d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum00e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum01a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum01b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum01c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum01d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum01e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum02a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum02b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum02c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum02d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum02e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum03a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum03b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum03c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum03d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum03e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum04a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum04b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum04c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum04d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum04e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum05a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum05b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum05c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum05d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum05e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum06a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum06b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum06c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum06d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum06e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum07a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum07b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum07c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum07d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum07e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum08a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum08b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum08c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum08d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum08e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum09a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum09b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum09c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum09d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum09e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum10a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum10b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum10c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum10d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum10e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum11a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum11b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum11c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum11d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum11e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum12a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum12b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum12c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum12d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum12e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum13a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum13b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum13c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum13d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum13e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum14a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum14b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum14c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum14d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum14e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum15a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum15b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum15c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum15d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum15e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum16a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum16b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum16c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum16d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum16e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum17a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum17b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum17c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum17d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum17e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum18a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum18b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum18c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum18d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum18e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum19a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum19b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum19c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum19d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum19e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum20a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum20b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum20c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum20d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum20e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum21a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum21b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum21c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum21d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum21e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum22a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum22b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum22c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum22d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum22e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum23a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum23b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum23c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum23d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum23e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum24a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum24b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum24c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum24d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum24e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum25a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum25b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum25c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum25d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum25e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum26a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum26b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum26c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum26d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum26e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum27a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum27b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum27c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum27d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum27e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum28a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum28b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum28c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum28d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum28e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum29a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum29b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum29c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum29d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum29e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum30a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum30b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum30c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum30d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum30e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum31a     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum31b     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum31c     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum31d     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdum31e     vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1

* One spare finger at the outer corner of each half of the diode
xdumref1    vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1
xdumref2    vdd       vdd        vdd       vdd  sg13_hv_pmos  w=1u  l=10u  ng=1

* R_D end segments
xdumrd1     vss       vss        vss       rppd  w=1u  l=97u
xdumrd2     vss       vss        vss       rppd  w=1u  l=97u

* ----------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------
* push or pull switches
xnpush4   bit4       t4n        sum     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xnpull4   bit4       t4         pull    vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xnpush3   bit3       t3n        sum     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xnpull3   bit3       t3         pull    vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xnpush2   bit2       t2n        sum     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xnpull2   bit2       t2         pull    vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xnpush1   bit1       t1n        sum     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xnpull1   bit1       t1         pull    vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xnpush0   bit0       t0n        sum     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xnpull0   bit0       t0         pull    vss  sg13_hv_nmos  w=1u    l=1u   ng=1

* pull mirror
xnpulla   pull       pull       pull_a  vss  sg13_hv_nmos  w=1u    l=10u  ng=1    $ 30 um2, small so that 4 nA settles it in 30 us
xnpullb   pull_a     pull       pull_b  vss  sg13_hv_nmos  w=1u    l=10u  ng=1
xnpullc   pull_b     pull       vss     vss  sg13_hv_nmos  w=1u    l=10u  ng=1
xnouta    sum        pull       out_a   vss  sg13_hv_nmos  w=1u    l=10u  ng=1
xnoutb    out_a      pull       out_b   vss  sg13_hv_nmos  w=1u    l=10u  ng=1
xnoutc    out_b      pull       vss     vss  sg13_hv_nmos  w=1u    l=10u  ng=1

* ----------------------------------------------------------------------
* Trim complements
* ----------------------------------------------------------------------
xpinv4    t4n        t4         vdd     vdd  sg13_hv_pmos  w=1u    l=1u   ng=1
xninv4    t4n        t4         vss     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xpinv3    t3n        t3         vdd     vdd  sg13_hv_pmos  w=1u    l=1u   ng=1
xninv3    t3n        t3         vss     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xpinv2    t2n        t2         vdd     vdd  sg13_hv_pmos  w=1u    l=1u   ng=1
xninv2    t2n        t2         vss     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xpinv1    t1n        t1         vdd     vdd  sg13_hv_pmos  w=1u    l=1u   ng=1
xninv1    t1n        t1         vss     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xpinv0    t0n        t0         vdd     vdd  sg13_hv_pmos  w=1u    l=1u   ng=1
xninv0    t0n        t0         vss     vss  sg13_hv_nmos  w=1u    l=1u   ng=1

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
* The reference loop runs on VREF alone and its compensation capacitor
* holds the follower on, so both ends of the follower are clamped.
xpinven   enb        en         vdd     vdd  sg13_hv_pmos  w=1u    l=1u   ng=1
xninven   enb        en         vss     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xnpddrive drive      enb        vss     vss  sg13_hv_nmos  w=1u    l=1u   ng=1
xppdunit  unit_gate  en         vdd     vdd  sg13_hv_pmos  w=1u    l=1u   ng=1

.ends sr_dac
