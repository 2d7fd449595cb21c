moibias wake: master current after enable rises with the supply up
.include benches/pins.sp
* The reference, start-up and feed from their power-down operating point, as
* the start-up bench holds them, with one ladder unit as the feed's load.

vsup vdd 0 dc {vdd}
xref vdd 0 enable pgate pcas ngate ncas reference
xsu vdd 0 enable pgate ngate sleep wake_b hold_b cascode_wake_b startup
xfeed vdd 0 sleep wake_b pgate pcas trim0 trim1 trim2 trim3 trim4 trim5 top lgate vl feed

* one ladder unit loads the feed; vil reads I_L
xload sink lgate top top sg13_lv_pmos w=40u l=8u ng=4
vil sink 0 0

* wire load estimates, routes between blocks
cw_pgate pgate 0 20f
cw_pcas pcas 0 15f
cw_ngate ngate 0 10f
cw_sleep sleep 0 20f
cw_wake_b wake_b 0 20f
cw_top top 0 10f
cw_lgate lgate 0 30f
cw_vl vl 0 20f

* enable through its driver's resistance; high from the start for the first
* operating point, then rising at enable_edge
.param edge=100n enable_edge=-1u
benable den 0 v = v(vdd) * min(max((time - {enable_edge}) / {edge}, 0), 1)
renable den enable 1k

* trim word, untrimmed at 28 (011100), each pin through its driver's resistance
.param trim=28
xtrim vdd trim0 trim1 trim2 trim3 trim4 trim5 trim_word word={trim}

* guesses for the running state
.nodeset v(ngate)=0.3 v(ncas)=0.48 v(pgate)={vdd-0.45} v(pcas)={vdd-0.55}

* No code edge in this record, so second-order gear holds the step. It gave
* the same settling within 0.03 us in every seed, in a third of the time.
.options maxord=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1. the running state of this sample, with enable high: the final values
op
let master_voltage = v(xref.s2)
let feed_current = i(vil)
echo "master_voltage feed_current" > wake_final.dat
echo "$&master_voltage $&feed_current" >> wake_final.dat

* 2. from the power-down operating point, enable rises at 1 us
alterparam enable_edge=1u
reset
echo "edge stop" > wake_edge.dat
echo "1e-6 56e-6" >> wake_edge.dat
save v(xref.s2) vil#branch
tran 0.1u 56u 0 50n
let master_voltage = v(xref.s2)
let feed_current = i(vil)
wrdata wake.dat master_voltage feed_current
.endc
.end
