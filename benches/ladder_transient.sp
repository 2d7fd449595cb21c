moibias ladder transient: branch ratios at the output, one-hot codes from a supply ramp
.include spice/moibias.sp
.include benches/pins.sp

.param ramp=10u first=150u step=30u edge=100n

* supply ramp
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xdut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias

* One-hot codes 1, 2, 4, ..., 128 through the drivers' resistance. Code 1 is
* held 150 us from power-up, because the out line comes down from its
* start-up overshoot slowly at the slow corner: one sample read 5 % high at 80 us.
vcode0 d0 0 pwl(0 0 {ramp} {vdd} {first} {vdd} {first+edge} 0)
vcode1 d1 0 pwl(0 0 {first} 0 {first+edge} {vdd} {first+step} {vdd} {first+step+edge} 0)
vcode2 d2 0 pwl(0 0 {first+step} 0 {first+step+edge} {vdd} {first+2*step} {vdd} {first+2*step+edge} 0)
vcode3 d3 0 pwl(0 0 {first+2*step} 0 {first+2*step+edge} {vdd} {first+3*step} {vdd} {first+3*step+edge} 0)
vcode4 d4 0 pwl(0 0 {first+3*step} 0 {first+3*step+edge} {vdd} {first+4*step} {vdd} {first+4*step+edge} 0)
vcode5 d5 0 pwl(0 0 {first+4*step} 0 {first+4*step+edge} {vdd} {first+5*step} {vdd} {first+5*step+edge} 0)
vcode6 d6 0 pwl(0 0 {first+5*step} 0 {first+5*step+edge} {vdd} {first+6*step} {vdd} {first+6*step+edge} 0)
vcode7 d7 0 pwl(0 0 {first+6*step} 0 {first+6*step+edge} {vdd})
xcode d0 d1 d2 d3 d4 d5 d6 d7 c0 c1 c2 c3 c4 c5 c6 c7 code_resistors

* enable tied high through its driver's resistance
renable vdd enable 1k

* trim word, untrimmed at 28 (011100), each pin through its driver's resistance
.param trim=28
xtrim vdd trim0 trim1 trim2 trim3 trim4 trim5 trim_word word={trim}

* output into a pmos diode on its own supply
vload load 0 {vdd}
xload iout iout load load sg13_lv_pmos w=10u l=1u ng=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vload#branch

* averaging windows, 10 us ending 1 us before each edge of the code sequence above
echo "code start stop" > ladder_transient_steps.dat
echo "1 140e-6 149e-6" >> ladder_transient_steps.dat
echo "2 170e-6 179e-6" >> ladder_transient_steps.dat
echo "4 200e-6 209e-6" >> ladder_transient_steps.dat
echo "8 230e-6 239e-6" >> ladder_transient_steps.dat
echo "16 260e-6 269e-6" >> ladder_transient_steps.dat
echo "32 290e-6 299e-6" >> ladder_transient_steps.dat
echo "64 320e-6 329e-6" >> ladder_transient_steps.dat
echo "128 350e-6 359e-6" >> ladder_transient_steps.dat

* a 200 ns step stopped at code edges with 'timestep too small'
tran 100n 360u 0 50n
let output_current = -vload#branch
wrdata ladder_transient.dat output_current
.endc
.end
