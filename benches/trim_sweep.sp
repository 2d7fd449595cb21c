moibias trim sweep: full-code output current at every trim code 0 to 63
.include spice/moibias.sp
.include benches/pins.sp

vdd vdd 0 {vdd}
xdut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias

* enable tied high through its driver's resistance
renable vdd enable 1k

* code 255 through the drivers' resistance
vcode code 0 {vdd}
xcode code code code code code code code code c0 c1 c2 c3 c4 c5 c6 c7 code_resistors

* trim pins from one swept source, the bits of its whole code, each pin
* through its driver's resistance
vtrim trim 0 28
xtrim vdd trim trim0 trim1 trim2 trim3 trim4 trim5 trim_sweep

* output into a pmos diode on its own supply
vload load 0 {vdd}
xload iout iout load load sg13_lv_pmos w=10u l=1u ng=2

* running state of the reference and the lines, as in the ladder bench
.nodeset v(xdut.ngate)=0.3 v(xdut.ncas)=0.48 v(xdut.pgate)={vdd-0.45} v(xdut.pcas)={vdd-0.55}
.nodeset v(xdut.out_line)={0.11*vdd} v(xdut.dump_line)={0.11*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vload#branch xdut.xref.s2 xdut.out_line xdut.dump_line xdut.vl

* The sweep carries each code's solution to the next. A code that Newton
* misses from there is taken afresh by gmin stepping with 400 iterations a
* step and gmin cut by 3 a step, as in the ladder bench. With the model
* bench's 100 iterations and cut by 10, the step from trim code 47 to 48 at
* slow fell back to a transient operating point, which left both lines near
* 0.67 V and no output current.
option noopiter itl1=400 gminfactor=3
dc vtrim 0 63 1
let output_current = -vload#branch
let master_voltage = v(xdut.xref.s2)
let out_line = v(xdut.out_line)
let dump_line = v(xdut.dump_line)
let vl = v(xdut.vl)
wrdata trim_sweep.dat output_current master_voltage out_line dump_line vl
.endc
.end
