moibias startup: master current after a 10 us supply ramp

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

* trim word, untrimmed at 28 (011100), each pin through its driver's resistance
.param trim=28
.param trim_bit0={trim - 2*floor(trim/2)}
.param trim_bit1={floor(trim/2) - 2*floor(trim/4)}
.param trim_bit2={floor(trim/4) - 2*floor(trim/8)}
.param trim_bit3={floor(trim/8) - 2*floor(trim/16)}
.param trim_bit4={floor(trim/16) - 2*floor(trim/32)}
.param trim_bit5={floor(trim/32) - 2*floor(trim/64)}
btrim0 dt0 0 v = v(vdd) * {trim_bit0}
btrim1 dt1 0 v = v(vdd) * {trim_bit1}
btrim2 dt2 0 v = v(vdd) * {trim_bit2}
btrim3 dt3 0 v = v(vdd) * {trim_bit3}
btrim4 dt4 0 v = v(vdd) * {trim_bit4}
btrim5 dt5 0 v = v(vdd) * {trim_bit5}
rtrim0 dt0 trim0 1k
rtrim1 dt1 trim1 1k
rtrim2 dt2 trim2 1k
rtrim3 dt3 trim3 1k
rtrim4 dt4 trim4 1k
rtrim5 dt5 trim5 1k

* guesses for the running state
.nodeset v(ngate)=0.3 v(ncas)=0.48 v(pgate)={vdd-0.45} v(pcas)={vdd-0.55}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The final value comes from an operating point of this same sample, held in
* the running state with the injector cut to a millionth. A transient alone
* would settle just as well to a dead or a stuck reference.
alter @n.xsu.xinj.nsg13_lv_nmos[mult]=1e-6
op
let running_current = v(xref.s2) / @n.xref.xrs.nr1[r_dc]
let resistance = @n.xref.xrs.nr1[r_dc]
set resistance = $&resistance
wrdata startup_final.dat running_current
alter @n.xsu.xinj.nsg13_lv_nmos[mult]=1

save v(xref.s2) @n.xsu.xinj.nsg13_lv_nmos[ids]
tran 0.1u 60u 0 0.2u
let master_current = v(xref.s2) / $resistance
let injector_current = abs(@n.xsu.xinj.nsg13_lv_nmos[ids])
wrdata startup.dat master_current injector_current
.endc
.end
