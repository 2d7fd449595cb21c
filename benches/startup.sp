moibias startup: master current after a 10 us supply ramp
.include benches/pins.sp

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xref vdd 0 enable pgate pcas ngate ncas reference
xsu vdd 0 enable pgate ngate sleep wake_b hold_b cascode_wake_b startup
xfeed vdd 0 sleep wake_b pgate pcas trim0 trim1 trim2 trim3 trim4 trim5 top lgate vl feed

* one ladder unit loads the feed
xload 0 lgate top top sg13_lv_pmos w=40u l=8u ng=4

* wire load estimates, routes between blocks
cw_pgate pgate 0 20f
cw_pcas pcas 0 15f
cw_ngate ngate 0 10f
cw_top top 0 10f
cw_lgate lgate 0 30f
cw_vl vl 0 20f

* enable tied high through its driver's resistance
renable vdd enable 1k

.param trim=28
xtrim vdd trim0 trim1 trim2 trim3 trim4 trim5 trim_word word={trim}

* replica of r_s on 1 uA, so that v(xref.s2) reads as a current; it must
* follow the reference's r_s
irs 0 replica 1u
xrs replica 0 0 rppd w=1u l=181u b=0

* guesses for the running state
.nodeset v(ngate)=0.3 v(ncas)=0.48 v(pgate)={vdd-0.45} v(pcas)={vdd-0.55}

* No code edge in this record, so second-order gear holds the step where
* backward euler took four times the points for the same start-up time.
.options maxord=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The final value comes from an operating point of this same sample from
* node sets at the running state. A transient alone would settle just as
* well to a dead or a stuck reference.
op
let resistance = v(replica) / 1e-6
set resistance = $&resistance
let running_current = v(xref.s2) / $resistance
wrdata startup_final.dat running_current

save v(xref.s2) v(xsu.kick) v(ngate)
tran 0.1u 60u 0 0.2u
let master_current = v(xref.s2) / $resistance
let kick_drive = v(xsu.kick) - v(ngate)
wrdata startup.dat master_current kick_drive
.endc
.end
