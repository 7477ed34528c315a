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
* bit 4, 16 units
xpbit4a   bit4_a     unit_gate  vdd     vdd  sg13_hv_pmos  w=16u   l=10u  ng=16
xpbit4b   bit4_b     unit_gate  bit4_a  vdd  sg13_hv_pmos  w=16u   l=10u  ng=16
xpbit4c   bit4_c     unit_gate  bit4_b  vdd  sg13_hv_pmos  w=16u   l=10u  ng=16
xpbit4d   bit4_d     unit_gate  bit4_c  vdd  sg13_hv_pmos  w=16u   l=10u  ng=16
xpbit4e   bit4       unit_gate  bit4_d  vdd  sg13_hv_pmos  w=16u   l=10u  ng=16

* bit 3, 8 units
xpbit3a   bit3_a     unit_gate  vdd     vdd  sg13_hv_pmos  w=8u    l=10u  ng=8
xpbit3b   bit3_b     unit_gate  bit3_a  vdd  sg13_hv_pmos  w=8u    l=10u  ng=8
xpbit3c   bit3_c     unit_gate  bit3_b  vdd  sg13_hv_pmos  w=8u    l=10u  ng=8
xpbit3d   bit3_d     unit_gate  bit3_c  vdd  sg13_hv_pmos  w=8u    l=10u  ng=8
xpbit3e   bit3       unit_gate  bit3_d  vdd  sg13_hv_pmos  w=8u    l=10u  ng=8

* bit 2, 4 units
xpbit2a   bit2_a     unit_gate  vdd     vdd  sg13_hv_pmos  w=4u    l=10u  ng=4
xpbit2b   bit2_b     unit_gate  bit2_a  vdd  sg13_hv_pmos  w=4u    l=10u  ng=4
xpbit2c   bit2_c     unit_gate  bit2_b  vdd  sg13_hv_pmos  w=4u    l=10u  ng=4
xpbit2d   bit2_d     unit_gate  bit2_c  vdd  sg13_hv_pmos  w=4u    l=10u  ng=4
xpbit2e   bit2       unit_gate  bit2_d  vdd  sg13_hv_pmos  w=4u    l=10u  ng=4

* bit 1, 2 units
xpbit1a   bit1_a     unit_gate  vdd     vdd  sg13_hv_pmos  w=2u    l=10u  ng=2
xpbit1b   bit1_b     unit_gate  bit1_a  vdd  sg13_hv_pmos  w=2u    l=10u  ng=2
xpbit1c   bit1_c     unit_gate  bit1_b  vdd  sg13_hv_pmos  w=2u    l=10u  ng=2
xpbit1d   bit1_d     unit_gate  bit1_c  vdd  sg13_hv_pmos  w=2u    l=10u  ng=2
xpbit1e   bit1       unit_gate  bit1_d  vdd  sg13_hv_pmos  w=2u    l=10u  ng=2

* bit 0, 1 unit
xpbit0a   bit0_a     unit_gate  vdd     vdd  sg13_hv_pmos  w=1u    l=10u  ng=1    $ 1u x 50u unit for 0.85% sigma at 4 nA
xpbit0b   bit0_b     unit_gate  bit0_a  vdd  sg13_hv_pmos  w=1u    l=10u  ng=1
xpbit0c   bit0_c     unit_gate  bit0_b  vdd  sg13_hv_pmos  w=1u    l=10u  ng=1
xpbit0d   bit0_d     unit_gate  bit0_c  vdd  sg13_hv_pmos  w=1u    l=10u  ng=1
xpbit0e   bit0       unit_gate  bit0_d  vdd  sg13_hv_pmos  w=1u    l=10u  ng=1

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

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
cw_bias_n     bias_n     vss  5f
cw_tail       tail       vss  3f
cw_mirror     mirror     vss  3f
cw_drive      drive      vss  5f
cw_unit_gate  unit_gate  vss  40f
cw_pull       pull       vss  15f
cw_bit4       bit4       vss  8f
cw_bit3       bit3       vss  8f
cw_bit2       bit2       vss  8f
cw_bit1       bit1       vss  8f
cw_bit0       bit0       vss  8f
cw_t4n        t4n        vss  5f
cw_t3n        t3n        vss  5f
cw_t2n        t2n        vss  5f
cw_t1n        t1n        vss  5f
cw_t0n        t0n        vss  5f
cw_enb        enb        vss  5f
cw_rd_1       rd_1       vss  2f
cw_rd_2       rd_2       vss  2f
cw_rd_3       rd_3       vss  2f
cw_rd_4       rd_4       vss  2f
cw_rd_5       rd_5       vss  2f
cw_rd_6       rd_6       vss  2f
cw_rd_7       rd_7       vss  2f
cw_rd_8       rd_8       vss  2f
cw_rd_9       rd_9       vss  2f
cw_rd_10      rd_10      vss  2f
cw_rd_11      rd_11      vss  2f
cw_rd_12      rd_12      vss  2f
cw_rd_13      rd_13      vss  2f
cw_rd_14      rd_14      vss  2f
cw_rd_15      rd_15      vss  2f
cw_rd_16      rd_16      vss  2f
cw_rd_17      rd_17      vss  2f
cw_rd_18      rd_18      vss  2f
cw_rd_19      rd_19      vss  2f

.ends sr_dac
