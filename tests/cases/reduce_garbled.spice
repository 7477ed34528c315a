.subckt cell a b g vdd
X0 a g b vdd sg13_hv_pmos ad=1q pd=4u as=2p ps=6u w=1u l=10u pre_layout=0
.ends cell
