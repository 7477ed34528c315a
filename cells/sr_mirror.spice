* ----------------------------------------------------------------------
* sr_mirror.spice  -  centre mirror, 3x3 common-centroid 1:8 array
* ----------------------------------------------------------------------
.subckt sr_mirror vdd vss in out ib

* ----------------------------------------------------------------------
* cascode bias
* ----------------------------------------------------------------------
* Two diodes in series, a wide one in weak inversion and a cascode replica,
* keep the units 0.48 to 0.78 V of Vsd. Its fall with temperature follows
* the diode leg's Vsg, so every cascode and unit stays saturated from 50 to
* 350 nA where a fixed replica of the unit could not.
*
* The diode leg's cascode and its unit share the unit's Vsg, so the cascode
* is tightest at 50 nA and the unit's drain segment at 350 nA, both at ff
* and 85 C. The replica's width places the units' Vsd between the two, and
* a wider replica hands margin from the units to the cascodes.
xbd1   vbc   vbc   vdd   vdd  sg13_hv_pmos  w=20u  l=2u   ng=1   $ weak inversion, sets unit Vsd
xbd2   ib    ib    vbc   vdd  sg13_hv_pmos  w=48u  l=1u   ng=2   $ cascode replica, four cascode widths, splits the margins

* ----------------------------------------------------------------------
* unit array
* ----------------------------------------------------------------------
* Each unit is three 1.6u x 7.5u segments in series (36 um2 for 0.5% ratio
* sigma at 200 nA) under a cascode. Unit u22 in the centre is the diode.

* u11
xu11a   u11s1  in    vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu11b   u11s2  in    u11s1  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu11c   u11d   in    u11s2  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu11k   out   ib    u11d   vdd  sg13_hv_pmos  w=12u  l=1u   ng=1   $ wide for a low Vdsat, which the unit's Vsd shares

* u12
xu12a   u12s1  in    vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu12b   u12s2  in    u12s1  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu12c   u12d   in    u12s2  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu12k   out   ib    u12d   vdd  sg13_hv_pmos  w=12u  l=1u   ng=1   $ wide for a low Vdsat, which the unit's Vsd shares

* u13
xu13a   u13s1  in    vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu13b   u13s2  in    u13s1  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu13c   u13d   in    u13s2  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu13k   out   ib    u13d   vdd  sg13_hv_pmos  w=12u  l=1u   ng=1   $ wide for a low Vdsat, which the unit's Vsd shares

* u21
xu21a   u21s1  in    vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu21b   u21s2  in    u21s1  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu21c   u21d   in    u21s2  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu21k   out   ib    u21d   vdd  sg13_hv_pmos  w=12u  l=1u   ng=1   $ wide for a low Vdsat, which the unit's Vsd shares

* u22, diode
xu22a   u22s1  in    vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu22b   u22s2  in    u22s1  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu22c   u22d   in    u22s2  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu22k   in    ib    u22d   vdd  sg13_hv_pmos  w=12u  l=1u   ng=1   $ wide for a low Vdsat, which the unit's Vsd shares

* u23
xu23a   u23s1  in    vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu23b   u23s2  in    u23s1  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu23c   u23d   in    u23s2  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu23k   out   ib    u23d   vdd  sg13_hv_pmos  w=12u  l=1u   ng=1   $ wide for a low Vdsat, which the unit's Vsd shares

* u31
xu31a   u31s1  in    vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu31b   u31s2  in    u31s1  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu31c   u31d   in    u31s2  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu31k   out   ib    u31d   vdd  sg13_hv_pmos  w=12u  l=1u   ng=1   $ wide for a low Vdsat, which the unit's Vsd shares

* u32
xu32a   u32s1  in    vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu32b   u32s2  in    u32s1  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu32c   u32d   in    u32s2  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu32k   out   ib    u32d   vdd  sg13_hv_pmos  w=12u  l=1u   ng=1   $ wide for a low Vdsat, which the unit's Vsd shares

* u33
xu33a   u33s1  in    vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu33b   u33s2  in    u33s1  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu33c   u33d   in    u33s2  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu33k   out   ib    u33d   vdd  sg13_hv_pmos  w=12u  l=1u   ng=1   $ wide for a low Vdsat, which the unit's Vsd shares

* ----------------------------------------------------------------------
* dummy ring, 28 segments tied off
* ----------------------------------------------------------------------
* A row of eleven above and below the units and one segment at each end
* of every unit row.
xdum00  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum01  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum02  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum03  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum04  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum05  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum06  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum07  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum08  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum09  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum10  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum11  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum12  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum13  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum14  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum15  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum16  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum17  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum18  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum19  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum20  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum21  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum22  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum23  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum24  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum25  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum26  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xdum27  vdd   vdd   vdd   vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1

.ends sr_mirror
