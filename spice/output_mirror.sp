.subckt line_amp vdd vss pgate inp inn out

* input pair
xtail tail pgate vdd vdd sg13_lv_pmos w=0.45u l=8u      ; 37 nA at tt, low g_m for the miller loop
xina da inp tail vdd sg13_lv_pmos w=2u l=4u             ; low offset
xinb db inn tail vdd sg13_lv_pmos w=2u l=4u
xda da da vss vss sg13_lv_nmos w=2u l=8u ng=4           ; four units, outputs run at a quarter
xdb db db vss vss sg13_lv_nmos w=2u l=8u ng=4

* output legs
xma sa da vss vss sg13_lv_nmos w=0.5u l=8u              ; one unit, keeps g_m small
xmb sb db vss vss sg13_lv_nmos w=0.5u l=8u
xca out cas sa vss sg13_lv_nmos w=2u l=1u               ; holds xma and xmb at equal v_ds
xcb pd cas sb vss sg13_lv_nmos w=2u l=1u
xpd pd pd vdd vdd sg13_lv_pmos w=0.5u l=8u              ; long pmos, high output resistance
xpo out pd vdd vdd sg13_lv_pmos w=0.5u l=8u

* cascode bias
xbias cas pgate vdd vdd sg13_lv_pmos w=0.3u l=8u        ; about 25 nA at tt
xkr cas cas sr vss sg13_lv_nmos w=2u l=1u               ; copy of xca
xmr sr sr vss vss sg13_lv_nmos w=0.5u l=8u              ; copy of xma
.ends line_amp

.subckt holder_amp vdd vss pgate inp inn out
xamp vdd vss pgate inp inn out line_amp

* Floor on the gate at code 0. A follower keeps out near the gate voltage that
* a scaled replica of the sink needs for a few nA. At the slow corner code 1
* then settles to 0.5 % in 30 us after code 0, against 48 us without it. At
* code 1 the follower takes under 0.4 nA.
xf1 f2 pgate vdd vdd sg13_lv_pmos w=0.15u l=10u         ; three in series for 1.5 to 6 nA
xf2 f1 pgate f2 vdd sg13_lv_pmos w=0.15u l=10u
xf3 fg pgate f1 vdd sg13_lv_pmos w=0.15u l=10u
xfr fg fg fr vss sg13_lv_nmos w=2u l=0.13u              ; 13 x the follower
xr1 fr fr fm vss sg13_lv_nmos w=4u l=0.13u              ; scaled replica of the sink
xr2 fm fr vss vss sg13_lv_nmos w=4u l=0.13u
xf vdd fg out vss sg13_lv_nmos w=0.15u l=0.13u          ; follower, short for low leakage
.ends holder_amp

.subckt sink_stack d g s
x1 d g n1 s sg13_lv_nmos w=12u l=0.13u ng=2             ; short segments keep the halo threshold
x2 n1 g n2 s sg13_lv_nmos w=12u l=0.13u ng=2            ; twelve in series, 0.8 nA off at ff 85 c
x3 n2 g n3 s sg13_lv_nmos w=12u l=0.13u ng=2
x4 n3 g n4 s sg13_lv_nmos w=12u l=0.13u ng=2
x5 n4 g n5 s sg13_lv_nmos w=12u l=0.13u ng=2
x6 n5 g n6 s sg13_lv_nmos w=12u l=0.13u ng=2
x7 n6 g n7 s sg13_lv_nmos w=12u l=0.13u ng=2
x8 n7 g n8 s sg13_lv_nmos w=12u l=0.13u ng=2
x9 n8 g n9 s sg13_lv_nmos w=12u l=0.13u ng=2
x10 n9 g n10 s sg13_lv_nmos w=12u l=0.13u ng=2
x11 n10 g n11 s sg13_lv_nmos w=12u l=0.13u ng=2
x12 n11 g s s sg13_lv_nmos w=12u l=0.13u ng=2           ; 19 um2 of gate for matching
.ends sink_stack

.subckt line_sink line gate vss
xsink line gate vss sink_stack
xcomp gate line cap_cmim w=17u l=17u                    ; miller, 430 fF
.ends line_sink

.subckt cascode iout gate source vss
xcas iout gate source vss sg13_lv_nmos w=4u l=0.5u      ; gate stays below 0.6 V at 10 uA
xcomp gate vss cap_cmim w=8u l=8u                       ; 100 fF, dominant pole
.ends cascode

.subckt output_mirror vdd vss pgate vl out_line dump_line iout

* line holders
xamp_out vdd vss pgate out_line vl gate_out holder_amp
xsink_out out_line gate_out vss line_sink
xamp_dump vdd vss pgate dump_line vl gate_dump holder_amp
xsink_dump dump_line gate_dump vss line_sink

* Output device and regulated cascode. The cascode amplifier compares the
* drain with out_line rather than with vl, so the holder's own offset does
* not reach the output current.
xdevice drain gate_out vss sink_stack
xamp_casc vdd vss pgate out_line drain gate_casc line_amp
xcas iout gate_casc drain vss cascode

* wire load estimates
cw_gate_out gate_out vss 10f
cw_gate_dump gate_dump vss 5f
cw_drain drain vss 5f
cw_gate_casc gate_casc vss 3f
.ends output_mirror
