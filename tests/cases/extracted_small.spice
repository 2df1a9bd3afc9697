* small extracted netlist for the finger reducer
.subckt cell a b c vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 c a vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u pre_layout=0
X5 a c vss rppd l=10u w=0.5u b=0
Cw0 a vss 1.5e-15
.ends cell
