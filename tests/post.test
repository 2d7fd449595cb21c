package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

proc post {bench folder} {
    exec tclsh [file join $::root benches post.tcl] $bench $folder 2>@1
}

proc figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {a b {tolerance 1e-4}} {
    expr {abs($a - $b) <= $tolerance * max(1e-12, abs($b))}
}

# ladder

test ladder-good {ratio of the worst neighbours} -body {
    set result [figures [post ladder [file join $cases ladder_good]]]
    list [near [dict get $result ratio_error] 0.125] [near [dict get $result iout_code1_na] 31.0]
} -result {1 1}

test ladder-stopped {a circuit that never started is no pass} -body {
    post ladder [file join $cases ladder_stopped]
} -returnCodes error -match glob -result "*not running*"

test ladder-short {a record with a code missing} -body {
    post ladder [file join $cases ladder_short]
} -returnCodes error -match glob -result "*expected 1 2 4*"

test ladder-missing {no record at all} -body {
    post ladder [file join $cases absent]
} -returnCodes error -match glob -result "*no data file*"

# compliance

test compliance-good {droop at 0.3 V against the value at vdd/2} -body {
    set result [figures [post compliance [file join $cases compliance_good]]]
    list [near [dict get $result error_pct] 1.52364] [near [dict get $result iout_ua] 5.7]
} -result {1 1}

test compliance-missing {no record} -body {
    post compliance [file join $cases absent]
} -returnCodes error -match glob -result "*no data file*"

# start-up

test startup-good {settling from the running state of the same sample} -body {
    set result [figures [post startup [file join $cases startup_good]]]
    list [near [dict get $result settle_us] 8.75] [near [dict get $result im_ua] 2.0]
} -result {1 1}

test startup-dead {a reference that never started} -body {
    post startup [file join $cases startup_dead]
} -returnCodes error -match glob -result "*off its running value*"

test startup-stuck {an injector that never lets go} -body {
    post startup [file join $cases startup_stuck]
} -returnCodes error -match glob -result "*off its running value*"

test startup-missing {no operating point} -body {
    post startup [file join $cases ladder_good]
} -returnCodes error -match glob -result "*no data file*"

# supply

test supply-good {shift from 1.08 to 1.32 V} -body {
    set result [figures [post supply [file join $cases supply_good]]]
    list [near [dict get $result shift_pct] [expr {0.03 / 1.99 * 100}]] [near [dict get $result im_ua] 2.0]
} -result {1 1}

test supply-stuck {an injector still on at 1.08 V} -body {
    post supply [file join $cases supply_stuck]
} -returnCodes error -match glob -result "*off its running value*"

test supply-short {a record without 1.32 V} -body {
    post supply [file join $cases supply_short]
} -returnCodes error -match glob -result "*expected the corner's*"

# top, on a record written here: 31.25 nA steps, bit 3 three percent high

proc write_top {folder {bit3 1.03} {codes {0 1 2 4 8 16 32 64 128 255}}} {
    file mkdir $folder
    set channel [open [file join $folder top_steps.dat] w]
    puts $channel "code start stop"
    set index 0
    foreach code $codes {
        set edge [expr {80e-6 + 40e-6 * $index}]
        puts $channel "$code [expr {$edge - 10e-6}] [expr {$edge - 1e-6}]"
        incr index
    }
    close $channel

    set channel [open [file join $folder top.dat] w]
    puts $channel " time supply_current output_current lgate vl"
    for {set step 0} {$step <= 440} {incr step} {
        set time [expr {$step * 1e-6}]
        set index [expr {$step < 80 ? 0 : min(9, ($step - 80) / 40 + 1)}]
        set code [lindex {0 1 2 4 8 16 32 64 128 255} $index]
        set output [expr {$code * 31.25e-9 * ($code == 8 ? $bit3 : 1.0)}]
        set supply [expr {$code == 128 ? 15e-6 : 14e-6}]
        puts $channel "$time $supply $output 0.2 0.155"
    }
    close $channel
}

test top-good {full code, weights and supply current} -setup {
    set folder [makeDirectory top_good]
    write_top $folder
} -body {
    set result [figures [post top $folder]]
    list [near [dict get $result full_code_ua] 7.96875] [near [dict get $result weight_error_pct] 3.0] \
        [near [dict get $result quiescent_ua] 15.0] [near [dict get $result iout_code1_na] 31.25] \
        [near [dict get $result lgate_v] 0.2]
} -cleanup {
    removeDirectory top_good
} -result {1 1 1 1 1}

test top-low-bit {the same error, low} -setup {
    set folder [makeDirectory top_low]
    write_top $folder 0.97
} -body {
    near [dict get [figures [post top $folder]] weight_error_pct] 3.0
} -cleanup {
    removeDirectory top_low
} -result 1

test top-missing-step {a schedule without full code} -setup {
    set folder [makeDirectory top_short]
    write_top $folder 1.0 {0 1 2 4 8 16 32 64 128}
} -body {
    post top $folder
} -cleanup {
    removeDirectory top_short
} -returnCodes error -match glob -result "*no step for code 255*"

test top-missing {no record} -body {
    post top [file join $cases absent]
} -returnCodes error -match glob -result "*no data file*"

test unknown-bench {a bench that post does not know} -body {
    post nosuch [file join $cases ladder_good]
} -returnCodes error -match glob -result "*unknown bench*"

cleanupTests
