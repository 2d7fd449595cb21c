.subckt reference vdd vss pgate pcas ngate ncas

* pmos mirror, two units a side
xp1a p1 pgate vdd vdd sg13_lv_pmos w=4u l=2u      ; mirror unit, i_m/2 each
xp1b p1 pgate vdd vdd sg13_lv_pmos w=4u l=2u      ; mirror unit
xp2a p2 pgate vdd vdd sg13_lv_pmos w=4u l=2u      ; mirror unit
xp2b p2 pgate vdd vdd sg13_lv_pmos w=4u l=2u      ; mirror unit
xpc1a ncas pcas p1 vdd sg13_lv_pmos w=8u l=0.5u   ; cascode unit, wide for low v_dsat
xpc1b ncas pcas p1 vdd sg13_lv_pmos w=8u l=0.5u   ; cascode unit
xpc2a pgate pcas p2 vdd sg13_lv_pmos w=8u l=0.5u  ; cascode unit
xpc2b pgate pcas p2 vdd sg13_lv_pmos w=8u l=0.5u  ; cascode unit
xrcp pgate pcas vss rppd w=0.5u l=155u b=0        ; r_cp 80k, v_sd of the mirror units

* nmos diode side
xrcn ncas ngate vss rppd w=0.5u l=175u b=0        ; r_cn 90k, v_ds of m1 and m2
xnc1 ngate ncas n1 vss sg13_lv_nmos w=4u l=2u     ; cascode of m1
xm1 n1 ngate vss vss sg13_lv_nmos w=3u l=3u       ; moderate inversion, v_gs room for the cascode

* nmos output side
xnc2 pcas ncas n2 vss sg13_lv_nmos w=32u l=2u ng=8 ; 8 x cascode of m1
xm2a n2 ngate s2 vss sg13_lv_nmos w=3u l=3u       ; m2, 8 x m1 as separate draws
xm2b n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2c n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2d n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2e n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2f n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2g n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2h n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xrs s2 vss vss rppd w=1u l=182u b=0               ; r_s 47.1k, sets i_m = 2.0 uA at tt

* wire load estimates
cw_n2 n2 vss 3f
cw_s2 s2 vss 3f
cw_ncas ncas vss 5f
.ends
