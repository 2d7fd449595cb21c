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
* three timers, each a mim capacitor charged from pgate, so that none counts
* before the reference runs. wake_b boosts the holders and the gate buffer
* while low and fades the boost as it rises. the output stays off (hold_b
* low) until the fade is well on, because the boosted out holder rings at
* low codes, and the cascode amplifier keeps a boost of its own for a few us
* more to lift its gate. in an operating point every timer stands at vdd, so
* no boost is on in any dc or ac analysis.
xcharge1 wake_b pgate vdd vdd sg13_lv_pmos w=0.3u l=8u     ; about 25 nA at tt, a copy of i_m
xtimer1 wake_b vss cap_cmim w=17.4u l=17.4u               ; 0.45 pF, mim because a mos gate tunnels
xreset1 wake_b sleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xboosting_p boosting wake_b vdd vdd sg13_lv_pmos w=1u l=1u    ; strong pmos, trips late in the fade
xboosting_n boosting wake_b vss vss sg13_lv_nmos w=0.15u l=4u ; long, little current while wake_b passes
xcharge2 timer2 pgate vdd vdd sg13_lv_pmos w=0.3u l=8u
xtimer2 timer2 vss cap_cmim w=8u l=8u                     ; 0.1 pF, hold lasts about 4 us more at slow
xreset2 timer2 boosting vss vss sg13_lv_nmos w=0.15u l=0.13u
xhold_p hold timer2 vdd vdd sg13_lv_pmos w=0.15u l=4u
xhold_n hold timer2 vss vss sg13_lv_nmos w=0.15u l=4u
xhold_b_p hold_b hold vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xhold_b_n hold_b hold vss vss sg13_lv_nmos w=0.15u l=0.13u
xcharge3 cascode_wake_b pgate vdd vdd sg13_lv_pmos w=0.3u l=8u
xtimer3 cascode_wake_b vss cap_cmim w=8u l=8u
xreset3 cascode_wake_b hold vss vss sg13_lv_nmos w=0.15u l=0.13u

* wire load estimates
cw_kick kick vss 2f
cw_sleep sleep vss 5f
cw_boosting boosting vss 3f
cw_hold hold vss 3f
.ends
