moibias compliance: full-code output current against output voltage
.include spice/moibias.sp
.include benches/pins.sp

vdd vdd 0 {vdd}
xdut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias

* code 255 through the drivers' resistance
vcode code 0 {vdd}
xcode code code code code code code code code c0 c1 c2 c3 c4 c5 c6 c7 code_resistors

* enable tied high through its driver's resistance
renable vdd enable 1k

* trim word, untrimmed at 28 (011100), each pin through its driver's resistance
.param trim=28
xtrim vdd trim0 trim1 trim2 trim3 trim4 trim5 trim_word word={trim}

vout iout 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set vsup = $&supply
dc vout 0 $vsup 5m
let output_voltage = v(iout)
let output_current = -vout#branch
wrdata compliance.dat output_voltage output_current
echo "vdd" > compliance_supply.dat
echo "$vsup" >> compliance_supply.dat
.endc
.end
