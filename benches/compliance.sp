moibias compliance: full-code output current against output voltage
.include spice/moibias.sp

vdd vdd 0 {vdd}
xdut vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 iout moibias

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
