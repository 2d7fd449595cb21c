moibias saturation: saturation margins of the supply-rejecting devices at codes 1 and 255
.include spice/moibias.sp

* The margin of a device is V_DS - V_DSsat, from PSP's operating point (both
* in the device's own sense, so positive for NMOS and PMOS alike). The feed
* and the reference set I_L against the supply, and their mirror units and
* cascodes must stay in saturation for that; the holder amplifiers' output
* cascodes are read beside them, because their outputs swing low at low
* codes. Devices read, one of each set of equal units:
*   feed_unit            xfeed.xstring.xt1      mirror unit of I_L
*   feed_cascode         xfeed.xstring.xtc1     its cascode, below which top sits
*   tap_unit             xfeed.xstring.xg       mirror unit of the string's I_M/2
*   tap_cascode          xfeed.xstring.xgc      its cascode
*   buffer_tail          xfeed.xbuffer.xtail1   gate buffer tail unit
*   buffer_tail_cascode  xfeed.xbuffer.xtailc1  its cascode
*   reference_p1         xref.xp1a              reference mirror unit, diode side
*   reference_p2         xref.xp2a              reference mirror unit, resistor side
*   reference_pc1        xref.xpc1a             cascode over p1
*   reference_pc2        xref.xpc2a             cascode over p2
*   reference_m1         xref.xm1               M1
*   reference_nc1        xref.xnc1              cascode over M1
*   reference_m2         xref.xm2a              M2, one of eight
*   reference_nc2        xref.xnc2              cascode over M2
*   amp_out_cascode      xout.xamp_out.xca      out holder amplifier's output cascode
*   amp_dump_cascode     xout.xamp_dump.xca     dump holder amplifier's output cascode
*   amp_casc_cascode     xout.xamp_casc.xca     output cascode amplifier's output cascode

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
rcode0 d0 c0 1k
rcode1 d1 c1 1k
rcode2 d2 c2 1k
rcode3 d3 c3 1k
rcode4 d4 c4 1k
rcode5 d5 c5 1k
rcode6 d6 c6 1k
rcode7 d7 c7 1k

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
  let feed_unit_vds = @n.xdut.xfeed.xstring.xt1.nsg13_lv_pmos[vds]
  let feed_unit_vdss = @n.xdut.xfeed.xstring.xt1.nsg13_lv_pmos[vdss]
  let feed_cascode_vds = @n.xdut.xfeed.xstring.xtc1.nsg13_lv_pmos[vds]
  let feed_cascode_vdss = @n.xdut.xfeed.xstring.xtc1.nsg13_lv_pmos[vdss]
  let tap_unit_vds = @n.xdut.xfeed.xstring.xg.nsg13_lv_pmos[vds]
  let tap_unit_vdss = @n.xdut.xfeed.xstring.xg.nsg13_lv_pmos[vdss]
  let tap_cascode_vds = @n.xdut.xfeed.xstring.xgc.nsg13_lv_pmos[vds]
  let tap_cascode_vdss = @n.xdut.xfeed.xstring.xgc.nsg13_lv_pmos[vdss]
  let buffer_tail_vds = @n.xdut.xfeed.xbuffer.xtail1.nsg13_lv_pmos[vds]
  let buffer_tail_vdss = @n.xdut.xfeed.xbuffer.xtail1.nsg13_lv_pmos[vdss]
  let buffer_tail_cascode_vds = @n.xdut.xfeed.xbuffer.xtailc1.nsg13_lv_pmos[vds]
  let buffer_tail_cascode_vdss = @n.xdut.xfeed.xbuffer.xtailc1.nsg13_lv_pmos[vdss]
  let reference_p1_vds = @n.xdut.xref.xp1a.nsg13_lv_pmos[vds]
  let reference_p1_vdss = @n.xdut.xref.xp1a.nsg13_lv_pmos[vdss]
  let reference_p2_vds = @n.xdut.xref.xp2a.nsg13_lv_pmos[vds]
  let reference_p2_vdss = @n.xdut.xref.xp2a.nsg13_lv_pmos[vdss]
  let reference_pc1_vds = @n.xdut.xref.xpc1a.nsg13_lv_pmos[vds]
  let reference_pc1_vdss = @n.xdut.xref.xpc1a.nsg13_lv_pmos[vdss]
  let reference_pc2_vds = @n.xdut.xref.xpc2a.nsg13_lv_pmos[vds]
  let reference_pc2_vdss = @n.xdut.xref.xpc2a.nsg13_lv_pmos[vdss]
  let reference_m1_vds = @n.xdut.xref.xm1.nsg13_lv_nmos[vds]
  let reference_m1_vdss = @n.xdut.xref.xm1.nsg13_lv_nmos[vdss]
  let reference_nc1_vds = @n.xdut.xref.xnc1.nsg13_lv_nmos[vds]
  let reference_nc1_vdss = @n.xdut.xref.xnc1.nsg13_lv_nmos[vdss]
  let reference_m2_vds = @n.xdut.xref.xm2a.nsg13_lv_nmos[vds]
  let reference_m2_vdss = @n.xdut.xref.xm2a.nsg13_lv_nmos[vdss]
  let reference_nc2_vds = @n.xdut.xref.xnc2.nsg13_lv_nmos[vds]
  let reference_nc2_vdss = @n.xdut.xref.xnc2.nsg13_lv_nmos[vdss]
  let amp_out_cascode_vds = @n.xdut.xout.xamp_out.xca.nsg13_lv_nmos[vds]
  let amp_out_cascode_vdss = @n.xdut.xout.xamp_out.xca.nsg13_lv_nmos[vdss]
  let amp_dump_cascode_vds = @n.xdut.xout.xamp_dump.xca.nsg13_lv_nmos[vds]
  let amp_dump_cascode_vdss = @n.xdut.xout.xamp_dump.xca.nsg13_lv_nmos[vdss]
  let amp_casc_cascode_vds = @n.xdut.xout.xamp_casc.xca.nsg13_lv_nmos[vds]
  let amp_casc_cascode_vdss = @n.xdut.xout.xamp_casc.xca.nsg13_lv_nmos[vdss]
  echo "$code $&feed_unit_vds $&feed_unit_vdss $&feed_cascode_vds $&feed_cascode_vdss $&tap_unit_vds $&tap_unit_vdss $&tap_cascode_vds $&tap_cascode_vdss $&buffer_tail_vds $&buffer_tail_vdss $&buffer_tail_cascode_vds $&buffer_tail_cascode_vdss $&reference_p1_vds $&reference_p1_vdss $&reference_p2_vds $&reference_p2_vdss $&reference_pc1_vds $&reference_pc1_vdss $&reference_pc2_vds $&reference_pc2_vdss $&reference_m1_vds $&reference_m1_vdss $&reference_nc1_vds $&reference_nc1_vdss $&reference_m2_vds $&reference_m2_vdss $&reference_nc2_vds $&reference_nc2_vdss $&amp_out_cascode_vds $&amp_out_cascode_vdss $&amp_dump_cascode_vds $&amp_dump_cascode_vdss $&amp_casc_cascode_vds $&amp_casc_cascode_vdss" >> saturation.dat
end
.endc
.end
