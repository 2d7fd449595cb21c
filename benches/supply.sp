moibias supply: master current at 1.08 and 1.32 V

vsup vdd 0 dc {vdd}
xref vdd 0 pgate pcas ngate ncas reference
xsu vdd 0 pgate ngate startup
xfeed vdd 0 pgate pcas top lgate vl feed

* one ladder unit loads the feed
xload 0 lgate top top sg13_lv_pmos w=40u l=8u ng=4

* wire load estimates, routes between blocks
cw_pgate pgate 0 20f
cw_pcas pcas 0 15f
cw_ngate ngate 0 10f
cw_top top 0 10f
cw_lgate lgate 0 30f
cw_vl vl 0 20f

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
