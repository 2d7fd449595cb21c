moibias powerdown: both currents with enable low, the wake-up after enable rises, and a supply ramp with enable low
.include spice/moibias.sp

* The first runs start with the supply up; the last ramps it from 0 in 10 us.
* enable rises at enable_edge; the ramp run moves that edge past its record.
.param supply_start={vdd} ramp=10u edge=100n enable_edge=2u

vdd vdd 0 pwl(0 {supply_start} {ramp} {vdd})
xdut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias

* enable through its driver's resistance
benable den 0 v = v(vdd) * min(max((time - {enable_edge}) / {edge}, 0), 1)
renable den enable 1k

* code pins, full code unless the control below sets another, each through
* its driver's resistance
.param code=255
.param code_bit0={code - 2*floor(code/2)}
.param code_bit1={floor(code/2) - 2*floor(code/4)}
.param code_bit2={floor(code/4) - 2*floor(code/8)}
.param code_bit3={floor(code/8) - 2*floor(code/16)}
.param code_bit4={floor(code/16) - 2*floor(code/32)}
.param code_bit5={floor(code/32) - 2*floor(code/64)}
.param code_bit6={floor(code/64) - 2*floor(code/128)}
.param code_bit7={floor(code/128) - 2*floor(code/256)}
bcode0 dc0 0 v = v(vdd) * {code_bit0}
bcode1 dc1 0 v = v(vdd) * {code_bit1}
bcode2 dc2 0 v = v(vdd) * {code_bit2}
bcode3 dc3 0 v = v(vdd) * {code_bit3}
bcode4 dc4 0 v = v(vdd) * {code_bit4}
bcode5 dc5 0 v = v(vdd) * {code_bit5}
bcode6 dc6 0 v = v(vdd) * {code_bit6}
bcode7 dc7 0 v = v(vdd) * {code_bit7}
rcode0 dc0 c0 1k
rcode1 dc1 c1 1k
rcode2 dc2 c2 1k
rcode3 dc3 c3 1k
rcode4 dc4 c4 1k
rcode5 dc5 c5 1k
rcode6 dc6 c6 1k
rcode7 dc7 c7 1k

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 1. asleep, at full code and at code 0
echo "code supply_current output_current" > powerdown_asleep.dat
op
let supply = -vdd#branch
let output = -vload#branch
echo "255 $&supply $&output" >> powerdown_asleep.dat
alterparam code=0
reset
op
let supply = -vdd#branch
let output = -vload#branch
echo "0 $&supply $&output" >> powerdown_asleep.dat

* 2. enable rises at 2 us with the supply up, at full code; the record runs
* 60 us past the edge, and its last 10 us give the final value
alterparam code=255
reset
echo "edge start stop" > powerdown_wake.dat
echo "2e-6 52e-6 62e-6" >> powerdown_wake.dat
tran 100n 62u 0 100n
let supply_current = -vdd#branch
let output_current = -vload#branch
wrdata powerdown.dat supply_current output_current

* 3. the same at code 1, where the out holder carries one step
alterparam code=1
reset
tran 100n 62u 0 100n
let supply_current = -vdd#branch
let output_current = -vload#branch
wrdata powerdown_code1.dat supply_current output_current

* 4. the supply ramps from 0 in 10 us while enable stays low
alterparam code=255
alterparam supply_start=0
alterparam enable_edge=1
reset
echo "start stop" > powerdown_ramp_window.dat
echo "20e-6 30e-6" >> powerdown_ramp_window.dat
tran 100n 30u 0 50n
let supply_current = -vdd#branch
let output_current = -vload#branch
wrdata powerdown_ramp.dat supply_current output_current
.endc
.end
