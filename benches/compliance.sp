moibias compliance: full-code output current against output voltage
.include spice/moibias.sp

vdd vdd 0 {vdd}
xdut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias

* code 255 through the drivers' resistance
vcode code 0 {vdd}
rcode0 code c0 1k
rcode1 code c1 1k
rcode2 code c2 1k
rcode3 code c3 1k
rcode4 code c4 1k
rcode5 code c5 1k
rcode6 code c6 1k
rcode7 code c7 1k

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
