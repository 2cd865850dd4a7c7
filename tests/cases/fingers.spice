* three fingers of one device, one of them drawn mirrored, and a lone device
.subckt pair a b g vss
X0 a g m vss sg13_lv_nmos ad=0.1p pd=1.3u as=50f ps=0.7u w=0.15u l=0.25u pre_layout=0
X1 m g a vss sg13_lv_nmos ad=50f pd=0.7u as=50f ps=0.7u w=0.15u l=0.25u pre_layout=0
X2 a g m vss sg13_lv_nmos ad=50f pd=0.7u as=0.1p ps=1.3u w=0.15u l=0.25u pre_layout=0
X3 m vss b vss sg13_lv_nmos ad=50f pd=0.7u as=50f ps=0.7u w=0.15u l=2u pre_layout=0
X4 a b cap_cmim w=23.09u l=23.09u
Cw0 a b 1.5e-15
.ends pair
