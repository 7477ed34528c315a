* guess case: a schematic array, its inner nets named
.subckt sr_mirror vdd vss in out ib
xu11a   u11s1  in    vdd    vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
xu11b   u11s2  in    u11s1  vdd  sg13_hv_pmos  w=1.6u l=7.5u ng=1
.ends sr_mirror
