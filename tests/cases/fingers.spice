* three fingers of one device, one of them drawn the other way, a lone device, a dummy and some capacitors
.subckt pair a b g vss
X0 a g s vss sg13_lv_nmos ad=2p pd=10u as=3p ps=12u w=10u l=0.5u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=5p pd=20u as=7p ps=30u w=10u l=0.5u pre_layout=0
X2 a g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u
+ l=0.5u pre_layout=0
X3 b g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u pre_layout=0
X4 b g s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.4u pre_layout=0
X5 s s s vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
C0 a vss 1.5f
C1 a b 0.099f
C2 b g 0.1f
C3 g vss 1e-16
X6 a b cap_cmim w=1u l=1u
.ends pair
