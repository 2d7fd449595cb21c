moibias saturation: saturation margins of the supply-rejecting devices at codes 1 and 255
.include spice/moibias.sp
.include benches/pins.sp

* The margin of a device is V_DS - V_DSsat, from PSP's operating point (both
* in the device's own sense, so positive for NMOS and PMOS alike). The feed
* and the reference set I_L against the supply, and their mirror units and
* cascodes must stay in saturation for that; the holder amplifiers' output
* cascodes are read beside them, because their outputs swing low at low
* codes.
*
* Extraction merges and renumbers the devices, so each device read is a
* replica of the bench's own: one unit of the set, sized as in its block's
* schematic, with its four terminals driven by ideal copies of the nets that
* the block's device sits on. It draws no current from the circuit and has
* the same operating point as the unit, without mismatch. The sizes must
* follow the blocks.
.subckt sat_pmos d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_pmos w={w} l={l} ng={ng}
.ends
.subckt sat_nmos d g s b w=1u l=1u ng=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sg13_lv_nmos w={w} l={l} ng={ng}
.ends

* feed string and gate buffer
xfeed_unit xdut.xfeed.xstring.t1 xdut.pgate vdd vdd sat_pmos w=4u l=2u
xfeed_cascode xdut.top xdut.pcas xdut.xfeed.xstring.t1 vdd sat_pmos w=8u l=0.5u
xtap_unit xdut.xfeed.xstring.g1 xdut.pgate vdd vdd sat_pmos w=4u l=2u
xtap_cascode xdut.xfeed.tap xdut.pcas xdut.xfeed.xstring.g1 vdd sat_pmos w=8u l=0.5u
xbuffer_tail xdut.xfeed.xbuffer.t1 xdut.pgate vdd vdd sat_pmos w=4u l=2u
xbuffer_tail_cascode xdut.xfeed.xbuffer.tail xdut.pcas xdut.xfeed.xbuffer.t1 vdd sat_pmos w=8u l=0.5u

* reference
xreference_p1 xdut.xref.p1 xdut.pgate vdd vdd sat_pmos w=4u l=2u
xreference_p2 xdut.xref.p2 xdut.pgate vdd vdd sat_pmos w=4u l=2u
xreference_pc1 xdut.ncas xdut.pcas xdut.xref.p1 vdd sat_pmos w=8u l=0.5u
xreference_pc2 xdut.pgate xdut.pcas xdut.xref.p2 vdd sat_pmos w=8u l=0.5u
xreference_m1 xdut.xref.n1 xdut.ngate 0 0 sat_nmos w=3u l=3u
xreference_nc1 xdut.ngate xdut.ncas xdut.xref.n1 0 sat_nmos w=16u l=1u
xreference_m2 xdut.xref.n2 xdut.ngate xdut.xref.s2 0 sat_nmos w=3u l=3u
xreference_nc2 xdut.xref.nd xdut.ncas xdut.xref.n2 0 sat_nmos w=128u l=1u ng=8

* holder amplifiers' output cascodes
xamp_out_cascode xdut.xout.gate_out xdut.xout.xamp_out.cas xdut.xout.xamp_out.sa 0 sat_nmos w=2u l=1u
xamp_dump_cascode xdut.xout.gate_dump xdut.xout.xamp_dump.cas xdut.xout.xamp_dump.sa 0 sat_nmos w=2u l=1u
xamp_casc_cascode xdut.xout.gate_casc xdut.xout.xamp_casc.cas xdut.xout.xamp_casc.sa 0 sat_nmos w=2u l=1u

vdd vdd 0 {vdd}
xdut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias

* code pins through 1 kOhm; code 1 first, then 255
vcode0 d0 0 {vdd}
vcode1 d1 0 0
vcode2 d2 0 0
vcode3 d3 0 0
vcode4 d4 0 0
vcode5 d5 0 0
vcode6 d6 0 0
vcode7 d7 0 0
xcode d0 d1 d2 d3 d4 d5 d6 d7 c0 c1 c2 c3 c4 c5 c6 c7 code_resistors

* enable tied high through its driver's resistance
renable vdd enable 1k

* trim word, untrimmed at 28 (011100), each pin through its driver's resistance
.param trim=28
xtrim vdd trim0 trim1 trim2 trim3 trim4 trim5 trim_word word={trim}

* output into a pmos diode on its own supply
vload load 0 {vdd}
xload iout iout load load sg13_lv_pmos w=10u l=1u ng=2

* guesses for the running state, as in the ladder bench
.nodeset v(xdut.ngate)=0.3 v(xdut.ncas)=0.48 v(xdut.pgate)={vdd-0.45} v(xdut.pcas)={vdd-0.55}
.nodeset v(xdut.out_line)={0.11*vdd} v(xdut.dump_line)={0.11*vdd}

.control
set num_threads=1
option noopiter itl1=400 gminfactor=3
echo "code feed_unit_vds feed_unit_vdss feed_cascode_vds feed_cascode_vdss tap_unit_vds tap_unit_vdss tap_cascode_vds tap_cascode_vdss buffer_tail_vds buffer_tail_vdss buffer_tail_cascode_vds buffer_tail_cascode_vdss reference_p1_vds reference_p1_vdss reference_p2_vds reference_p2_vdss reference_pc1_vds reference_pc1_vdss reference_pc2_vds reference_pc2_vdss reference_m1_vds reference_m1_vdss reference_nc1_vds reference_nc1_vdss reference_m2_vds reference_m2_vdss reference_nc2_vds reference_nc2_vdss amp_out_cascode_vds amp_out_cascode_vdss amp_dump_cascode_vds amp_dump_cascode_vdss amp_casc_cascode_vds amp_casc_cascode_vdss" > saturation.dat
foreach code 1 255
  if $code = 255
    let high = v(vdd)
    alter vcode1 dc = $&high
    alter vcode2 dc = $&high
    alter vcode3 dc = $&high
    alter vcode4 dc = $&high
    alter vcode5 dc = $&high
    alter vcode6 dc = $&high
    alter vcode7 dc = $&high
  end
  op
  let feed_unit_vds = @n.xfeed_unit.xm.nsg13_lv_pmos[vds]
  let feed_unit_vdss = @n.xfeed_unit.xm.nsg13_lv_pmos[vdss]
  let feed_cascode_vds = @n.xfeed_cascode.xm.nsg13_lv_pmos[vds]
  let feed_cascode_vdss = @n.xfeed_cascode.xm.nsg13_lv_pmos[vdss]
  let tap_unit_vds = @n.xtap_unit.xm.nsg13_lv_pmos[vds]
  let tap_unit_vdss = @n.xtap_unit.xm.nsg13_lv_pmos[vdss]
  let tap_cascode_vds = @n.xtap_cascode.xm.nsg13_lv_pmos[vds]
  let tap_cascode_vdss = @n.xtap_cascode.xm.nsg13_lv_pmos[vdss]
  let buffer_tail_vds = @n.xbuffer_tail.xm.nsg13_lv_pmos[vds]
  let buffer_tail_vdss = @n.xbuffer_tail.xm.nsg13_lv_pmos[vdss]
  let buffer_tail_cascode_vds = @n.xbuffer_tail_cascode.xm.nsg13_lv_pmos[vds]
  let buffer_tail_cascode_vdss = @n.xbuffer_tail_cascode.xm.nsg13_lv_pmos[vdss]
  let reference_p1_vds = @n.xreference_p1.xm.nsg13_lv_pmos[vds]
  let reference_p1_vdss = @n.xreference_p1.xm.nsg13_lv_pmos[vdss]
  let reference_p2_vds = @n.xreference_p2.xm.nsg13_lv_pmos[vds]
  let reference_p2_vdss = @n.xreference_p2.xm.nsg13_lv_pmos[vdss]
  let reference_pc1_vds = @n.xreference_pc1.xm.nsg13_lv_pmos[vds]
  let reference_pc1_vdss = @n.xreference_pc1.xm.nsg13_lv_pmos[vdss]
  let reference_pc2_vds = @n.xreference_pc2.xm.nsg13_lv_pmos[vds]
  let reference_pc2_vdss = @n.xreference_pc2.xm.nsg13_lv_pmos[vdss]
  let reference_m1_vds = @n.xreference_m1.xm.nsg13_lv_nmos[vds]
  let reference_m1_vdss = @n.xreference_m1.xm.nsg13_lv_nmos[vdss]
  let reference_nc1_vds = @n.xreference_nc1.xm.nsg13_lv_nmos[vds]
  let reference_nc1_vdss = @n.xreference_nc1.xm.nsg13_lv_nmos[vdss]
  let reference_m2_vds = @n.xreference_m2.xm.nsg13_lv_nmos[vds]
  let reference_m2_vdss = @n.xreference_m2.xm.nsg13_lv_nmos[vdss]
  let reference_nc2_vds = @n.xreference_nc2.xm.nsg13_lv_nmos[vds]
  let reference_nc2_vdss = @n.xreference_nc2.xm.nsg13_lv_nmos[vdss]
  let amp_out_cascode_vds = @n.xamp_out_cascode.xm.nsg13_lv_nmos[vds]
  let amp_out_cascode_vdss = @n.xamp_out_cascode.xm.nsg13_lv_nmos[vdss]
  let amp_dump_cascode_vds = @n.xamp_dump_cascode.xm.nsg13_lv_nmos[vds]
  let amp_dump_cascode_vdss = @n.xamp_dump_cascode.xm.nsg13_lv_nmos[vdss]
  let amp_casc_cascode_vds = @n.xamp_casc_cascode.xm.nsg13_lv_nmos[vds]
  let amp_casc_cascode_vdss = @n.xamp_casc_cascode.xm.nsg13_lv_nmos[vdss]
  echo "$code $&feed_unit_vds $&feed_unit_vdss $&feed_cascode_vds $&feed_cascode_vdss $&tap_unit_vds $&tap_unit_vdss $&tap_cascode_vds $&tap_cascode_vdss $&buffer_tail_vds $&buffer_tail_vdss $&buffer_tail_cascode_vds $&buffer_tail_cascode_vdss $&reference_p1_vds $&reference_p1_vdss $&reference_p2_vds $&reference_p2_vdss $&reference_pc1_vds $&reference_pc1_vdss $&reference_pc2_vds $&reference_pc2_vdss $&reference_m1_vds $&reference_m1_vdss $&reference_nc1_vds $&reference_nc1_vdss $&reference_m2_vds $&reference_m2_vdss $&reference_nc2_vds $&reference_nc2_vdss $&amp_out_cascode_vds $&amp_out_cascode_vdss $&amp_dump_cascode_vds $&amp_dump_cascode_vdss $&amp_casc_cascode_vds $&amp_casc_cascode_vdss" >> saturation.dat
end
.endc
.end
