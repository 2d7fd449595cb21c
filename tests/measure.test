package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
set cases [file join $here cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# tables

test table-good {columns by name} -body {
    set table [measure::read_table [file join $cases table_good.dat]]
    list [measure::column $table a] [measure::column $table b]
} -result {{1.0e+00 3.0e+00} {-2.0e+00 -4.0e+00}}

foreach {name file pattern} {
    missing table_absent.dat "no data file*"
    garbled table_garbled.dat "*not a number: abc"
    ragged table_ragged.dat "*3 fields, expected 2"
    header-only table_header_only.dat "*header but no data"
    empty table_empty.dat "*empty"
    nan table_nan.dat "*not a number: nan"
    no-header table_no_header.dat "*no column names"
} {
    test table-$name "a bad table is an error" -body {
        measure::read_table [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

test table-unknown-column {asking for a column that is not there} -body {
    measure::column [measure::read_table [file join $cases table_good.dat]] c
} -returnCodes error -match glob -result "no column c*"

# window average

test window-ramp {mean of a ramp is its midpoint} -body {
    near [measure::window_mean {0 1 2 3 4 5 6 7 8 9 10} {0 1 2 3 4 5 6 7 8 9 10} 2.5 4.5] 3.5
} -result 1

test window-step {time weighting across a step} -body {
    near [measure::window_mean {0 1 1 3} {0 0 2 2} 0 3] [expr {4.0 / 3.0}]
} -result 1

test window-outside {window past the record} -body {
    measure::window_mean {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result "*outside the record*"

# ladder ratio

test ratio-exact {binary currents} -body {
    near [measure::ratio_error {1 2 4 8 16 32 64 128}] 0.0
} -result 1

test ratio-first {high ratio at the first pair} -body {
    near [measure::ratio_error {1 2.3 4.6 9.2}] 0.3
} -result 1

test ratio-last {high ratio at the last pair} -body {
    near [measure::ratio_error {1 2 4 9.2}] 0.3
} -result 1

test ratio-worst-first {worst before a smaller error} -body {
    near [measure::ratio_error {1 2.3 4.6 9.66}] 0.3
} -result 1

test ratio-worst-last {worst after a smaller error} -body {
    near [measure::ratio_error {1 2.1 4.2 9.66}] 0.3
} -result 1

test ratio-low {a ratio below two counts by its size} -body {
    near [measure::ratio_error {1 1.8 3.6}] 0.2
} -result 1

test ratio-zero {a dead branch is an error} -body {
    measure::ratio_error {1 0 4}
} -returnCodes error -match glob -result "*not positive"

test ratio-single {one current gives no ratio} -body {
    measure::ratio_error {1}
} -returnCodes error -match glob -result "need at least two*"

# binary weights

test weight-exact {exact binary shares of the full code} -body {
    near [measure::weight_error_pct 255.0 {1 2 4 8 16 32 64 128}] 0.0
} -result 1

test weight-low-bit {five percent on bit 0, then a smaller error} -body {
    near [measure::weight_error_pct 255.0 {1.05 2 4 8 16 32 64 126.72}] 5.0
} -result 1

test weight-high-bit {a smaller error, then five percent low on bit 7} -body {
    near [measure::weight_error_pct 255.0 {1.01 2 4 8 16 32 64 121.6}] 5.0
} -result 1

test weight-scale {shares scale with the full-code current} -body {
    near [measure::weight_error_pct 7.97e-6 [lmap k {0 1 2 3 4 5 6 7} {expr {7.97e-6 * (1 << $k) / 255.0}}]] 0.0
} -result 1

test weight-dead {no full-code current} -body {
    measure::weight_error_pct 0 {1 2}
} -returnCodes error -match glob -result "*not positive"

# settling

test settle-rise {rise through the band, interpolated} -body {
    near [measure::settle_time {0 1 2 3 4 5} {0 0 0 0.5 1 1} 1.0 0.05] 3.9
} -result 1

test settle-fall {overshoot settling from above} -body {
    near [measure::settle_time {0 1 2 3 4} {2 2 1.5 1 1} 1.0 0.05] 2.9
} -result 1

test settle-ring {the last excursion counts, not the first entry} -body {
    near [measure::settle_time {0 1 2 3 4 5 6} {0 1 1 0.5 1 1 1} 1.0 0.05] 3.9
} -result 1

test settle-never {a record that ends outside the band never settled} -body {
    measure::settle_time {0 1 2 3} {0 0.001 0.001 0.001} 1.0 0.05
} -returnCodes error -match glob -result "record ends*"

test settle-stuck-high {a record that ends above the band never settled} -body {
    measure::settle_time {0 1 2 3} {0 1.2 1.2 1.2} 1.0 0.05
} -returnCodes error -match glob -result "record ends*"

test settle-dead {a final value of zero is an error} -body {
    measure::settle_time {0 1} {0 0} 0 0.05
} -returnCodes error -match glob -result "*not positive"

# running state

test running-good {a running reference with its kick let go} -body {
    measure::check_running 2.0e-6 -0.3
} -result 1

test running-dead {no running state at all} -body {
    measure::check_running 1e-12 -0.3
} -returnCodes error -match glob -result "no running state*"

test running-injector {the injector still has 50 mV of gate drive} -body {
    measure::check_running 2.0e-6 0.05
} -returnCodes error -match glob -result "*still has 50.0 mV of gate drive*"

test running-edge {a gate drive just below zero passes, just above fails} -body {
    list [measure::check_running 2.0e-6 -1e-4] [catch {measure::check_running 2.0e-6 1e-4}]
} -result {1 1}

test running-garbled {a current that is no number} -body {
    measure::check_running abc -0.3
} -returnCodes error -match glob -result "*not a number*"

# supply shift

test shift-up {two percent up} -body {
    near [measure::shift_pct 1.0 1.02] 2.0
} -result 1

test shift-down {two percent down, against the low supply's current} -body {
    near [measure::shift_pct 1.02 1.0] [expr {0.02 / 1.02 * 100}]
} -result 1

test shift-dead {a dead reference is an error} -body {
    measure::shift_pct 0 1
} -returnCodes error -match glob -result "*must be positive"

# compliance

test compliance-low-end {droop at the low end} -body {
    near [measure::compliance_error_pct {0.2 0.3 0.6 0.9 1.08} {0.5 0.98 1 1 1.01} 0.3 1.08 0.6] 2.0
} -result 1

test compliance-high-end {rise at the high end} -body {
    near [measure::compliance_error_pct {0.2 0.3 0.6 0.9 1.08} {0.5 0.99 1 1 1.02} 0.3 1.08 0.6] 2.0
} -result 1

test compliance-reference {reference interpolated at vdd/2} -body {
    near [measure::compliance_error_pct {0.3 0.5 0.7 1.0} {1.0 1.0 1.2 1.2} 0.3 1.0 0.6] [expr {0.1 / 1.1 * 100}]
} -result 1

test compliance-short {a sweep short of the range is an error} -body {
    measure::compliance_error_pct {0.4 0.6 1.08} {1 1 1} 0.3 1.08 0.6
} -returnCodes error -match glob -result "*does not cover*"

# phase margin

proc loop_table {poles dc} {
    set freqs {}
    set gains {}
    set phases {}
    for {set i 0} {$i <= 300} {incr i} {
        set f [expr {pow(10, -2 + $i * 0.03)}]
        set magnitude $dc
        set phase 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / sqrt(1 + ($f / $pole) ** 2)}]
            set phase [expr {$phase - atan($f / $pole) * 180 / acos(-1)}]
        }
        # report wrapped into (-180, 180], as a simulator does
        set wrapped [expr {fmod($phase + 540.0, 360.0) - 180.0}]
        lappend freqs $f
        lappend gains [expr {20 * log10($magnitude)}]
        lappend phases $wrapped
    }
    return [list $freqs $gains $phases]
}

test pm-one-pole {one pole gives about 90 degrees} -body {
    lassign [measure::phase_margin {*}[loop_table {1.0} 100.0]] margin crossing
    list [near $margin 90.573 2e-3] [near $crossing 99.995 2e-3]
} -result {1 1}

test pm-two-poles {two poles} -body {
    lassign [measure::phase_margin {*}[loop_table {1.0 1000.0} 1000.0]] margin crossing
    near $margin 51.900 2e-3
} -result 1

test pm-three-poles {three poles, phase wrapped past -180 before the crossing} -body {
    lassign [measure::phase_margin {*}[loop_table {1.0 10.0 20.0} 1000.0]] margin crossing
    list [near $margin -59.745 2e-3] [near $crossing 57.071 2e-3]
} -result {1 1}

test pm-two-crossings {a gain bump crosses 0 dB twice; the worse crossing counts} -body {
    # falls through 0 dB at 10 Hz with phase -60, comes back up, falls again at 1 kHz with phase -150
    set freqs {1 5 10 20 100 500 1000 2000 10000}
    set gains {20 6 0 -3 3 6 0 -6 -20}
    set phases {0 -40 -60 -70 -100 -130 -150 -160 -170}
    lassign [measure::phase_margin $freqs $gains $phases] margin crossing
    list [near $margin 30.0] [near $crossing 1000.0]
} -result {1 1}

test pm-two-crossings-reversed {the same with the worse crossing first} -body {
    set freqs {1 5 10 20 100 500 1000 2000 10000}
    set gains {20 6 0 -3 3 6 0 -6 -20}
    set phases {0 -100 -150 -120 -90 -70 -60 -80 -100}
    lassign [measure::phase_margin $freqs $gains $phases] margin crossing
    list [near $margin 30.0] [near $crossing 10.0]
} -result {1 1}

test pm-ends-high {a sweep that ends with the gain back above 0 dB} -body {
    measure::phase_margin {1 10 100 1000} {20 -3 -1 2} {0 -90 -100 -110}
} -returnCodes error -match glob -result "*ends above 0 dB*"

test pm-no-crossing {gain above 0 dB over the whole sweep} -body {
    lassign [loop_table {1.0} 1e9] freqs gains phases
    measure::phase_margin $freqs $gains $phases
} -returnCodes error -match glob -result "*never falls to 0 dB*"

test pm-no-gain {gain below 0 dB from the start} -body {
    lassign [loop_table {1.0} 0.5] freqs gains phases
    measure::phase_margin $freqs $gains $phases
} -returnCodes error -match glob -result "*no crossing above it"

test pm-sign {a return ratio of the wrong sign} -body {
    lassign [loop_table {1.0} 100.0] freqs gains phases
    measure::phase_margin $freqs $gains [lmap p $phases {expr {$p + 180.0}}]
} -returnCodes error -match glob -result "*not negative feedback"

cleanupTests

# agreement and simulator log

test agree-close {0.05 percent apart passes at 0.1 percent} -body {
    list [measure::check_agreement x 1.0 1.0005 1e-3] [measure::check_agreement x 1.0005 1.0 1e-3]
} -result {1 1}

test agree-far-high {0.2 percent high fails} -body {
    measure::check_agreement x 1.0 1.002 1e-3
} -returnCodes error -match glob -result "x: *0.200 % apart"

test agree-far-low {0.2 percent low fails} -body {
    measure::check_agreement x 1.002 1.0 1e-3
} -returnCodes error -match glob -result "x: *0.200 % apart"

test agree-zero {a zero reading is no reference} -body {
    measure::check_agreement x 0 1e-9 1e-3
} -returnCodes error -match glob -result "x: zero reference"

test log-clean {gmin stepping that completed is no fallback} -body {
    measure::count_fallbacks [file join $cases log_clean.log]
} -result 0

test log-transient-op {an operating point that fell back to a transient} -body {
    measure::count_fallbacks [file join $cases log_transient_op.log]
} -result 1

test log-missing {no log} -body {
    measure::count_fallbacks [file join $cases log_absent.log]
} -returnCodes error -match glob -result "no simulator log*"

# largest deviation

test deviation-dip {a dip of a fifth below the reference} -body {
    near [measure::largest_deviation_pct {0 1 2 3 4} {1.0 0.9 0.8 0.95 1.0} 0 4 1.0] -20.0 1e-9
} -result 1

test deviation-rise-first {the larger deviation counts when it comes first} -body {
    near [measure::largest_deviation_pct {0 1 2 3} {2.0 2.6 1.7 2.0} 0 3 2.0] 30.0 1e-9
} -result 1

test deviation-dip-first {the larger deviation counts when it comes second} -body {
    near [measure::largest_deviation_pct {0 1 2 3} {2.0 1.7 2.6 2.0} 0 3 2.0] 30.0 1e-9
} -result 1

test deviation-window {samples outside the window are left out} -body {
    near [measure::largest_deviation_pct {0 1 2 3} {5.0 1.1 1.0 5.0} 1 2 1.0] 10.0 1e-9
} -result 1

test deviation-empty {a window without samples fails} -body {
    measure::largest_deviation_pct {0 1 2 3} {1 1 1 1} 1.2 1.8 1.0
} -returnCodes error -match glob -result "no sample*"

test deviation-zero {a zero reference fails} -body {
    measure::largest_deviation_pct {0 1} {1 1} 0 1 0.0
} -returnCodes error -result "zero reference"

test deviation-ragged {times and values of unequal length fail} -body {
    measure::largest_deviation_pct {0 1 2} {1 1} 0 2 1.0
} -returnCodes error -match glob -result "bad record*"

# start-up outcome

test start-completed {the running value reached with the kick let go} -body {
    measure::start_completed 2.0e-6 2.01e-6 -0.3
} -result 1

test start-dead {a reference that stayed near zero} -body {
    measure::start_completed 2.5e-9 1.35e-6 0.9
} -result 0

test start-high {a master current 5 % above its running value} -body {
    measure::start_completed 2.1e-6 2.0e-6 -0.3
} -result 0

test start-low {a master current 5 % below its running value} -body {
    measure::start_completed 1.9e-6 2.0e-6 -0.3
} -result 0

test start-stuck {the running value with the injector's gate still driven} -body {
    measure::start_completed 2.0e-6 2.0e-6 0.02
} -result 0

test start-no-state {no running state in the running operating point} -body {
    measure::start_completed 1e-12 1e-12 -0.3
} -returnCodes error -match glob -result "no running state*"

# step response

proc exponential {final start tau {ring 0.0}} {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 0.1}]
        lappend times $t
        lappend values [expr {$final + ($start - $final) * exp(-$t / $tau) + $ring * sin($t) * exp(-$t / 20.0)}]
    }
    return [list $times $values]
}

test step-rise {a first-order rise settles in tau ln 200} -body {
    lassign [exponential 1.0 0.0 4.0] times values
    lassign [measure::step_response $times $values 0.0 100.0 1.0 0.005] settle peak
    list [near $settle [expr {4 * log(200)}] 1e-3] $peak
} -result {1 0.0}

test step-fall {a first-order fall from 254 times its final value} -body {
    lassign [exponential 1.0 255.0 4.0] times values
    lassign [measure::step_response $times $values 0.0 100.0 1.0 0.005] settle peak
    list [near $settle [expr {4 * log(254 / 0.005)}] 1e-3] [expr {$peak == 0}]
} -result {1 1}

test step-overshoot {ringing past a rise gives a positive peak} -body {
    lassign [exponential 1.0 0.0 1.0 0.5] times values
    lassign [measure::step_response $times $values 0.0 100.0 1.0 0.005] settle peak
    list [expr {$peak > 20 && $peak < 45}] [expr {$settle > 40}]
} -result {1 1}

test step-undershoot {ringing past a fall gives a negative peak} -body {
    lassign [exponential 1.0 2.0 1.0 -0.5] times values
    lassign [measure::step_response $times $values 0.0 100.0 1.0 0.005] settle peak
    expr {$peak < -20 && $peak > -60}
} -result 1

test step-peak-late {the larger excursion counts when it comes second} -body {
    set times {0 1 2 3 4 5 6}
    lassign [measure::step_response $times {0 1.1 0.95 1.3 1.0 1.0 1.0} 0 6 1.0 0.005] settle peak
    list [near $peak 30.0 1e-6] [near $settle [expr {3 + 0.295 / 0.3}] 1e-6]
} -result {1 1}

test step-peak-early {the larger excursion counts when it comes first} -body {
    set times {0 1 2 3 4 5 6}
    lassign [measure::step_response $times {0 1.3 0.95 1.1 1.0 1.0 1.0} 0 6 1.0 0.005] settle peak
    list [near $peak 30.0 1e-6] [near $settle [expr {3 + 0.095 / 0.1}] 1e-6]
} -result {1 1}

test step-unsettled {a record that ends outside the band gives the whole step} -body {
    lassign [exponential 1.0 0.0 40.0] times values
    lindex [measure::step_response $times $values 0.0 60.0 1.0 0.005] 0
} -result 60.0

test step-zero {a final value of zero is an error} -body {
    measure::step_response {0 1 2} {1 0 0} 0 2 0 0.005
} -returnCodes error -match glob -result "final value is zero"

# saturation margins: V_DS - V_DSsat, worst over devices and codes
set saturation_table [dict create code {1 255} a_vds {0.2 0.3} a_vdss {0.1 0.1} \
    b_vds {0.15 0.05} b_vdss {0.1 0.1}]

test saturation-known {b at code 255 is 50 mV short} -body {
    lassign [measure::saturation_margin $saturation_table {a b}] margin device code
    list [format %.3f $margin] $device $code
} -result {-0.050 b 255}

test saturation-order {the devices' order does not change the worst} -body {
    lrange [measure::saturation_margin $saturation_table {b a}] 1 2
} -result {b 255}

test saturation-first-row {a worst at the first code is found as well} -body {
    set table [dict create code {1 255} a_vds {0.05 0.3} a_vdss {0.1 0.1}]
    lassign [measure::saturation_margin $table {a}] margin device code
    list [format %.3f $margin] $code
} -result {-0.050 1}

test saturation-missing {a device without its columns is an error} -body {
    measure::saturation_margin $saturation_table {a c}
} -returnCodes error -match glob -result "no column c_vds*"

test saturation-no-vdsat {a V_DSsat of zero is no reading} -body {
    measure::saturation_margin [dict create code {1} a_vds {0.2} a_vdss {0}] {a}
} -returnCodes error -match glob -result "*V_DSsat 0 V"

test saturation-none {no devices is an error} -body {
    measure::saturation_margin $saturation_table {}
} -returnCodes error -match glob -result "*no devices"

# trim steps: each step goes by the code it steps to

test trim-steps-known {the smallest after the largest} -body {
    lassign [measure::trim_steps {0 1 2 3 4} {1.0 1.1 1.3 1.35 1.45} 1.0] smallest low largest high
    list [near $smallest 5.0] $low [near $largest 20.0] $high
} -result {1 3 1 2}

test trim-steps-order {the smallest before the largest} -body {
    lassign [measure::trim_steps {0 1 2 3} {2.0 2.1 2.5 2.7} 2.0] smallest low largest high
    list [near $smallest 5.0] $low [near $largest 20.0] $high
} -result {1 1 1 2}

test trim-steps-reference {steps are shares of the reference, not of the code before} -body {
    near [lindex [measure::trim_steps {0 1 2} {4.0 4.5 5.5} 5.0] 2] 20.0
} -result 1

test trim-steps-falling {a current that falls from one code to the next} -body {
    measure::trim_steps {0 1 2 3} {1.0 1.1 1.05 1.2} 1.0
} -returnCodes error -match glob -result "*does not rise from code 1 to 2*"

test trim-steps-flat {a step of zero} -body {
    measure::trim_steps {0 1 2} {1.0 1.0 1.1} 1.0
} -returnCodes error -match glob -result "*does not rise from code 0 to 1*"

test trim-steps-order-codes {codes out of order} -body {
    measure::trim_steps {0 2 1 3} {1.0 1.2 1.1 1.3} 1.0
} -returnCodes error -match glob -result "*code 2 in place 1"

test trim-steps-ragged {fewer currents than codes} -body {
    measure::trim_steps {0 1 2} {1.0 1.1} 1.0
} -returnCodes error -match glob -result "*3 codes and 2 currents"

test trim-steps-reference-zero {a reference of zero} -body {
    measure::trim_steps {0 1} {1.0 1.1} 0.0
} -returnCodes error -match glob -result "*not positive"

# largest offset

test offset-later {the larger offset at the later code} -body {
    lassign [measure::largest_offset {0 1 2} {0.151 0.147 0.150} {0.150 0.150 0.150}] offset code
    list [near $offset 3e-3] $code
} -result {1 1}

test offset-earlier {the larger offset at the earlier code} -body {
    lassign [measure::largest_offset {0 1 2} {0.145 0.152 0.150} {0.150 0.150 0.150}] offset code
    list [near $offset 5e-3] $code
} -result {1 0}

test offset-reference {each value against its own reference} -body {
    lassign [measure::largest_offset {5 6} {0.20 0.30} {0.19 0.30}] offset code
    list [near $offset 0.01] $code
} -result {1 5}

test offset-ragged {fewer references than values} -body {
    measure::largest_offset {0 1} {0.1 0.2} {0.1}
} -returnCodes error -match glob -result "*2 codes, 2 values and 1 references"

test offset-empty {no codes} -body {
    measure::largest_offset {} {} {}
} -returnCodes error -match glob -result "*0 codes*"

# largest magnitude

test magnitude-negative-first {the larger leak counts when it flows out and comes first} -body {
    near [measure::largest_magnitude {-3e-9 2e-9}] 3e-9 1e-9
} -result 1

test magnitude-positive-second {the larger leak counts when it comes second} -body {
    near [measure::largest_magnitude {2e-9 3e-9}] 3e-9 1e-9
} -result 1

test magnitude-empty {no values fail} -body {
    measure::largest_magnitude {}
} -returnCodes error -result "no values"

test magnitude-garbled {a value that is not a number fails} -body {
    measure::largest_magnitude {1e-9 nan}
} -returnCodes error -match glob -result "*not a number"
