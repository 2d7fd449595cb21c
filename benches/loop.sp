moibias loop: phase margin of the two line holders, the output cascode loop and the gate buffer
.include benches/pins.sp
* Each loop is broken at its amplifier output by a 0 V source in series and a
* current source into the load side. Two ac runs per loop then give the loop
* gain with its real loading by Tian's method, T = (Tv*Ti - 1)/(Tv + Ti + 2).

* the holder and feed pieces come from the blocks' own files
.include spice/output_mirror.sp
.include spice/feed.sp

vdd vdd 0 {vdd}

* The stacked sinks leave many nodes without a dc path while they are off, and
* at -40 C the operating point then falls back to a transient op that stops
* short of the solution. A 1 Tohm shunt on every node (1.3 pA at most) cures it.
.options rshunt=1e12

* bias and ladder
xref vdd 0 enable pgate pcas ngate ncas reference
xsu vdd 0 enable pgate ngate sleep wake_b hold_b cascode_wake_b startup
xlad vdd 0 top gate_buffer c0 c1 c2 c3 c4 c5 c6 c7 out_line dump_line ladder

* feed pieces, wired as in feed, with the gate line as the buffer's load side
xstring vdd 0 sleep pgate pcas trim0 trim1 trim2 trim3 trim4 trim5 top tap vl feed_string
xbuffer vdd 0 sleep wake_b pgate pcas tap gate_buffer drive_buffer gate_buffer
vprobe_buffer gate_buffer drive_buffer dc 0 ac 0
iprobe_buffer 0 gate_buffer dc 0 ac 0

* output mirror pieces, wired as in output_mirror
xamp_out vdd 0 pgate wake_b out_line vl drive_out line_amp
vprobe_out gate_out drive_out dc 0 ac 0
iprobe_out 0 gate_out dc 0 ac 0
xsink_out out_line gate_out 0 line_sink

xamp_dump vdd 0 pgate wake_b dump_line vl drive_dump line_amp
vprobe_dump gate_dump drive_dump dc 0 ac 0
iprobe_dump 0 gate_dump dc 0 ac 0
xsink_dump dump_line gate_dump 0 line_sink

xdevice drain gate_out 0 sink_stack
xamp_casc vdd 0 pgate cascode_wake_b out_line drain drive_casc line_amp
vprobe_casc gate_casc drive_casc dc 0 ac 0
iprobe_casc 0 gate_casc dc 0 ac 0
xcas iout gate_casc drain 0 cascode

xzero vdd 0 enable hold_b c0 c1 c2 c3 c4 c5 c6 c7 zero nonzero cascode_off zero_detect
xoff gate_casc cascode_off 0 0 sg13_lv_nmos w=0.3u l=0.13u
xkeep keep pgate vdd vdd sg13_lv_pmos w=0.3u l=8u
xkeep_out out_line zero keep 0 sg13_lv_nmos w=0.3u l=0.13u
xkeep_dump dump_line nonzero keep 0 sg13_lv_nmos w=0.3u l=0.13u
xoff_gate_out gate_out sleep off_out 0 sg13_lv_nmos w=0.15u l=0.13u
xoff_gate_out_stack off_out sleep 0 0 sg13_lv_nmos w=0.15u l=0.13u
xoff_gate_dump gate_dump sleep off_dump 0 sg13_lv_nmos w=0.15u l=0.13u
xoff_gate_dump_stack off_dump sleep 0 0 sg13_lv_nmos w=0.15u l=0.13u
xoff_dump dump_line sleep 0 0 sg13_lv_nmos w=0.15u l=0.13u

* wire load estimates, as in the top level and in output_mirror
cw_pgate pgate 0 20f
cw_pcas pcas 0 15f
cw_ngate ngate 0 10f
cw_sleep sleep 0 20f
cw_wake_b wake_b 0 20f
cw_hold_b hold_b 0 5f
cw_cascode_wake_b cascode_wake_b 0 5f
cw_top top 0 10f
cw_lgate gate_buffer 0 30f
cw_vl vl 0 20f
cw_out_line out_line 0 15f
cw_dump_line dump_line 0 15f
cw_gate_out gate_out 0 10f
cw_gate_dump gate_dump 0 5f
cw_drain drain 0 5f
cw_gate_casc gate_casc 0 3f
cw_zero zero 0 3f
cw_nonzero nonzero 0 3f
cw_cascode_off cascode_off 0 3f

* code pins, each through its driver's resistance
vcode0 d0 0 0
vcode1 d1 0 0
vcode2 d2 0 0
vcode3 d3 0 0
vcode4 d4 0 0
vcode5 d5 0 0
vcode6 d6 0 0
vcode7 d7 0 0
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
save vdd vl out_line dump_line drain drive_out gate_out vprobe_out#branch drive_dump gate_dump vprobe_dump#branch drive_casc gate_casc vprobe_casc#branch drive_buffer gate_buffer vprobe_buffer#branch
op
let supply = v(vdd)
set vsup = $&supply

set wr_singlescale
set wr_vecnames
echo "code line_error drain_error" > loop_checks.dat

foreach code 1 2 16 128 254 255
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

  * the holders must sit on vl before their loops mean anything
  op
  let line_error = abs(v(out_line) - v(vl)) + abs(v(dump_line) - v(vl))
  let drain_error = abs(v(drain) - v(out_line))
  echo "$code $&line_error $&drain_error" >> loop_checks.dat

  foreach loop out dump casc buffer
    * voltage injection
    alter @vprobe_{$loop}[acmag] = 1
    alter @iprobe_{$loop}[acmag] = 0
    ac dec 20 0.1 1g
    let tv = -v(drive_{$loop})/v(gate_{$loop})
    set voltage_plot = $curplot

    * current injection
    alter @vprobe_{$loop}[acmag] = 0
    alter @iprobe_{$loop}[acmag] = 1
    ac dec 20 0.1 1g
    alter @iprobe_{$loop}[acmag] = 0
    let ip = vprobe_{$loop}#branch
    let ti = ip/(1 - ip)
    let tv = {$voltage_plot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(t)
    let phase_deg = 180/pi*cph(t)
    wrdata loop_{$code}_{$loop}.dat gain_db phase_deg
    destroy $voltage_plot
  end
end
.endc
.end
