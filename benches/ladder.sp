moibias ladder: branch ratios at the output, one-hot codes as operating points
.include spice/moibias.sp
.include benches/pins.sp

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
xcode d0 d1 d2 d3 d4 d5 d6 d7 c0 c1 c2 c3 c4 c5 c6 c7 code_resistors

* enable tied high through its driver's resistance
renable vdd enable 1k

.param trim=28
xtrim vdd trim0 trim1 trim2 trim3 trim4 trim5 trim_word word={trim}

* replica of r_s on 1 uA, so that v(xdut.xref.s2) reads as a current; it
* must follow the reference's r_s
irs 0 replica 1u
xrs replica 0 0 rppd w=1u l=181u b=0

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
save vload#branch xdut.xref.s2 xdut.out_line xdut.dump_line replica
echo "step output_current master_current out_line dump_line" > ladder.dat

* Newton fails from the previous code's solution in every step, so every
* code starts afresh from the node sets above. Direct Newton never converged
* there either, so gmin stepping starts at once, with 400 iterations a step
* and gmin cut by 3 a step.
option noopiter itl1=400 gminfactor=3
set discarded = 0

* Where gmin and source stepping both fail, ngspice takes the end of a
* transient as the operating point, 10 us of it by default, which left a line
* 1.1 to 1.5 mV off, inside the allowance below. Cut to 20 ns, it stops far
* from the running state, so the step is discarded and taken again.
optran 0 1 1 0.4n 20n 0

* Code 1 first. A dead reference is not a solution with the start-up in
* place, but a point that stopped short of the running state is taken again
* with gmin cut by 2, then 1.5, then 1.25 a step. Its lines are the
* yardstick of the codes after it.
alter vstep dc = 0
let master = 0
op
let master = v(xdut.xref.s2) / (v(replica) / 1e-6)
foreach factor 2 1.5 1.25
  if master < 0.3e-6
    let count = $discarded + 1
    set discarded = $&count
    option gminfactor=$factor
    let master = 0
    op
    let master = v(xdut.xref.s2) / (v(replica) / 1e-6)
  end
end
option gminfactor=3
let out_line = v(xdut.out_line)
let dump_line = v(xdut.dump_line)
set reference_out = $&out_line
set reference_dump = $&dump_line

* The lines move with the output current, by up to about 2.5 mV at 6 uA when
* hot. In a few seeds gmin and source stepping failed and ngspice fell back to
* a transient operating point, which stopped with a line off or found both
* holders dead near 0.65 V. A step whose lines are further off than 3 mV
* plus 1.5 mV per uA is discarded and taken again with gmin cut by 2, then
* 1.5, then 1.25 a step, and post.tcl allows no more fallbacks than
* discarded steps. An operating point that fails outright leaves no
* vectors, and the deviation set before it stands, so it is taken again too.
foreach step 0 1 2 3 4 5 6 7
  if $step > 0
    alter vstep dc = $step
    let deviation = 1
    let allowed = 0
    op
    let deviation = abs(v(xdut.out_line) - $reference_out) + abs(v(xdut.dump_line) - $reference_dump)
    let allowed = 3e-3 - 1.5e3 * vload#branch
    foreach factor 2 1.5 1.25
      if deviation > allowed
        let count = $discarded + 1
        set discarded = $&count
        option gminfactor=$factor
        let deviation = 1
        op
        let deviation = abs(v(xdut.out_line) - $reference_out) + abs(v(xdut.dump_line) - $reference_dump)
        let allowed = 3e-3 - 1.5e3 * vload#branch
      end
    end
    option gminfactor=3
  end
  let output = -vload#branch
  let master = v(xdut.xref.s2) / (v(replica) / 1e-6)
  let out_line = v(xdut.out_line)
  let dump_line = v(xdut.dump_line)
  echo "$step $&output $&master $&out_line $&dump_line" >> ladder.dat
end
echo "discarded" > ladder_discarded.dat
echo "$discarded" >> ladder_discarded.dat
.endc
.end
