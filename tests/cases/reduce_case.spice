* ----------------------------------------------------------------------
* reduce_case.spice  -  parallel fingers, a tied dummy and their neighbours
* ----------------------------------------------------------------------
.subckt cell a b c g vdd
X0 a g b vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=1u l=10u pre_layout=0
X1 b g a vdd sg13_hv_pmos ad=2p pd=6u as=1p ps=4u w=1u l=10u pre_layout=0
X2 a g b vdd sg13_hv_pmos ad=1p pd=4u as=2p
+ ps=6u w=2u l=10u ng=2 pre_layout=0
X3 vdd vdd vdd vdd sg13_hv_pmos ad=0.5p pd=2u as=0 ps=0 w=1u l=10u pre_layout=0
X4 a g b vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=1u l=5u pre_layout=0
X5 a g c vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=1u l=10u pre_layout=0
R1 a b 1k
.ends cell

.subckt other a b g vdd
X0 a g b vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=1u l=10u pre_layout=0
.ends other
