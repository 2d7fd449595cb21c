moibias top: whole circuit from a supply ramp through code steps, one-hot codes, full code and a trim step
.include spice/moibias.sp
.include benches/pins.sp

.param ramp=10u edge=100n trim_edge=681u

* supply ramp
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xdut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias

* enable tied high through its driver's resistance, so that it rises with the
* supply
renable vdd enable 1k

* Codes from 0 us: 255 from power-up, 0 at 80, 255 at 140, 1 at 200, 0 at 260,
* 1 at 300, then 2, 4, ..., 128 every 40 us from 360, and 255 from 640 to 680.
vcode0 d0 0 pwl(0 0 {ramp} {vdd} 80e-6 {vdd} {80e-6+edge} 0 140e-6 0 {140e-6+edge} {vdd} 260e-6 {vdd} {260e-6+edge} 0 300e-6 0 {300e-6+edge} {vdd} 360e-6 {vdd} {360e-6+edge} 0 640e-6 0 {640e-6+edge} {vdd})
vcode1 d1 0 pwl(0 0 {ramp} {vdd} 80e-6 {vdd} {80e-6+edge} 0 140e-6 0 {140e-6+edge} {vdd} 200e-6 {vdd} {200e-6+edge} 0 360e-6 0 {360e-6+edge} {vdd} 400e-6 {vdd} {400e-6+edge} 0 640e-6 0 {640e-6+edge} {vdd})
vcode2 d2 0 pwl(0 0 {ramp} {vdd} 80e-6 {vdd} {80e-6+edge} 0 140e-6 0 {140e-6+edge} {vdd} 200e-6 {vdd} {200e-6+edge} 0 400e-6 0 {400e-6+edge} {vdd} 440e-6 {vdd} {440e-6+edge} 0 640e-6 0 {640e-6+edge} {vdd})
vcode3 d3 0 pwl(0 0 {ramp} {vdd} 80e-6 {vdd} {80e-6+edge} 0 140e-6 0 {140e-6+edge} {vdd} 200e-6 {vdd} {200e-6+edge} 0 440e-6 0 {440e-6+edge} {vdd} 480e-6 {vdd} {480e-6+edge} 0 640e-6 0 {640e-6+edge} {vdd})
vcode4 d4 0 pwl(0 0 {ramp} {vdd} 80e-6 {vdd} {80e-6+edge} 0 140e-6 0 {140e-6+edge} {vdd} 200e-6 {vdd} {200e-6+edge} 0 480e-6 0 {480e-6+edge} {vdd} 520e-6 {vdd} {520e-6+edge} 0 640e-6 0 {640e-6+edge} {vdd})
vcode5 d5 0 pwl(0 0 {ramp} {vdd} 80e-6 {vdd} {80e-6+edge} 0 140e-6 0 {140e-6+edge} {vdd} 200e-6 {vdd} {200e-6+edge} 0 520e-6 0 {520e-6+edge} {vdd} 560e-6 {vdd} {560e-6+edge} 0 640e-6 0 {640e-6+edge} {vdd})
vcode6 d6 0 pwl(0 0 {ramp} {vdd} 80e-6 {vdd} {80e-6+edge} 0 140e-6 0 {140e-6+edge} {vdd} 200e-6 {vdd} {200e-6+edge} 0 560e-6 0 {560e-6+edge} {vdd} 600e-6 {vdd} {600e-6+edge} 0 640e-6 0 {640e-6+edge} {vdd})
vcode7 d7 0 pwl(0 0 {ramp} {vdd} 80e-6 {vdd} {80e-6+edge} 0 140e-6 0 {140e-6+edge} {vdd} 200e-6 {vdd} {200e-6+edge} 0 600e-6 0 {600e-6+edge} {vdd})
xcode d0 d1 d2 d3 d4 d5 d6 d7 c0 c1 c2 c3 c4 c5 c6 c7 code_resistors

* Trim word 28 (011100), the untrimmed state, then one code down at 681 us
* while running at code 255; from code 0 the step is one code up.
.param trim=28
xtrim vdd trim0 trim1 trim2 trim3 trim4 trim5 trim_step word={trim} next={trim > 0 ? trim - 1 : 1} at={trim_edge} edge={edge}

* output into a pmos diode on its own supply
vload load 0 {vdd}
xload iout iout load load sg13_lv_pmos w=10u l=1u ng=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd#branch vload#branch xdut.lgate xdut.vl xdut.xref.s2

* averaging windows, 10 us ending 1 us before each edge of the sequence above
echo "code start stop" > top_steps.dat
echo "255 70e-6 79e-6" >> top_steps.dat
echo "0 130e-6 139e-6" >> top_steps.dat
echo "255 190e-6 199e-6" >> top_steps.dat
echo "1 250e-6 259e-6" >> top_steps.dat
echo "0 290e-6 299e-6" >> top_steps.dat
echo "1 350e-6 359e-6" >> top_steps.dat
echo "2 390e-6 399e-6" >> top_steps.dat
echo "4 430e-6 439e-6" >> top_steps.dat
echo "8 470e-6 479e-6" >> top_steps.dat
echo "16 510e-6 519e-6" >> top_steps.dat
echo "32 550e-6 559e-6" >> top_steps.dat
echo "64 590e-6 599e-6" >> top_steps.dat
echo "128 630e-6 639e-6" >> top_steps.dat
echo "255 670e-6 679e-6" >> top_steps.dat

* a 200 ns step stopped at code edges with 'timestep too small'
* the trim step, its edge and the window of its final value
echo "edge start stop" > top_trim.dat
echo "681e-6 711e-6 720e-6" >> top_trim.dat

tran 100n 720u 0 50n
let supply_current = -vdd#branch
let output_current = -vload#branch
let lgate = v(xdut.lgate)
let vl = v(xdut.vl)
let master_voltage = v(xdut.xref.s2)
wrdata top.dat supply_current output_current lgate vl master_voltage
.endc
.end
