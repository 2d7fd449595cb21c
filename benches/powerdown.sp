moibias powerdown: both currents with enable low, the wake-up after enable rises, and a supply ramp with enable low
.include spice/moibias.sp
.include benches/pins.sp

* The first runs start with the supply up; the last ramps it from 0 in 10 us.
* enable rises at enable_edge; the ramp run moves that edge past its record.
.param supply_start={vdd} ramp=10u edge=100n enable_edge=2u

vdd vdd 0 pwl(0 {supply_start} {ramp} {vdd})
xdut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias

* enable through its driver's resistance
* The edge's corners come from a pwl source, so that ngspice steps onto them.
* Drawn as a min and max of time, the edge stalled the step at 1.995 us at
* slow, with the extracted start-up on enable.
venable_ramp enable_ramp 0 pwl(0 0 {enable_edge} 0 {enable_edge+edge} 1)
benable den 0 v = v(vdd) * v(enable_ramp)
renable den enable 1k

* code pins, full code unless the control below sets another, each through
* its driver's resistance
.param code=255
xcode vdd c0 c1 c2 c3 c4 c5 c6 c7 code_word word={code}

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
