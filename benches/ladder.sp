moibias ladder: branch ratios at the output, one-hot codes
.include spice/moibias.sp

vdd vdd 0 {vdd}
xdut vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 iout moibias

* code pins, each through its driver's resistance
vcode0 d0 0 0
vcode1 d1 0 0
vcode2 d2 0 0
vcode3 d3 0 0
vcode4 d4 0 0
vcode5 d5 0 0
vcode6 d6 0 0
vcode7 d7 0 0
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
op
let supply = v(vdd)
set vsup = $&supply
echo "code iout" > ladder.dat

foreach code 1 2 4 8 16 32 64 128
  let c = $code
  let b0 = $vsup * (c - 2*floor(c/2))
  let b1 = $vsup * (floor(c/2) - 2*floor(c/4))
  let b2 = $vsup * (floor(c/4) - 2*floor(c/8))
  let b3 = $vsup * (floor(c/8) - 2*floor(c/16))
  let b4 = $vsup * (floor(c/16) - 2*floor(c/32))
  let b5 = $vsup * (floor(c/32) - 2*floor(c/64))
  let b6 = $vsup * (floor(c/64) - 2*floor(c/128))
  let b7 = $vsup * (floor(c/128) - 2*floor(c/256))
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  alter vcode3 dc = $&b3
  alter vcode4 dc = $&b4
  alter vcode5 dc = $&b5
  alter vcode6 dc = $&b6
  alter vcode7 dc = $&b7
  op
  let current = -i(vload)
  echo "$code $&current" >> ladder.dat
end
.endc
.end
