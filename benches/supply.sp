moibias supply: master current at 1.08 and 1.32 V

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
echo "supply master_current running_current injector_current" > supply.dat

* i_m with the start-up in place, then held in the running state with the
* injector cut, at the corner's supply and at both ends of the range
op
let corner = v(vdd)
set corner = $&corner
foreach supply $corner 1.08 1.32
  alter vsup dc=$supply
  op
  let master = v(xref.s2) / @n.xref.xrs.nr1[r_dc]
  let injector = abs(@n.xsu.xinj.nsg13_lv_nmos[ids])
  set master = $&master
  set injector = $&injector
  alter @n.xsu.xinj.nsg13_lv_nmos[mult]=1e-6
  op
  let running = v(xref.s2) / @n.xref.xrs.nr1[r_dc]
  echo "$supply $master $&running $injector" >> supply.dat
  alter @n.xsu.xinj.nsg13_lv_nmos[mult]=1
end
.endc
.end
