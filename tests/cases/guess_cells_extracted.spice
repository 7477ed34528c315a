* guess case: an extracted array, its inner nets named by position
.subckt sr_mirror vdd vss in out ib
X2 net_4_7_n18_28 in net_5_4_27_54 vdd sg13_hv_pmos w=1.6u l=7.5u
X23 u22s1 in vdd vdd sg13_hv_pmos w=1.6u l=7.5u
.ends sr_mirror
.subckt sr_input vdd vss pix sense out ib
xm1 u11s1 reg pix vss sg13_hv_nmos w=2u l=1u
.ends sr_input
