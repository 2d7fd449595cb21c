* two fingers turned round, one dummy and a capacitor
.subckt cell vdd vss a b g
X0 a g b vdd sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=8u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=8u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=8u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
C0 a b 1.5e-15
.ends cell
