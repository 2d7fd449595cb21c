.subckt gate_buffer vdd vss sleep wake_b pgate pcas inp inn out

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

* wake-up boost, about 2 i_m more while wake_b is low
xboost boost pgate vdd vdd sg13_lv_pmos w=4u l=0.5u      ; short, little gate on pgate
xboost_switch tail wake_b boost vdd sg13_lv_pmos w=1u l=0.13u

* input pair, unity gain
xina mirror inp tail tail sg13_lv_pmos w=16u l=4u     ; 64 um2 each for low offset
xinb out inn tail tail sg13_lv_pmos w=16u l=4u

* load mirror
* xlb works at v_ds = lgate (0.12 V at slow), so the loads are wide enough for
* weak inversion, and long to hold the systematic offset to about 3 mV.
xla mirror mirror vss vss sg13_lv_nmos w=32u l=16u
xlb out mirror vss vss sg13_lv_nmos w=32u l=16u

* asleep, the ladder gates go to vss with top and the lines
xoff_out out sleep vss vss sg13_lv_nmos w=0.15u l=0.13u

* wire load estimates
cw_tail tail vss 3f
cw_mirror mirror vss 2f
.ends gate_buffer

* A trim leg is on while its cascode gate sits on pcas and off while it sits
* on vdd, so no switch stands in the path of i_l. The pass and lift devices
* are long: an off one at v_gs = 0 leaks from vdd into pcas, and exactly one
* of the two is off in either state, so the leak is small and the same at
* every code.
.subckt trim_switch vdd vss pcas bit gate
xinverter_p inverse bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ small, load is one gate
xinverter_n inverse bit vss vss sg13_lv_nmos w=0.3u l=0.13u
xpass gate inverse pcas vdd sg13_lv_pmos w=0.3u l=4u
xlift gate bit vdd vdd sg13_lv_pmos w=0.3u l=4u
.ends trim_switch

.subckt feed_string vdd vss sleep pgate pcas trim0 trim1 trim2 trim3 trim4 trim5 top tap vl

* ladder feed: i_l = (6.25 + t/16) i_m/2, 4 i_m at the untrimmed t = 28
* base, six units and a quarter
xt1 t1 pgate vdd vdd sg13_lv_pmos w=4u l=2u       ; mirror unit, i_m/2 each
xt2 t2 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xt3 t3 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xt4 t4 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xt5 t5 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xt6 t6 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xtc1 top pcas t1 vdd sg13_lv_pmos w=8u l=0.5u     ; wide and short, top reaches 0.77 V when hot
xtc2 top pcas t2 vdd sg13_lv_pmos w=8u l=0.5u
xtc3 top pcas t3 vdd sg13_lv_pmos w=8u l=0.5u
xtc4 top pcas t4 vdd sg13_lv_pmos w=8u l=0.5u
xtc5 top pcas t5 vdd sg13_lv_pmos w=8u l=0.5u
xtc6 top pcas t6 vdd sg13_lv_pmos w=8u l=0.5u

* Fractions of a unit are series stacks of the unit, which follow it in every
* inversion region. At the base cascodes' current density a stack carried
* 0.5 to 1 % more than its share, so the stacks' cascodes run at about twice
* that density, which lowers the stacks' drain voltage.
xq1 q1 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xq2 q2 pgate q1 vdd sg13_lv_pmos w=4u l=2u
xq3 q3 pgate q2 vdd sg13_lv_pmos w=4u l=2u
xq4 q4 pgate q3 vdd sg13_lv_pmos w=4u l=2u
xqc top pcas q4 vdd sg13_lv_pmos w=1u l=0.5u

* trim5, two units
xs5 vdd vss pcas trim5 gate5 trim_switch
xl5a l5a pgate vdd vdd sg13_lv_pmos w=4u l=2u
xl5b l5b pgate vdd vdd sg13_lv_pmos w=4u l=2u
xl5ac top gate5 l5a vdd sg13_lv_pmos w=8u l=0.5u
xl5bc top gate5 l5b vdd sg13_lv_pmos w=8u l=0.5u

* trim4, one unit
xs4 vdd vss pcas trim4 gate4 trim_switch
xl4 l4 pgate vdd vdd sg13_lv_pmos w=4u l=2u
xl4c top gate4 l4 vdd sg13_lv_pmos w=8u l=0.5u

* trim3, half a unit
xs3 vdd vss pcas trim3 gate3 trim_switch
xl3a l3a pgate vdd vdd sg13_lv_pmos w=4u l=2u
xl3b l3 pgate l3a vdd sg13_lv_pmos w=4u l=2u
xl3c top gate3 l3 vdd sg13_lv_pmos w=2u l=0.5u

* trim2, a quarter
xs2 vdd vss pcas trim2 gate2 trim_switch
xl2a l2a pgate vdd vdd sg13_lv_pmos w=4u l=2u
xl2b l2b pgate l2a vdd sg13_lv_pmos w=4u l=2u
xl2c l2c pgate l2b vdd sg13_lv_pmos w=4u l=2u
xl2d l2 pgate l2c vdd sg13_lv_pmos w=4u l=2u
xl2cas top gate2 l2 vdd sg13_lv_pmos w=1u l=0.5u

* trim1, an eighth
xs1 vdd vss pcas trim1 gate1 trim_switch
xl1a l1a pgate vdd vdd sg13_lv_pmos w=4u l=2u
xl1b l1b pgate l1a vdd sg13_lv_pmos w=4u l=2u
xl1c l1c pgate l1b vdd sg13_lv_pmos w=4u l=2u
xl1d l1d pgate l1c vdd sg13_lv_pmos w=4u l=2u
xl1e l1e pgate l1d vdd sg13_lv_pmos w=4u l=2u
xl1f l1f pgate l1e vdd sg13_lv_pmos w=4u l=2u
xl1g l1g pgate l1f vdd sg13_lv_pmos w=4u l=2u
xl1h l1 pgate l1g vdd sg13_lv_pmos w=4u l=2u
xl1cas top gate1 l1 vdd sg13_lv_pmos w=0.5u l=0.5u

* trim0, a sixteenth: eight units of half width
xs0 vdd vss pcas trim0 gate0 trim_switch
xl0a l0a pgate vdd vdd sg13_lv_pmos w=2u l=2u
xl0b l0b pgate l0a vdd sg13_lv_pmos w=2u l=2u
xl0c l0c pgate l0b vdd sg13_lv_pmos w=2u l=2u
xl0d l0d pgate l0c vdd sg13_lv_pmos w=2u l=2u
xl0e l0e pgate l0d vdd sg13_lv_pmos w=2u l=2u
xl0f l0f pgate l0e vdd sg13_lv_pmos w=2u l=2u
xl0g l0g pgate l0f vdd sg13_lv_pmos w=2u l=2u
xl0h l0 pgate l0g vdd sg13_lv_pmos w=2u l=2u
xl0cas top gate0 l0 vdd sg13_lv_pmos w=0.3u l=0.5u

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

* Asleep, nothing feeds top, and the ladder would leave it near a threshold
* above the lines.
xoff_top top sleep vss vss sg13_lv_nmos w=0.15u l=0.13u

* wire load estimates
cw_tap tap vss 3f
cw_pcas pcas vss 5f
cw_gate5 gate5 vss 2f
cw_gate4 gate4 vss 2f
cw_gate3 gate3 vss 2f
cw_gate2 gate2 vss 2f
cw_gate1 gate1 vss 2f
cw_gate0 gate0 vss 2f
.ends feed_string

* The buffer's inverting input is a port of its own so that the loop bench
* can break the loop at its output.
.subckt feed vdd vss sleep wake_b pgate pcas trim0 trim1 trim2 trim3 trim4 trim5 top lgate vl
xstring vdd vss sleep pgate pcas trim0 trim1 trim2 trim3 trim4 trim5 top tap vl feed_string
xbuffer vdd vss sleep wake_b pgate pcas tap lgate lgate gate_buffer
.ends feed
