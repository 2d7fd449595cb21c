.subckt line_amp vdd vss pgate wake_b inp inn out

* input pair
xtail tail pgate vdd vdd sg13_lv_pmos w=0.45u l=8u      ; 37 nA at tt, low g_m for the miller loop

* wake-up boost, five times the tail while wake_b is low
* the switch is on the drain side, so that the node between the two stays on
* vdd when off instead of floating on leakage, which failed gmin stepping
xboost boost pgate vdd vdd sg13_lv_pmos w=0.28u l=1u     ; short, little gate on pgate
xboost_switch tail wake_b boost vdd sg13_lv_pmos w=1u l=0.13u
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

* Matching sets the area. Width was doubled rather than length, because a
* longer stack nears moderate inversion at full code, where a threshold
* offset turns into a gain error that changes with code. More area slows the
* 255 to 1 step, which is slew limited on this gate.
.subckt sink_stack d g s
x1 d g n1 s sg13_lv_nmos w=24u l=0.13u ng=4             ; short segments keep the halo threshold
x2 n1 g n2 s sg13_lv_nmos w=24u l=0.13u ng=4
x3 n2 g n3 s sg13_lv_nmos w=24u l=0.13u ng=4
x4 n3 g n4 s sg13_lv_nmos w=24u l=0.13u ng=4
x5 n4 g n5 s sg13_lv_nmos w=24u l=0.13u ng=4
x6 n5 g n6 s sg13_lv_nmos w=24u l=0.13u ng=4
x7 n6 g n7 s sg13_lv_nmos w=24u l=0.13u ng=4
x8 n7 g n8 s sg13_lv_nmos w=24u l=0.13u ng=4
x9 n8 g n9 s sg13_lv_nmos w=24u l=0.13u ng=4
x10 n9 g n10 s sg13_lv_nmos w=24u l=0.13u ng=4
x11 n10 g n11 s sg13_lv_nmos w=24u l=0.13u ng=4
x12 n11 g s s sg13_lv_nmos w=24u l=0.13u ng=4           ; 37 um2 of gate
.ends sink_stack

.subckt line_sink line gate vss
xsink line gate vss sink_stack
xcomp gate line cap_cmim w=17u l=17u                    ; miller, 430 fF
.ends line_sink

.subckt cascode iout gate source vss
x1 iout gate n1 vss sg13_lv_nmos w=2u l=0.13u           ; eight short segments, 0.17 nA off at ff 85 c
x2 n1 gate n2 vss sg13_lv_nmos w=2u l=0.13u
x3 n2 gate n3 vss sg13_lv_nmos w=2u l=0.13u
x4 n3 gate n4 vss sg13_lv_nmos w=2u l=0.13u
x5 n4 gate n5 vss sg13_lv_nmos w=2u l=0.13u
x6 n5 gate n6 vss sg13_lv_nmos w=2u l=0.13u
x7 n6 gate n7 vss sg13_lv_nmos w=2u l=0.13u
x8 n7 gate source vss sg13_lv_nmos w=2u l=0.13u
xcomp gate vss cap_cmim w=8u l=8u                       ; 100 fF, dominant pole
.ends cascode

* Asleep, zero and nonzero are both high, so both keep switches bridge the
* out line to the dump line. cascode_off also holds the output off while
* hold_b is low in a wake-up.
.subckt zero_detect vdd vss enable hold_b code0 code1 code2 code3 code4 code5 code6 code7 zero nonzero cascode_off

* low and high nibbles
xpl1 pl1 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpl2 pl2 code1 pl1 vdd sg13_lv_pmos w=0.3u l=0.13u
xpl3 pl3 code2 pl2 vdd sg13_lv_pmos w=0.3u l=0.13u
xpl4 low_zero code3 pl3 vdd sg13_lv_pmos w=0.3u l=0.13u
xnl0 low_zero code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl1 low_zero code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl2 low_zero code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnl3 low_zero code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xph1 ph1 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xph2 ph2 code5 ph1 vdd sg13_lv_pmos w=0.3u l=0.13u
xph3 ph3 code6 ph2 vdd sg13_lv_pmos w=0.3u l=0.13u
xph4 high_zero code7 ph3 vdd sg13_lv_pmos w=0.3u l=0.13u
xnh4 high_zero code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnh5 high_zero code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnh6 high_zero code6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnh7 high_zero code7 vss vss sg13_lv_nmos w=0.3u l=0.13u

* combine, each with enable
xpa nonzero low_zero vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb nonzero high_zero vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpe nonzero enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xna nonzero low_zero na vss sg13_lv_nmos w=0.3u l=0.13u
xnb na high_zero nb vss sg13_lv_nmos w=0.3u l=0.13u
xne nb enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi zero nonzero vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpz zero enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xni zero nonzero nz vss sg13_lv_nmos w=0.3u l=0.13u
xnz nz enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xpc cascode_off nonzero vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpch cascode_off hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpce cascode_off enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnc cascode_off nonzero nc1 vss sg13_lv_nmos w=0.3u l=0.13u
xnch nc1 hold_b nc2 vss sg13_lv_nmos w=0.3u l=0.13u
xnce nc2 enable vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends zero_detect

.subckt output_mirror vdd vss enable sleep wake_b hold_b cascode_wake_b pgate vl out_line dump_line code0 code1 code2 code3 code4 code5 code6 code7 iout

* line holders
xamp_out vdd vss pgate wake_b out_line vl gate_out line_amp
xsink_out out_line gate_out vss line_sink
xamp_dump vdd vss pgate wake_b dump_line vl gate_dump line_amp
xsink_dump dump_line gate_dump vss line_sink

* Output device and regulated cascode. The cascode amplifier compares the
* drain with out_line rather than with vl, so the holder's own offset does
* not reach the output current.
xdevice drain gate_out vss sink_stack
xamp_casc vdd vss pgate cascode_wake_b out_line drain gate_casc line_amp
xcas iout gate_casc drain vss cascode

* code 0
* Only leakage reaches the out line at code 0, so the output cascode is turned
* off there. A keep current near one step then holds the out holder near its
* code-1 state. It is steered to the dump line at every other code, so that
* its off switch sees no drain voltage and leaks nothing into the out line.
xzero vdd vss enable hold_b code0 code1 code2 code3 code4 code5 code6 code7 zero nonzero cascode_off zero_detect
xoff gate_casc cascode_off vss vss sg13_lv_nmos w=0.3u l=0.13u
xkeep keep pgate vdd vdd sg13_lv_pmos w=0.3u l=8u        ; about 25 nA at tt, near one step
xkeep_out out_line zero keep vss sg13_lv_nmos w=0.3u l=0.13u
xkeep_dump dump_line nonzero keep vss sg13_lv_nmos w=0.3u l=0.13u

* power-down
* Asleep, the sinks and the output device are off and the lines go to vss:
* the dump line through its pull-down, the out line through the keep switches'
* bridge. A pull-down on the out line itself would leak into it when running
* (0.21 nA at fast, code 1); the dump line's carries the dump current.
* The holders' outputs source only about 10 nA, and a leak of 1 nA there
* moves a line by some 10 mV at fast, 85 C, so their pull-downs are stacks of
* two minimum devices, whose halo leaks least.
xoff_gate_out gate_out sleep off_out vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gate_out_stack off_out sleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gate_dump gate_dump sleep off_dump vss sg13_lv_nmos w=0.15u l=0.13u
xoff_gate_dump_stack off_dump sleep vss vss sg13_lv_nmos w=0.15u l=0.13u
xoff_dump dump_line sleep vss vss sg13_lv_nmos w=0.15u l=0.13u

* wire load estimates
cw_gate_out gate_out vss 10f
cw_gate_dump gate_dump vss 5f
cw_drain drain vss 5f
cw_gate_casc gate_casc vss 3f
cw_zero zero vss 3f
cw_nonzero nonzero vss 3f
cw_cascode_off cascode_off vss 3f
.ends output_mirror
