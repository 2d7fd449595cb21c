.subckt reference vdd vss enable pgate pcas ngate ncas

* pmos mirror, two units a side
* Every unit on pgate, here and in the feed, is the same 4 um by 2 um device.
* The length keeps the copies matched and their output resistance high.
xp1a p1 pgate vdd vdd sg13_lv_pmos w=4u l=2u      ; mirror unit, i_m/2 each
xp1b p1 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xp2a p2 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xp2b p2 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xpc1a ncas pcas p1 vdd sg13_lv_pmos w=8u l=0.5u   ; cascode unit, wide for low v_dsat
xpc1b ncas pcas p1 vdd sg13_lv_pmos w=8u l=0.5u
xpc2a pgate pcas p2 vdd sg13_lv_pmos w=8u l=0.5u
xpc2b pgate pcas p2 vdd sg13_lv_pmos w=8u l=0.5u
* r_cp splits the headroom between the mirror units and the cascodes. 72k
* keeps the units 33 mV clear at slow and xpc2 at the edge of saturation at
* fast, and still leaves the feed cascodes short at ss, 85 C, 1.08 V.
xrcp pgate pcas vss rppd w=0.5u l=140u b=0        ; r_cp 72k

* nmos diode side
* xm1 and xnc1 share the v_gs of xm1 between their two v_ds, which is too
* little for both when hot and fast. xnc1 is wide for a low v_dsat, and r_cn
* gives xm1 the larger share, because the master current rests on xm1.
xrcn ncas ngate vss rppd w=0.5u l=70u b=0         ; r_cn 36k
xnc1 ngate ncas n1 vss sg13_lv_nmos w=16u l=1u
xm1 n1 ngate vss vss sg13_lv_nmos w=3u l=3u       ; moderate inversion, 9 um2 for the i_m spread

* nmos output side
* asleep, pgate sits on vdd and r_cp holds pcas there, so xnc2 and m2 would
* see the whole supply (84 nA at fast). the switch opens that path in xnc2's
* drain, where its drop leaves pcas, and every cascode, where they were.
xswitch pcas enable nd vss sg13_lv_nmos w=4u l=0.13u  ; 7 mV of xnc2's 0.29 v of v_ds at slow
xnc2 nd ncas n2 vss sg13_lv_nmos w=128u l=1u ng=8   ; 8 x xnc1
xm2a n2 ngate s2 vss sg13_lv_nmos w=3u l=3u       ; m2, 8 x m1 as separate draws
xm2b n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2c n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2d n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2e n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2f n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2g n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xm2h n2 ngate s2 vss sg13_lv_nmos w=3u l=3u
xrs s2 vss vss rppd w=1u l=181u b=0               ; r_s 46.8k, sets i_m = 2.0 uA at tt

.ends
