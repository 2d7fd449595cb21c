.subckt startup vdd vss pgate ngate

* pgate is not used, because the sense copies m1 from ngate. the kick lets go
* at a tenth to a fifth of i_m, and the loop gain of 8 carries it from there.

* weak pull-up on kick
xpull1 k1 vss vdd vdd sg13_lv_pmos w=0.15u l=10u   ; five in series keep kick under 0.2 uA
xpull2 k2 vss k1 vdd sg13_lv_pmos w=0.15u l=10u
xpull3 k3 vss k2 vdd sg13_lv_pmos w=0.15u l=10u
xpull4 k4 vss k3 vdd sg13_lv_pmos w=0.15u l=10u
xpull5 kick vss k4 vdd sg13_lv_pmos w=0.15u l=10u

* sense and injector
xsense kick ngate vss vss sg13_lv_nmos w=1.5u l=3u ; half of m1, leaks little when off
xinj vdd kick ngate vss sg13_lv_nmos w=0.5u l=0.13u ; short, halo keeps off leakage in pA

* wire load estimate
cw_kick kick vss 2f
.ends
