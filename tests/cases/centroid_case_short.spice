* ----------------------------------------------------------------------
* centroid_case_short.spice  -  the test netlist less one segment
* ----------------------------------------------------------------------
.subckt centroid_case vdd in out ib
X0 u11s1 in vdd vdd sg13_hv_pmos w=1.6u l=7.5u
X1 u11s2 in u11s1 vdd sg13_hv_pmos w=1.6u l=7.5u
X2 u11d in u11s2 vdd sg13_hv_pmos w=1.6u l=7.5u
X3 out ib u11d vdd sg13_hv_pmos w=4u l=1u
X4 u12s1 in vdd vdd sg13_hv_pmos w=1.6u l=7.5u
X5 u12s2 in u12s1 vdd sg13_hv_pmos w=1.6u l=7.5u
X6 u12d in u12s2 vdd sg13_hv_pmos w=1.6u l=7.5u
X7 out ib u12d vdd sg13_hv_pmos w=4u l=1u
X8 u13s1 in vdd vdd sg13_hv_pmos w=1.6u l=7.5u
X9 u13s2 in u13s1 vdd sg13_hv_pmos w=1.6u l=7.5u
X10 u13d in u13s2 vdd sg13_hv_pmos w=1.6u l=7.5u
X11 out ib u13d vdd sg13_hv_pmos w=4u l=1u
X12 u21s1 in vdd vdd sg13_hv_pmos w=1.6u l=7.5u
X13 u21s2 in u21s1 vdd sg13_hv_pmos w=1.6u l=7.5u
X14 u21d in u21s2 vdd sg13_hv_pmos w=1.6u l=7.5u
X15 out ib u21d vdd sg13_hv_pmos w=4u l=1u
X16 u22s1 in vdd vdd sg13_hv_pmos w=1.6u l=7.5u
X17 u22s2 in u22s1 vdd sg13_hv_pmos w=1.6u l=7.5u
X18 u22d in u22s2 vdd sg13_hv_pmos w=1.6u l=7.5u
X19 in ib u22d vdd sg13_hv_pmos w=4u l=1u
X20 u23s1 in vdd vdd sg13_hv_pmos w=1.6u l=7.5u
X21 u23s2 in u23s1 vdd sg13_hv_pmos w=1.6u l=7.5u
X22 u23d in u23s2 vdd sg13_hv_pmos w=1.6u l=7.5u
X23 out ib u23d vdd sg13_hv_pmos w=4u l=1u
X24 u31s1 in vdd vdd sg13_hv_pmos w=1.6u l=7.5u
X25 u31s2 in u31s1 vdd sg13_hv_pmos w=1.6u l=7.5u
X26 u31d in u31s2 vdd sg13_hv_pmos w=1.6u l=7.5u
X27 out ib u31d vdd sg13_hv_pmos w=4u l=1u
X28 u32s1 in vdd vdd sg13_hv_pmos w=1.6u l=7.5u
X29 u32s2 in u32s1 vdd sg13_hv_pmos w=1.6u l=7.5u
X30 u32d in u32s2 vdd sg13_hv_pmos w=1.6u l=7.5u
X31 out ib u32d vdd sg13_hv_pmos w=4u l=1u
X32 u33s1 in vdd vdd sg13_hv_pmos w=1.6u l=7.5u
X33 u33s2 in u33s1 vdd sg13_hv_pmos w=1.6u l=7.5u
X35 out ib u33d vdd sg13_hv_pmos w=4u l=1u
X36 b1 ib vdd vdd sg13_hv_pmos w=0.8u l=7.5u
X37 b2 ib b1 vdd sg13_hv_pmos w=0.8u l=7.5u
X38 ib ib b2 vdd sg13_hv_pmos w=0.8u
+ l=7.5u
.ends
