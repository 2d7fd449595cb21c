moibias top: whole circuit from a supply ramp through one-hot codes and full code
.include spice/moibias.sp

.param ramp=10u first=80u step=40u edge=100n

* supply ramp
vdd vdd 0 pwl(0 0 {ramp} {vdd})
xdut vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 iout moibias

* code sequence 0, 1, 2, 4, ..., 128, 255; bit k is high for code 2^k and for 255
vcode0 d0 0 pwl(0 0 {first} 0 {first+edge} {vdd} {first+step} {vdd} {first+step+edge} 0 {first+8*step} 0 {first+8*step+edge} {vdd})
vcode1 d1 0 pwl(0 0 {first+step} 0 {first+step+edge} {vdd} {first+2*step} {vdd} {first+2*step+edge} 0 {first+8*step} 0 {first+8*step+edge} {vdd})
vcode2 d2 0 pwl(0 0 {first+2*step} 0 {first+2*step+edge} {vdd} {first+3*step} {vdd} {first+3*step+edge} 0 {first+8*step} 0 {first+8*step+edge} {vdd})
vcode3 d3 0 pwl(0 0 {first+3*step} 0 {first+3*step+edge} {vdd} {first+4*step} {vdd} {first+4*step+edge} 0 {first+8*step} 0 {first+8*step+edge} {vdd})
vcode4 d4 0 pwl(0 0 {first+4*step} 0 {first+4*step+edge} {vdd} {first+5*step} {vdd} {first+5*step+edge} 0 {first+8*step} 0 {first+8*step+edge} {vdd})
vcode5 d5 0 pwl(0 0 {first+5*step} 0 {first+5*step+edge} {vdd} {first+6*step} {vdd} {first+6*step+edge} 0 {first+8*step} 0 {first+8*step+edge} {vdd})
vcode6 d6 0 pwl(0 0 {first+6*step} 0 {first+6*step+edge} {vdd} {first+7*step} {vdd} {first+7*step+edge} 0 {first+8*step} 0 {first+8*step+edge} {vdd})
vcode7 d7 0 pwl(0 0 {first+7*step} 0 {first+7*step+edge} {vdd})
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd#branch vload#branch xdut.lgate xdut.vl

* averaging windows, 10 us ending 1 us before each edge of the code sequence above
echo "code start stop" > top_steps.dat
echo "0 70e-6 79e-6" >> top_steps.dat
echo "1 110e-6 119e-6" >> top_steps.dat
echo "2 150e-6 159e-6" >> top_steps.dat
echo "4 190e-6 199e-6" >> top_steps.dat
echo "8 230e-6 239e-6" >> top_steps.dat
echo "16 270e-6 279e-6" >> top_steps.dat
echo "32 310e-6 319e-6" >> top_steps.dat
echo "64 350e-6 359e-6" >> top_steps.dat
echo "128 390e-6 399e-6" >> top_steps.dat
echo "255 430e-6 439e-6" >> top_steps.dat

* a 200 ns step stopped at code edges with 'timestep too small'
tran 100n 440u 0 50n
let supply_current = -vdd#branch
let output_current = -vload#branch
let lgate = v(xdut.lgate)
let vl = v(xdut.vl)
wrdata top.dat supply_current output_current lgate vl
.endc
.end
