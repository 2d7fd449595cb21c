.subckt startup vdd vss enable pgate ngate sleep wake_b hold_b cascode_wake_b

* pgate is not used, because the sense copies m1 from ngate. the kick lets go
* at a tenth to a fifth of i_m, and the loop gain of 8 carries it from there.

* power state
* sleep, the inverse of enable, is made here once and drives every pull of
* the power-down. the kick is held low too, so that a rising enable meets the
* state that a supply ramp leaves.
xsleep_p sleep enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small, load is a few gates
xsleep_n sleep enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xoff_pgate pgate enable vdd vdd sg13_lv_pmos w=0.15u l=0.13u ; minimum: the halo gives the least leakage
xoff_ngate ngate sleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_kick kick sleep vss vss sg13_lv_nmos w=0.15u l=0.13u

* weak pull-up on kick, opened at its top device while asleep
xpull1 k1 sleep vdd vdd sg13_lv_pmos w=0.15u l=10u  ; five in series keep kick under 0.2 uA
xpull2 k2 vss k1 vdd sg13_lv_pmos w=0.15u l=10u
xpull3 k3 vss k2 vdd sg13_lv_pmos w=0.15u l=10u
xpull4 k4 vss k3 vdd sg13_lv_pmos w=0.15u l=10u
xpull5 kick vss k4 vdd sg13_lv_pmos w=0.15u l=10u

* sense and injector
xsense kick ngate vss vss sg13_lv_nmos w=1.5u l=3u ; half of m1, leaks little when off
xinj vdd kick ngate vss sg13_lv_nmos w=0.5u l=0.13u ; short, halo keeps off leakage in pA

* wake state
* three timers, each a mim capacitor from vdd that a copy of m1 discharges,
* so that none counts before the reference runs. a timer starts at vdd after
* a supply ramp, because its capacitor follows the ramp, and is held there
* while asleep. each rests at vss in an operating point, as gmin stepping
* also finds it, and its inverter then holds a boost off: a timer resting at
* vdd took gmin stepping through every boost switch and failed it at fast.
* wake_b boosts the holders and the gate buffer until timer 1 has run down.
* the output stays off (hold_b low) until timer 2 has run down after that,
* because the boosted out holder rings at low codes, and the cascode
* amplifier keeps a boost of its own until timer 3 has run down too.
xset1 wake enable vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xtimer1 vdd wake cap_cmim w=20.6u l=20.6u                 ; 0.63 pF, mim because a mos gate tunnels
xsink1 wake ngate vss vss sg13_lv_nmos w=0.15u l=12u      ; w/l 1/80 of m1, some 25 nA at tt
xwake_p wake_b wake vdd vdd sg13_lv_pmos w=0.15u l=0.5u      ; long enough to draw little while wake passes
xwake_n wake_b wake vss vss sg13_lv_nmos w=0.15u l=0.5u
xset2 late wake_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xtimer2 vdd late cap_cmim w=6.8u l=6.8u                   ; 0.07 pF
xsink2 late ngate vss vss sg13_lv_nmos w=0.15u l=12u
xhold_p hold_b late vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xhold_n hold_b late vss vss sg13_lv_nmos w=0.15u l=0.5u
xset3 last hold_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xtimer3 vdd last cap_cmim w=11.6u l=11.6u                 ; 0.2 pF
xsink3 last ngate vss vss sg13_lv_nmos w=0.15u l=12u
xlast_p cascode_wake_b last vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xlast_n cascode_wake_b last vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends
