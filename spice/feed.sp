.subckt gate_buffer vdd vss pgate pcas inp inn out

* tail, 2 i_m
* The tail sets the slew of lgate. The ladder gates couple to top through
* their wells and channels, so a jump of top moves lgate until the tail has
* carried the charge back.
xtail1 t1 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xtail2 t2 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xtail3 t3 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xtail4 t4 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xtailc1 tail pcas t1 vdd sg13_lv_pmos w=8u l=0.5u
xtailc2 tail pcas t2 vdd sg13_lv_pmos w=8u l=0.5u
xtailc3 tail pcas t3 vdd sg13_lv_pmos w=8u l=0.5u
xtailc4 tail pcas t4 vdd sg13_lv_pmos w=8u l=0.5u

* input pair, unity gain
xina mirror inp tail tail sg13_lv_pmos w=16u l=4u     ; 64 um2 each for low offset
xinb out inn tail tail sg13_lv_pmos w=16u l=4u

* load mirror
* xlb works at v_ds = lgate (0.12 V at slow), so the loads are wide enough for
* weak inversion, and long to hold the systematic offset to about 3 mV.
xla mirror mirror vss vss sg13_lv_nmos w=32u l=16u
xlb out mirror vss vss sg13_lv_nmos w=32u l=16u

* wire load estimates
cw_tail tail vss 3f
cw_mirror mirror vss 2f
.ends gate_buffer

.subckt feed_string vdd vss pgate pcas top tap vl

* ladder feed, 8 units for 4 i_m
xt1 t1 pgate vdd vdd sg13_lv_pmos w=4u l=2u       ; mirror unit, i_m/2 each
xt2 t2 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xt3 t3 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xt4 t4 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xt5 t5 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xt6 t6 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xt7 t7 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xt8 t8 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xtc1 top pcas t1 vdd sg13_lv_pmos w=8u l=0.5u     ; wide and short, top reaches 0.77 V when hot
xtc2 top pcas t2 vdd sg13_lv_pmos w=8u l=0.5u
xtc3 top pcas t3 vdd sg13_lv_pmos w=8u l=0.5u
xtc4 top pcas t4 vdd sg13_lv_pmos w=8u l=0.5u
xtc5 top pcas t5 vdd sg13_lv_pmos w=8u l=0.5u
xtc6 top pcas t6 vdd sg13_lv_pmos w=8u l=0.5u
xtc7 top pcas t7 vdd sg13_lv_pmos w=8u l=0.5u
xtc8 top pcas t8 vdd sg13_lv_pmos w=8u l=0.5u

* gate string, one unit
xg g1 pgate vdd vdd sg13_lv_pmos w=4u l=2u        ; i_m/2
xgc tap pcas g1 vdd sg13_lv_pmos w=8u l=0.5u

* Sixteen equal segments of 10k make 160k, so tap is 160k times i_m/2 (PTAT),
* and vl taps fifteen of them. The buffer alone drives the ladder gates, so
* the string sees no ladder capacitance.
xr1 tap vl vss rppd w=1u l=38.46u b=0             ; same width as r_s, to track it
xr2 vl s2 vss rppd w=1u l=38.46u b=0
xr3 s2 s3 vss rppd w=1u l=38.46u b=0
xr4 s3 s4 vss rppd w=1u l=38.46u b=0
xr5 s4 s5 vss rppd w=1u l=38.46u b=0
xr6 s5 s6 vss rppd w=1u l=38.46u b=0
xr7 s6 s7 vss rppd w=1u l=38.46u b=0
xr8 s7 s8 vss rppd w=1u l=38.46u b=0
xr9 s8 s9 vss rppd w=1u l=38.46u b=0
xr10 s9 s10 vss rppd w=1u l=38.46u b=0
xr11 s10 s11 vss rppd w=1u l=38.46u b=0
xr12 s11 s12 vss rppd w=1u l=38.46u b=0
xr13 s12 s13 vss rppd w=1u l=38.46u b=0
xr14 s13 s14 vss rppd w=1u l=38.46u b=0
xr15 s14 s15 vss rppd w=1u l=38.46u b=0
xr16 s15 vss vss rppd w=1u l=38.46u b=0

* wire load estimates
cw_tap tap vss 3f
.ends feed_string

* The buffer's inverting input is a port of its own so that the loop bench
* can break the loop at its output.
.subckt feed vdd vss pgate pcas top lgate vl
xstring vdd vss pgate pcas top tap vl feed_string
xbuffer vdd vss pgate pcas tap lgate lgate gate_buffer
.ends feed
