moibias supply: master current at 1.08 and 1.32 V
.include benches/pins.sp

vsup vdd 0 dc {vdd}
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

.control
set num_threads=1
echo "supply master_current kick_drive" > supply.dat

* the running state at the corner's supply and at both ends of the range,
* with the start-up's gate drive on its injector beside it
op
let corner = v(vdd)
set corner = $&corner
foreach supply $corner 1.08 1.32
  alter vsup dc=$supply
  op
  let master = v(xref.s2) / (v(replica) / 1e-6)
  let drive = v(xsu.kick) - v(ngate)
  echo "$supply $&master $&drive" >> supply.dat
end
.endc
.end
