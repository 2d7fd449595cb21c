moibias ladder: branch ratios at the output, one-hot codes as operating points
.include spice/moibias.sp

vdd vdd 0 {vdd}
xdut vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 iout moibias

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

* Newton fails from the previous code's solution in every step, and gmin
* stepping from there failed in some seeds, so every code starts afresh from
* the node sets above. Direct Newton never converged here either, so gmin
* stepping starts at once, with 400 iterations a step and gmin cut by 3 a
* step instead of 10: with the defaults, seeds at slow, -40 C and at fast,
* 85 C fell back to a transient operating point, which found the holders dead
* or stopped 5 mV off on the out line.
option noopiter itl1=400 gminfactor=3
foreach step 0 1 2 3 4 5 6 7
  alter vstep dc = $step
  op
  let output = -vload#branch
  let master = v(xdut.xref.s2) / @n.xdut.xref.xrs.nr1[r_dc]
  let out_line = v(xdut.out_line)
  let dump_line = v(xdut.dump_line)
  echo "$step 1 $&output $&master $&out_line $&dump_line" >> ladder.dat
end

* Code 1 once more with the start-up's injector cut to a millionth. A state
* that stopped short of the running one shows as a disagreement with the
* first step, which post.tcl refuses.
alter @n.xdut.xsu.xinj.nsg13_lv_nmos[mult] = 1e-6
alter vstep dc = 0
op
let output = -vload#branch
let master = v(xdut.xref.s2) / @n.xdut.xref.xrs.nr1[r_dc]
let out_line = v(xdut.out_line)
let dump_line = v(xdut.dump_line)
echo "0 0 $&output $&master $&out_line $&dump_line" >> ladder.dat
.endc
.end
