* three fingers of one device, one of them drawn the other way, a lone device, a dummy and a capacitor
.subckt pair a b g vss
X0 a g s vss sg13_lv_nmos ad=2p pd=10u as=3p ps=12u w=10u l=0.5u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=5p pd=20u as=7p ps=30u w=10u l=0.5u pre_layout=0
X2 a g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u
+ l=0.5u pre_layout=0
X3 b g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
X4 b g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.4u pre_layout=0
X5 s s s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
C0 a vss 1.5f
.ends pair
