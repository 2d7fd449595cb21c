* a mim capacitor, two resistor segments in series and one transistor
.subckt cell vdd vss a b g
X0 vdd a cap_cmim l=20.6u w=20.6u
X1 a m vss rppd w=0.5u l=35u b=0
X2 m b vss rppd w=0.5u l=35u b=0
X3 a g vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.3u l=0.13u pre_layout=0
.ends cell
