moibias ladder: branch ratios at the output, one-hot codes as operating points
.include spice/moibias.sp

vdd vdd 0 {vdd}
xdut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias

* one-hot codes 1, 2, 4, ..., 128 as steps 0 to 7
vstep step 0 0
bcode0 d0 0 v = {vdd} * u(0.5 - abs(v(step)))
bcode1 d1 0 v = {vdd} * u(0.5 - abs(v(step) - 1))
bcode2 d2 0 v = {vdd} * u(0.5 - abs(v(step) - 2))
bcode3 d3 0 v = {vdd} * u(0.5 - abs(v(step) - 3))
bcode4 d4 0 v = {vdd} * u(0.5 - abs(v(step) - 4))
bcode5 d5 0 v = {vdd} * u(0.5 - abs(v(step) - 5))
bcode6 d6 0 v = {vdd} * u(0.5 - abs(v(step) - 6))
bcode7 d7 0 v = {vdd} * u(0.5 - abs(v(step) - 7))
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

* Guesses for the running state of the reference and the lines. Without the
* lines', gmin stepping failed on some seeds at slow, -40 C, and the transient
* operating point that followed found the holders dead with both lines near
* 0.64 V.
.nodeset v(xdut.ngate)=0.3 v(xdut.ncas)=0.48 v(xdut.pgate)={vdd-0.45} v(xdut.pcas)={vdd-0.55}
.nodeset v(xdut.out_line)={0.11*vdd} v(xdut.dump_line)={0.11*vdd}

.control
set num_threads=1
save vload#branch xdut.xref.s2 xdut.out_line xdut.dump_line
echo "step injector output_current master_current out_line dump_line" > ladder.dat

* Newton fails from the previous code's solution in every step, so every
* code starts afresh from the node sets above. Direct Newton never converged
* there either, so gmin stepping starts at once, with 400 iterations a step
* and gmin cut by 3 a step.
option noopiter itl1=400 gminfactor=3

* Code 1 first with the start-up's injector cut to a millionth, which holds
* the reference in its running state. Its lines are the yardstick below, and
* its row is written beside step 0, after the check there.
set discarded = 0
alter @n.xdut.xsu.xinj.nsg13_lv_nmos[mult] = 1e-6
alter vstep dc = 0
op
let master = v(xdut.xref.s2) / @n.xdut.xref.xrs.nr1[r_dc]

* With the injector cut the dead state is a solution too, and gmin stepping
* found it in one seed of 300 at slow, -40 C; gmin cut by 2 a step found the
* running state there.
if master < 0.3e-6
  let count = $discarded + 1
  set discarded = $&count
  option gminfactor=2
  op
  option gminfactor=3
end
let output = -vload#branch
let master = v(xdut.xref.s2) / @n.xdut.xref.xrs.nr1[r_dc]
let out_line = v(xdut.out_line)
let dump_line = v(xdut.dump_line)
set cut_output = $&output
set cut_master = $&master
set reference_out = $&out_line
set reference_dump = $&dump_line
alter @n.xdut.xsu.xinj.nsg13_lv_nmos[mult] = 1

* The lines move with the output current, by up to about 2.5 mV at 6 uA when
* hot. In a few seeds gmin and source stepping failed and ngspice fell back to
* a transient operating point, which stopped with a line 5 to 35 mV off or
* found both holders dead near 0.65 V. A step whose lines are further off
* than 3 mV plus 1.5 mV per uA is discarded and taken again with gmin cut
* by 2 a step, and post.tcl allows no more fallbacks than discarded steps.
foreach step 0 1 2 3 4 5 6 7
  alter vstep dc = $step
  op
  let deviation = abs(v(xdut.out_line) - $reference_out) + abs(v(xdut.dump_line) - $reference_dump)
  let allowed = 3e-3 - 1.5e3 * vload#branch
  if deviation > allowed
    let count = $discarded + 1
    set discarded = $&count
    option gminfactor=2
    op
    option gminfactor=3
  end
  let output = -vload#branch
  let master = v(xdut.xref.s2) / @n.xdut.xref.xrs.nr1[r_dc]
  let out_line = v(xdut.out_line)
  let dump_line = v(xdut.dump_line)

  * Step 0 repeats the cut code with the injector in place, and post.tcl
  * wants the two within 0.1 %. In one seed of 300 at slow, -40 C the cut
  * point stopped 0.6 mV high on the out line, and gmin cut by 2 a step gave
  * the running point's lines, so the cut point is taken again where they
  * part.
  if $step = 0
    let apart = abs(out_line / $reference_out - 1) + abs(dump_line / $reference_dump - 1)
    if apart > 1e-3
      set step_output = $&output
      set step_master = $&master
      set step_out = $&out_line
      set step_dump = $&dump_line
      let count = $discarded + 1
      set discarded = $&count
      alter @n.xdut.xsu.xinj.nsg13_lv_nmos[mult] = 1e-6
      option gminfactor=2
      op
      option gminfactor=3
      alter @n.xdut.xsu.xinj.nsg13_lv_nmos[mult] = 1
      let cut = -vload#branch
      set cut_output = $&cut
      let cut = v(xdut.xref.s2) / @n.xdut.xref.xrs.nr1[r_dc]
      set cut_master = $&cut
      let cut = v(xdut.out_line)
      set reference_out = $&cut
      let cut = v(xdut.dump_line)
      set reference_dump = $&cut
      let output = $step_output
      let master = $step_master
      let out_line = $step_out
      let dump_line = $step_dump
    end
    echo "0 0 $cut_output $cut_master $reference_out $reference_dump" >> ladder.dat
  end
  echo "$step 1 $&output $&master $&out_line $&dump_line" >> ladder.dat
end
echo "discarded" > ladder_discarded.dat
echo "$discarded" >> ladder_discarded.dat
.endc
.end
