* ----------------------------------------------------------------------
* dac_centroid_case.spice  -  the units of a drawn test matrix, 155 segments
* ----------------------------------------------------------------------
.subckt dac_case vdd t4 t3 t2 t1 t0
X0 d0 unit_gate s0 vdd sg13_hv_pmos w=1u l=10u
X1 d1 unit_gate s1 vdd sg13_hv_pmos w=1u l=10u
X2 d2 unit_gate s2 vdd sg13_hv_pmos w=1u l=10u
X3 d3 unit_gate s3 vdd sg13_hv_pmos w=1u l=10u
X4 d4 unit_gate s4 vdd sg13_hv_pmos w=1u l=10u
X5 d5 unit_gate s5 vdd sg13_hv_pmos w=1u l=10u
X6 d6 unit_gate s6 vdd sg13_hv_pmos w=1u l=10u
X7 d7 unit_gate s7 vdd sg13_hv_pmos w=1u l=10u
X8 d8 unit_gate s8 vdd sg13_hv_pmos w=1u l=10u
X9 d9 unit_gate s9 vdd sg13_hv_pmos w=1u l=10u
X10 d10 unit_gate s10 vdd sg13_hv_pmos w=1u l=10u
X11 d11 unit_gate s11 vdd sg13_hv_pmos w=1u l=10u
X12 d12 unit_gate s12 vdd sg13_hv_pmos w=1u l=10u
X13 d13 unit_gate s13 vdd sg13_hv_pmos w=1u l=10u
X14 d14 unit_gate s14 vdd sg13_hv_pmos w=1u l=10u
X15 d15 unit_gate s15 vdd sg13_hv_pmos w=1u l=10u
X16 d16 unit_gate s16 vdd sg13_hv_pmos w=1u l=10u
X17 d17 unit_gate s17 vdd sg13_hv_pmos w=1u l=10u
X18 d18 unit_gate s18 vdd sg13_hv_pmos w=1u l=10u
X19 d19 unit_gate s19 vdd sg13_hv_pmos w=1u l=10u
X20 d20 unit_gate s20 vdd sg13_hv_pmos w=1u l=10u
X21 d21 unit_gate s21 vdd sg13_hv_pmos w=1u l=10u
X22 d22 unit_gate s22 vdd sg13_hv_pmos w=1u l=10u
X23 d23 unit_gate s23 vdd sg13_hv_pmos w=1u l=10u
X24 d24 unit_gate s24 vdd sg13_hv_pmos w=1u l=10u
X25 d25 unit_gate s25 vdd sg13_hv_pmos w=1u l=10u
X26 d26 unit_gate s26 vdd sg13_hv_pmos w=1u l=10u
X27 d27 unit_gate s27 vdd sg13_hv_pmos w=1u l=10u
X28 d28 unit_gate s28 vdd sg13_hv_pmos w=1u l=10u
X29 d29 unit_gate s29 vdd sg13_hv_pmos w=1u l=10u
X30 d30 unit_gate s30 vdd sg13_hv_pmos w=1u l=10u
X31 d31 unit_gate s31 vdd sg13_hv_pmos w=1u l=10u
X32 d32 unit_gate s32 vdd sg13_hv_pmos w=1u l=10u
X33 d33 unit_gate s33 vdd sg13_hv_pmos w=1u l=10u
X34 d34 unit_gate s34 vdd sg13_hv_pmos w=1u l=10u
X35 d35 unit_gate s35 vdd sg13_hv_pmos w=1u l=10u
X36 d36 unit_gate s36 vdd sg13_hv_pmos w=1u l=10u
X37 d37 unit_gate s37 vdd sg13_hv_pmos w=1u l=10u
X38 d38 unit_gate s38 vdd sg13_hv_pmos w=1u l=10u
X39 d39 unit_gate s39 vdd sg13_hv_pmos w=1u l=10u
X40 d40 unit_gate s40 vdd sg13_hv_pmos w=1u l=10u
X41 d41 unit_gate s41 vdd sg13_hv_pmos w=1u l=10u
X42 d42 unit_gate s42 vdd sg13_hv_pmos w=1u l=10u
X43 d43 unit_gate s43 vdd sg13_hv_pmos w=1u l=10u
X44 d44 unit_gate s44 vdd sg13_hv_pmos w=1u l=10u
X45 d45 unit_gate s45 vdd sg13_hv_pmos w=1u l=10u
X46 d46 unit_gate s46 vdd sg13_hv_pmos w=1u l=10u
X47 d47 unit_gate s47 vdd sg13_hv_pmos w=1u l=10u
X48 d48 unit_gate s48 vdd sg13_hv_pmos w=1u l=10u
X49 d49 unit_gate s49 vdd sg13_hv_pmos w=1u l=10u
X50 d50 unit_gate s50 vdd sg13_hv_pmos w=1u l=10u
X51 d51 unit_gate s51 vdd sg13_hv_pmos w=1u l=10u
X52 d52 unit_gate s52 vdd sg13_hv_pmos w=1u l=10u
X53 d53 unit_gate s53 vdd sg13_hv_pmos w=1u l=10u
X54 d54 unit_gate s54 vdd sg13_hv_pmos w=1u l=10u
X55 d55 unit_gate s55 vdd sg13_hv_pmos w=1u l=10u
X56 d56 unit_gate s56 vdd sg13_hv_pmos w=1u l=10u
X57 d57 unit_gate s57 vdd sg13_hv_pmos w=1u l=10u
X58 d58 unit_gate s58 vdd sg13_hv_pmos w=1u l=10u
X59 d59 unit_gate s59 vdd sg13_hv_pmos w=1u l=10u
X60 d60 unit_gate s60 vdd sg13_hv_pmos w=1u l=10u
X61 d61 unit_gate s61 vdd sg13_hv_pmos w=1u l=10u
X62 d62 unit_gate s62 vdd sg13_hv_pmos w=1u l=10u
X63 d63 unit_gate s63 vdd sg13_hv_pmos w=1u l=10u
X64 d64 unit_gate s64 vdd sg13_hv_pmos w=1u l=10u
X65 d65 unit_gate s65 vdd sg13_hv_pmos w=1u l=10u
X66 d66 unit_gate s66 vdd sg13_hv_pmos w=1u l=10u
X67 d67 unit_gate s67 vdd sg13_hv_pmos w=1u l=10u
X68 d68 unit_gate s68 vdd sg13_hv_pmos w=1u l=10u
X69 d69 unit_gate s69 vdd sg13_hv_pmos w=1u l=10u
X70 d70 unit_gate s70 vdd sg13_hv_pmos w=1u l=10u
X71 d71 unit_gate s71 vdd sg13_hv_pmos w=1u l=10u
X72 d72 unit_gate s72 vdd sg13_hv_pmos w=1u l=10u
X73 d73 unit_gate s73 vdd sg13_hv_pmos w=1u l=10u
X74 d74 unit_gate s74 vdd sg13_hv_pmos w=1u l=10u
X75 d75 unit_gate s75 vdd sg13_hv_pmos w=1u l=10u
X76 d76 unit_gate s76 vdd sg13_hv_pmos w=1u l=10u
X77 d77 unit_gate s77 vdd sg13_hv_pmos w=1u l=10u
X78 d78 unit_gate s78 vdd sg13_hv_pmos w=1u l=10u
X79 d79 unit_gate s79 vdd sg13_hv_pmos w=1u l=10u
X80 d80 unit_gate s80 vdd sg13_hv_pmos w=1u l=10u
X81 d81 unit_gate s81 vdd sg13_hv_pmos w=1u l=10u
X82 d82 unit_gate s82 vdd sg13_hv_pmos w=1u l=10u
X83 d83 unit_gate s83 vdd sg13_hv_pmos w=1u l=10u
X84 d84 unit_gate s84 vdd sg13_hv_pmos w=1u l=10u
X85 d85 unit_gate s85 vdd sg13_hv_pmos w=1u l=10u
X86 d86 unit_gate s86 vdd sg13_hv_pmos w=1u l=10u
X87 d87 unit_gate s87 vdd sg13_hv_pmos w=1u l=10u
X88 d88 unit_gate s88 vdd sg13_hv_pmos w=1u l=10u
X89 d89 unit_gate s89 vdd sg13_hv_pmos w=1u l=10u
X90 d90 unit_gate s90 vdd sg13_hv_pmos w=1u l=10u
X91 d91 unit_gate s91 vdd sg13_hv_pmos w=1u l=10u
X92 d92 unit_gate s92 vdd sg13_hv_pmos w=1u l=10u
X93 d93 unit_gate s93 vdd sg13_hv_pmos w=1u l=10u
X94 d94 unit_gate s94 vdd sg13_hv_pmos w=1u l=10u
X95 d95 unit_gate s95 vdd sg13_hv_pmos w=1u l=10u
X96 d96 unit_gate s96 vdd sg13_hv_pmos w=1u l=10u
X97 d97 unit_gate s97 vdd sg13_hv_pmos w=1u l=10u
X98 d98 unit_gate s98 vdd sg13_hv_pmos w=1u l=10u
X99 d99 unit_gate s99 vdd sg13_hv_pmos w=1u l=10u
X100 d100 unit_gate s100 vdd sg13_hv_pmos w=1u l=10u
X101 d101 unit_gate s101 vdd sg13_hv_pmos w=1u l=10u
X102 d102 unit_gate s102 vdd sg13_hv_pmos w=1u l=10u
X103 d103 unit_gate s103 vdd sg13_hv_pmos w=1u l=10u
X104 d104 unit_gate s104 vdd sg13_hv_pmos w=1u l=10u
X105 d105 unit_gate s105 vdd sg13_hv_pmos w=1u l=10u
X106 d106 unit_gate s106 vdd sg13_hv_pmos w=1u l=10u
X107 d107 unit_gate s107 vdd sg13_hv_pmos w=1u l=10u
X108 d108 unit_gate s108 vdd sg13_hv_pmos w=1u l=10u
X109 d109 unit_gate s109 vdd sg13_hv_pmos w=1u l=10u
X110 d110 unit_gate s110 vdd sg13_hv_pmos w=1u l=10u
X111 d111 unit_gate s111 vdd sg13_hv_pmos w=1u l=10u
X112 d112 unit_gate s112 vdd sg13_hv_pmos w=1u l=10u
X113 d113 unit_gate s113 vdd sg13_hv_pmos w=1u l=10u
X114 d114 unit_gate s114 vdd sg13_hv_pmos w=1u l=10u
X115 d115 unit_gate s115 vdd sg13_hv_pmos w=1u l=10u
X116 d116 unit_gate s116 vdd sg13_hv_pmos w=1u l=10u
X117 d117 unit_gate s117 vdd sg13_hv_pmos w=1u l=10u
X118 d118 unit_gate s118 vdd sg13_hv_pmos w=1u l=10u
X119 d119 unit_gate s119 vdd sg13_hv_pmos w=1u l=10u
X120 d120 unit_gate s120 vdd sg13_hv_pmos w=1u l=10u
X121 d121 unit_gate s121 vdd sg13_hv_pmos w=1u l=10u
X122 d122 unit_gate s122 vdd sg13_hv_pmos w=1u l=10u
X123 d123 unit_gate s123 vdd sg13_hv_pmos w=1u l=10u
X124 d124 unit_gate s124 vdd sg13_hv_pmos w=1u l=10u
X125 d125 unit_gate s125 vdd sg13_hv_pmos w=1u l=10u
X126 d126 unit_gate s126 vdd sg13_hv_pmos w=1u l=10u
X127 d127 unit_gate s127 vdd sg13_hv_pmos w=1u l=10u
X128 d128 unit_gate s128 vdd sg13_hv_pmos w=1u l=10u
X129 d129 unit_gate s129 vdd sg13_hv_pmos w=1u l=10u
X130 d130 unit_gate s130 vdd sg13_hv_pmos w=1u l=10u
X131 d131 unit_gate s131 vdd sg13_hv_pmos w=1u l=10u
X132 d132 unit_gate s132 vdd sg13_hv_pmos w=1u l=10u
X133 d133 unit_gate s133 vdd sg13_hv_pmos w=1u l=10u
X134 d134 unit_gate s134 vdd sg13_hv_pmos w=1u l=10u
X135 d135 unit_gate s135 vdd sg13_hv_pmos w=1u l=10u
X136 d136 unit_gate s136 vdd sg13_hv_pmos w=1u l=10u
X137 d137 unit_gate s137 vdd sg13_hv_pmos w=1u l=10u
X138 d138 unit_gate s138 vdd sg13_hv_pmos w=1u l=10u
X139 d139 unit_gate s139 vdd sg13_hv_pmos w=1u l=10u
X140 d140 unit_gate s140 vdd sg13_hv_pmos w=1u l=10u
X141 d141 unit_gate s141 vdd sg13_hv_pmos w=1u l=10u
X142 d142 unit_gate s142 vdd sg13_hv_pmos w=1u l=10u
X143 d143 unit_gate s143 vdd sg13_hv_pmos w=1u l=10u
X144 d144 unit_gate s144 vdd sg13_hv_pmos w=1u l=10u
X145 d145 unit_gate s145 vdd sg13_hv_pmos w=1u l=10u
X146 d146 unit_gate s146 vdd sg13_hv_pmos w=1u l=10u
X147 d147 unit_gate s147 vdd sg13_hv_pmos w=1u l=10u
X148 d148 unit_gate s148 vdd sg13_hv_pmos w=1u l=10u
X149 d149 unit_gate s149 vdd sg13_hv_pmos w=1u l=10u
X150 d150 unit_gate s150 vdd sg13_hv_pmos w=1u l=10u
X151 d151 unit_gate s151 vdd sg13_hv_pmos w=1u l=10u
X152 d152 unit_gate s152 vdd sg13_hv_pmos w=1u l=10u
X153 d153 unit_gate s153 vdd sg13_hv_pmos w=1u l=10u
X154 d154 unit_gate s154 vdd sg13_hv_pmos w=1u l=10u
.ends dac_case
