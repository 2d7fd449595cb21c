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

# ladder, on records written here: the eight one-hot codes, code 1 first

proc write_ladder {folder currents args} {
    set options [dict merge {master 2e-06 steps {0 1 2 3 4 5 6 7} log log_clean.log \
        discarded 0 line {}} $args]
    file mkdir $folder
    file copy -force [file join $::cases [dict get $options log]] [file join $folder run.log]
    set channel [open [file join $folder ladder_discarded.dat] w]
    puts $channel "discarded\n[dict get $options discarded]"
    close $channel
    set channel [open [file join $folder ladder.dat] w]
    puts $channel "step output_current master_current out_line dump_line"
    foreach step [dict get $options steps] current $currents {
        if {$step eq ""} break
        set line [expr {$step eq [dict get $options line] ? 0.155 : 0.1505}]
        puts $channel "$step $current [dict get $options master] $line 0.1495"
    }
    close $channel
}

set ladder_currents {3.1e-08 6.2e-08 1.24e-07 2.48e-07 4.96e-07 9.92e-07 1.984e-06 4.216e-06}

test ladder-good {ratio of the worst neighbours} -setup {
    set folder [makeDirectory ladder_good]
    write_ladder $folder $ladder_currents
} -body {
    set result [figures [post ladder $folder]]
    list [near [dict get $result ratio_error] 0.125] [near [dict get $result iout_code1_na] 31.0] \
        [near [dict get $result iout_code128_na] 4216.0]
} -cleanup {
    removeDirectory ladder_good
} -result {1 1 1}

test ladder-stopped {a circuit that never started is no pass} -setup {
    set folder [makeDirectory ladder_stopped]
    write_ladder $folder {3.0e-12 6.1e-12 1.2e-11 2.4e-11 4.9e-11 9.8e-11 1.9e-10 3.9e-10}
} -body {
    post ladder $folder
} -cleanup {
    removeDirectory ladder_stopped
} -returnCodes error -match glob -result "*not running*"

test ladder-dead-master {a reference at 20 nA behind codes that read well} -setup {
    set folder [makeDirectory ladder_dead_master]
    write_ladder $folder $ladder_currents master 2e-08
} -body {
    post ladder $folder
} -cleanup {
    removeDirectory ladder_dead_master
} -returnCodes error -match glob -result "*the reference is not running*"

test ladder-line-off {one code with its out line 4.5 mV off} -setup {
    set folder [makeDirectory ladder_line]
    write_ladder $folder $ladder_currents line 4
} -body {
    post ladder $folder
} -cleanup {
    removeDirectory ladder_line
} -returnCodes error -match glob -result "*step 4: the lines are 4.5 mV off their place at code 1, over the 3.7 mV allowed*"

test ladder-fallback {an operating point that fell back to a transient and was kept} -setup {
    set folder [makeDirectory ladder_fallback]
    write_ladder $folder $ladder_currents log log_transient_op.log
} -body {
    post ladder $folder
} -cleanup {
    removeDirectory ladder_fallback
} -returnCodes error -match glob -result "*fell back to a transient, and the bench discarded only 0*"

test ladder-fallback-discarded {a fallback that the bench discarded and took again} -setup {
    set folder [makeDirectory ladder_discarded]
    write_ladder $folder $ladder_currents log log_transient_op.log discarded 1
} -body {
    near [dict get [figures [post ladder $folder]] ratio_error] 0.125
} -cleanup {
    removeDirectory ladder_discarded
} -result 1

test ladder-short {a run that stopped a step early} -setup {
    set folder [makeDirectory ladder_short]
    write_ladder $folder $ladder_currents steps {0 1 2 3 4 5 6}
} -body {
    post ladder $folder
} -cleanup {
    removeDirectory ladder_short
} -returnCodes error -match glob -result "*expected 0 to 7*"

test ladder-missing {no record at all} -body {
    post ladder [file join $cases absent]
} -returnCodes error -match glob -result "*no data file*"

# the transient ladder bench, on records written here: one step a code, 30 us each

proc write_ladder_transient {folder currents} {
    file mkdir $folder
    set channel [open [file join $folder ladder_transient_steps.dat] w]
    puts $channel "code start stop"
    set index 0
    foreach code {1 2 4 8 16 32 64 128} {
        set edge [expr {80e-6 + 30e-6 * $index}]
        puts $channel "$code [expr {$edge - 10e-6}] [expr {$edge - 1e-6}]"
        incr index
    }
    close $channel

    set channel [open [file join $folder ladder_transient.dat] w]
    puts $channel " time output_current"
    for {set step 0} {$step <= 290} {incr step} {
        set index [expr {$step < 80 ? 0 : min(7, ($step - 80) / 30 + 1)}]
        puts $channel "[expr {$step * 1e-6}] [lindex $currents $index]"
    }
    close $channel
}

test ladder-transient-good {the same ratio from a transient record} -setup {
    set folder [makeDirectory ladder_transient_good]
    write_ladder_transient $folder {3.1e-08 6.2e-08 1.24e-07 2.48e-07 4.96e-07 9.92e-07 1.984e-06 3.72e-06}
} -body {
    set result [figures [post ladder_transient $folder]]
    list [near [dict get $result ratio_error] 0.125] [near [dict get $result iout_code64_na] 1984.0]
} -cleanup {
    removeDirectory ladder_transient_good
} -result {1 1}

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

test startup-dead {a reference that never started reads as the record's 60 us} -body {
    set text [post startup [file join $cases startup_dead]]
    list [near [dict get [figures $text] settle_us] 60.0] [string match "*note: *did not complete*" $text]
} -result {1 1}

test startup-stuck {an injector that never lets go reads the same} -body {
    set text [post startup [file join $cases startup_stuck]]
    list [near [dict get [figures $text] settle_us] 60.0] [string match "*note: *did not complete*" $text]
} -result {1 1}

test startup-dead-short {a start that did not complete in a record shorter than 55 us decides nothing} -body {
    post startup [file join $cases startup_dead_short]
} -returnCodes error -match glob -result "*too early to read that as a miss*"

test startup-no-state {a running operating point with no running state} -body {
    post startup [file join $cases startup_no_state]
} -returnCodes error -match glob -result "*no running state*"

test startup-missing {no operating point} -body {
    post startup [file join $cases supply_good]
} -returnCodes error -match glob -result "*no data file*"

# supply

test supply-good {shift from 1.08 to 1.32 V} -body {
    set result [figures [post supply [file join $cases supply_good]]]
    list [near [dict get $result shift_pct] [expr {0.03 / 1.99 * 100}]] [near [dict get $result im_ua] 2.0]
} -result {1 1}

test supply-stuck {an injector still on at 1.08 V} -body {
    post supply [file join $cases supply_stuck]
} -returnCodes error -match glob -result "*still has 350.0 mV of gate drive*"

test supply-short {a record without 1.32 V} -body {
    post supply [file join $cases supply_short]
} -returnCodes error -match glob -result "*expected the corner's*"

# top, on a record written here: 31.25 nA steps, bit 3 three percent high,
# and the four settling steps as exponentials of 4 us, the 0 to 1 step with
# 20 percent overshoot; at 681 us a trim step to 1 % less current, which
# starts 10 % below its final value and recovers with 2 us, while the master
# dips by 19 % and recovers with 1 us

set top_schedule {0 255 80 0 140 255 200 1 260 0 300 1 360 2 400 4 440 8 480 16 520 32 560 64 600 128 640 255}

proc write_top {folder args} {
    set options [dict merge {bit3 1.03 codes {} zero {0.3e-9 0.2e-9} trim 1} $args]
    set schedule $::top_schedule
    if {[dict get $options codes] ne {}} {
        set schedule {}
        foreach {time code} $::top_schedule {
            if {$code in [dict get $options codes]} {
                lappend schedule $time $code
            }
        }
    }
    file mkdir $folder
    set channel [open [file join $folder top_steps.dat] w]
    puts $channel "code start stop"
    set edges {}
    foreach {time code} $schedule {
        lappend edges $time
    }
    lappend edges 680
    set index 0
    foreach {time code} $schedule {
        set next [lindex $edges [expr {$index + 1}]]
        puts $channel "$code [expr {($next - 10) * 1e-6}] [expr {($next - 1) * 1e-6}]"
        incr index
    }
    close $channel
    if {[dict get $options trim]} {
        set channel [open [file join $folder top_trim.dat] w]
        puts $channel "edge start stop"
        puts $channel "681e-6 711e-6 720e-6"
        close $channel
    }

    set tau 4.0
    set channel [open [file join $folder top.dat] w]
    puts $channel " time supply_current output_current lgate vl master_voltage"
    set value 0.0
    set zeros [dict get $options zero]
    set index 0
    set segment 0
    for {set step 0} {$step <= 1440} {incr step} {
        set time [expr {$step * 0.5}]
        if {$time >= 681} {
            set final [expr {255 * 31.25e-9 * 0.99}]
            set value [expr {$final * (1.0 - 0.1 * exp(-($time - 681) / 2.0))}]
            set master [expr {0.1 * (1.0 - 0.19 * exp(-($time - 681) / 1.0))}]
            puts $channel "${time}e-6 14e-6 $value 0.2 0.155 $master"
            continue
        }
        while {$segment + 2 < [llength $schedule] && $time > [lindex $schedule [expr {$segment + 2}]]} {
            set start $value
            incr segment 2
        }
        set edge [lindex $schedule $segment]
        set code [lindex $schedule [expr {$segment + 1}]]
        if {$code == 0} {
            set final [lindex $zeros [expr {$edge < 200 ? 0 : 1}]]
        } else {
            set final [expr {$code * 31.25e-9 * ($code == 8 ? [dict get $options bit3] : 1.0)}]
        }
        set decay [expr {exp(-($time - $edge) / $tau)}]
        if {$segment == 0} {
            set value [expr {$final * (1.0 - $decay)}]
        } elseif {$edge == 300} {
            set value [expr {$final * (1.0 + 0.2 * $decay)}]
        } elseif {$edge in {140 200}} {
            set value [expr {$final + ($start - $final) * $decay}]
        } else {
            set value $final
        }
        set supply [expr {$code == 128 ? 15e-6 : 14e-6}]
        puts $channel "${time}e-6 $supply $value 0.2 0.155 0.1"
    }
    close $channel
}

test top-good {full code, weights, supply current, code 0 and settling} -setup {
    set folder [makeDirectory top_good]
    write_top $folder
} -body {
    set result [figures [post top $folder]]
    list [near [dict get $result full_code_ua] 7.96875] [near [dict get $result weight_error_pct] 3.0] \
        [near [dict get $result quiescent_ua] 15.0] [near [dict get $result iout_code1_na] 31.25] \
        [near [dict get $result lgate_v] 0.2] [near [dict get $result code0_na] 0.3 1e-3] \
        [near [dict get $result settle_powerup_us] [expr {4 * log(200)}] 2e-3] \
        [near [dict get $result settle_255_1_us] [expr {4 * log(254 / 0.005)}] 2e-3] \
        [near [dict get $result settle_0_1_us] [expr {4 * log(40)}] 2e-3] \
        [near [dict get $result peak_0_1_pct] [expr {20 * exp(-0.125)}] 1e-3] \
        [near [dict get $result peak_255_1_pct] 0.0] \
        [near [dict get $result trim_step_change_pct] -1.0 1e-3] \
        [near [dict get $result trim_step_glitch_pct] -10.0 1e-3] \
        [near [dict get $result trim_step_settle_us] [expr {2 * log(20)}] 2e-2] \
        [near [dict get $result trim_step_master_glitch_pct] -19.0 1e-3]
} -cleanup {
    removeDirectory top_good
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test top-code0-order {the larger code-0 current counts, in either window} -setup {
    set folder [makeDirectory top_zero]
    write_top $folder zero {0.2e-9 0.4e-9}
} -body {
    near [dict get [figures [post top $folder]] code0_na] 0.4 1e-3
} -cleanup {
    removeDirectory top_zero
} -result 1

test top-low-bit {the same error, low} -setup {
    set folder [makeDirectory top_low]
    write_top $folder bit3 0.97
} -body {
    near [dict get [figures [post top $folder]] weight_error_pct] 3.0
} -cleanup {
    removeDirectory top_low
} -result 1

test top-missing-step {a schedule without full code} -setup {
    set folder [makeDirectory top_short]
    write_top $folder codes {0 1 2 4 8 16 32 64 128}
} -body {
    post top $folder
} -cleanup {
    removeDirectory top_short
} -returnCodes error -match glob -result "*no step for code 255*"

test top-no-trim-step {a run without the trim step's record} -setup {
    set folder [makeDirectory top_no_trim]
    write_top $folder trim 0
} -body {
    post top $folder
} -cleanup {
    removeDirectory top_no_trim
} -returnCodes error -match glob -result "*no data file*top_trim.dat*"

test top-missing {no record} -body {
    post top [file join $cases absent]
} -returnCodes error -match glob -result "*no data file*"

# loop, on records written here: a two-pole loop for each code and loop

proc write_loop {folder {second 1000.0} {line_error 0.001}} {
    file mkdir $folder
    set channel [open [file join $folder loop_checks.dat] w]
    puts $channel "code line_error drain_error"
    foreach code {1 2 16 128 254 255} {
        puts $channel "$code $line_error 0.0005"
    }
    close $channel
    set pi [expr {acos(-1)}]
    foreach code {1 2 16 128 254 255} {
        foreach loop {out dump casc buffer} {
            # the dump loop at code 2 has its second pole lower
            set pole [expr {$loop eq "dump" && $code == 2 ? $second : 1000.0}]
            set channel [open [file join $folder loop_${code}_$loop.dat] w]
            puts $channel " frequency gain_db phase_deg"
            for {set i 0} {$i <= 200} {incr i} {
                set f [expr {pow(10, -1 + $i * 0.04)}]
                set magnitude [expr {1000.0 / sqrt((1 + $f ** 2) * (1 + ($f / $pole) ** 2))}]
                set phase [expr {-(atan($f) + atan($f / $pole)) * 180 / $pi}]
                puts $channel "$f [expr {20 * log10($magnitude)}] $phase"
            }
            close $channel
        }
    }
}

test loop-good {worst of all codes and loops} -setup {
    set folder [makeDirectory loop_good]
    write_loop $folder 300.0
} -body {
    set result [figures [post loop $folder]]
    # 1000/((1+jf)(1+jf/300)) crosses at 508.3 Hz with 30.66 degrees, the others at 786 Hz with 51.9
    list [near [dict get $result pm_out_deg] 51.90 1e-3] [near [dict get $result pm_dump_deg] 30.66 2e-3] \
        [near [dict get $result phase_margin_deg] 30.66 2e-3]
} -cleanup {
    removeDirectory loop_good
} -result {1 1 1}

test loop-not-holding {lines off vl} -setup {
    set folder [makeDirectory loop_off]
    write_loop $folder 1000.0 0.2
} -body {
    post loop $folder
} -cleanup {
    removeDirectory loop_off
} -returnCodes error -match glob -result "*not holding*"

test loop-missing {a loop record missing} -setup {
    set folder [makeDirectory loop_short]
    write_loop $folder
    file delete [file join $folder loop_254_casc.dat]
} -body {
    post loop $folder
} -cleanup {
    removeDirectory loop_short
} -returnCodes error -match glob -result "*no data file*loop_254_casc.dat*"

# trim sweep, on records written here: I(t) = 8 uA (100 + t)/128, with the
# step to code 32 one and a half nominal steps and the step to code 48 half
# of one; the out line 0.2 mV and the dump line 0.8 mV below vl

proc write_trim_sweep {folder args} {
    set options [dict merge {drop {} double {} extra 0 line {} stray 0.1455 fall {} garble {} \
        scale v-sweep log log_clean.log untrimmed 8e-6} $args]
    file mkdir $folder
    if {[dict get $options log] ne ""} {
        file copy -force [file join $::cases [dict get $options log]] [file join $folder run.log]
    }
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        if {$code ni [dict get $options drop]} {
            lappend codes $code
        }
        if {$code == [dict get $options double]} {
            lappend codes $code
        }
    }
    if {[dict get $options extra]} {
        lappend codes 64
    }
    set channel [open [file join $folder trim_sweep.dat] w]
    puts $channel " [dict get $options scale] output_current master_voltage out_line dump_line vl"
    foreach code $codes {
        set units [expr {100.0 + $code + ($code >= 32 ? 0.5 : 0.0) - ($code >= 48 ? 0.5 : 0.0)}]
        if {$code == [dict get $options fall]} {
            set units [expr {$units - 1.5}]
        }
        set current [expr {[dict get $options untrimmed] * $units / 128.0}]
        set dump [expr {$code == [dict get $options line] ? [dict get $options stray] : 0.1492}]
        set master 9.33e-02
        if {$code == [dict get $options garble]} {
            set master nan
        }
        puts $channel [format "%.10e %.10e %s %.10e %.10e %.10e" $code $current $master 0.1498 $dump 0.15]
    }
    close $channel
}

test trim-sweep-bench-good {full code at three trim codes, the smallest and largest steps} -setup {
    set folder [makeDirectory trim_sweep_good]
    write_trim_sweep $folder
} -body {
    set result [figures [post trim_sweep $folder]]
    list [near [dict get $result full_code_t0_ua] 6.25] [near [dict get $result full_code_t28_ua] 8.0] \
        [near [dict get $result full_code_t63_ua] 10.1875] \
        [near [dict get $result step_min_pct] 0.390625] [dict get $result step_min_code] \
        [near [dict get $result step_max_pct] 1.171875] [dict get $result step_max_code] \
        [near [dict get $result out_line_offset_mv] 0.2] [near [dict get $result dump_line_offset_mv] 0.8]
} -cleanup {
    removeDirectory trim_sweep_good
} -result {1 1 1 1 48 1 32 1 1}

test trim-sweep-bench-line-within {a line 3.5 mV off vl is within the allowance} -setup {
    set folder [makeDirectory trim_sweep_within]
    write_trim_sweep $folder line 17 stray 0.1465
} -body {
    near [dict get [figures [post trim_sweep $folder]] dump_line_offset_mv] 3.5
} -cleanup {
    removeDirectory trim_sweep_within
} -result 1

foreach {name options pattern} {
    missing-code {drop 40} "*code 40 is missing*"
    doubled-code {double 40} "*code 40 appears twice*"
    extra-code {extra 1} "*65 codes, expected 0 to 63 once each*"
    stray-line {line 17} "*trim code 17: dump_line is 4.50 mV off vl, over the 4.00 mV allowed*"
    falling {fall 32} "*does not rise from code 31 to 32*"
    fallback {log log_transient_op.log} "*1 operating points fell back to a transient*"
    no-log {log {}} "*no simulator log*"
    stopped {untrimmed 8e-12} "*at trim code 0: the circuit is not running*"
    garbled {garble 5} "*not a number: nan*"
    no-scale {scale v(trim)} "*no column v-sweep*"
} {
    test trim-sweep-bench-$name "a bad trim sweep is an error" -setup {
        set folder [makeDirectory trim_sweep_$name]
        write_trim_sweep $folder {*}$options
    } -body {
        post trim_sweep $folder
    } -cleanup {
        removeDirectory trim_sweep_$name
    } -returnCodes error -match glob -result $pattern
}

test trim-sweep-bench-missing {no record} -body {
    post trim_sweep [file join $cases absent]
} -returnCodes error -match glob -result "*no data file*trim_sweep.dat*"

test unknown-bench {a bench that post does not know} -body {
    post nosuch [file join $cases supply_good]
} -returnCodes error -match glob -result "*unknown bench*"

cleanupTests

# saturation, on the record of a signoff sim run at tt (schematic,
# 2026-12-21), and on the same record with its second code changed to 2
test saturation-tt {the worst of the feed and the reference at tt} -body {
    set found [figures [post saturation [file join $cases saturation_tt]]]
    list [dict get $found feed_margin_mv] [dict get $found reference_margin_mv] \
        [dict get $found amp_cascode_margin_mv] [dict get $found margin_mv]
} -result {51.8 17.3 -84.8 17.3}

test saturation-codes {a record of other codes is an error} -body {
    post saturation [file join $cases saturation_codes]
} -returnCodes error -match glob -result "*expected 1 and 255*"

test saturation-missing {no record is an error} -body {
    post saturation [file join $cases startup_good]
} -returnCodes error -match glob -result "*no data file*saturation.dat*"

# powerdown, on records written here: the asleep points, the wake-up after
# enable rises at 2 us, and the supply ramp with enable low

proc write_powerdown {folder args} {
    set options [dict merge {codes {255 0} final 8e-6 overshoot 0 drift 0 ramp 1} $args]
    file mkdir $folder
    set channel [open [file join $folder powerdown_asleep.dat] w]
    puts $channel "code supply_current output_current"
    foreach code [dict get $options codes] supply {4e-9 -6e-9} output {1e-11 2e-11} {
        puts $channel "$code $supply $output"
    }
    close $channel
    set channel [open [file join $folder powerdown_wake.dat] w]
    puts $channel "edge start stop\n2e-6 92e-6 102e-6"
    close $channel

    # a rise of 4 us, or a ramp to 10 % above final at 5 us after the edge
    # and a decay of 4 us back; drift moves the last 20 us. Code 1 rises with
    # 2 us to 30 nA.
    foreach record {powerdown.dat powerdown_code1.dat} final [list [dict get $options final] 30e-9] \
            tau {4.0 2.0} peak {20e-6 16e-6} {
        set channel [open [file join $folder $record] w]
        puts $channel " time supply_current output_current"
        for {set step 0} {$step <= 1020} {incr step} {
            set time [expr {$step * 0.1}]
            set x [expr {$time - 2.0}]
            if {$x <= 0} {
                set value 1e-11
            } elseif {[dict get $options overshoot]} {
                set value [expr {$x < 5.0 ? $final * 1.1 * $x / 5.0 : $final * (1.0 + 0.1 * exp(-($x - 5.0) / $tau))}]
            } else {
                set value [expr {$final * (1.0 - exp(-$x / $tau))}]
            }
            if {$time > 82.0} {
                set value [expr {$value * (1.0 + [dict get $options drift] * ($time - 82.0) / 20.0)}]
            }
            set supply [expr {$x <= 0 ? 4e-9 : ($step == 100 ? $peak : 14e-6)}]
            puts $channel "${time}e-6 $supply $value"
        }
        close $channel
    }

    if {[dict get $options ramp]} {
        set channel [open [file join $folder powerdown_ramp_window.dat] w]
        puts $channel "start stop\n30e-6 40e-6"
        close $channel
        set channel [open [file join $folder powerdown_ramp.dat] w]
        puts $channel " time supply_current output_current"
        for {set step 0} {$step <= 40} {incr step} {
            puts $channel "${step}e-6 5e-9 1.5e-11"
        }
        close $channel
    }
}

test powerdown-good {asleep currents, wake-up settling and supply ramp} -setup {
    set folder [makeDirectory powerdown_good]
    write_powerdown $folder
} -body {
    set result [figures [post powerdown $folder]]
    list [near [dict get $result asleep_supply_na] 6.0] [near [dict get $result asleep_output_na] 0.02] \
        [near [dict get $result wake_full_code_ua] 8.0 1e-6] \
        [near [dict get $result wake_settle_us] [expr {4 * log(200)}] 2e-3] \
        [near [dict get $result wake_peak_pct] 0.0] [near [dict get $result wake_supply_peak_ua] 20.0] \
        [near [dict get $result ramp_supply_na] 5.0] [near [dict get $result ramp_output_na] 0.015] \
        [near [dict get $result wake_code1_na] 30.0 1e-6] \
        [near [dict get $result wake_code1_settle_us] [expr {2 * log(200)}] 2e-3] \
        [near [dict get $result wake_code1_supply_peak_ua] 16.0]
} -cleanup {
    removeDirectory powerdown_good
} -result {1 1 1 1 1 1 1 1 1 1 1}

test powerdown-overshoot {overshoot and the settling after it} -setup {
    set folder [makeDirectory powerdown_overshoot]
    write_powerdown $folder overshoot 1
} -body {
    set result [figures [post powerdown $folder]]
    list [near [dict get $result wake_peak_pct] 10.0 1e-3] \
        [near [dict get $result wake_settle_us] [expr {5 + 4 * log(20)}] 2e-3] \
        [near [dict get $result wake_code1_peak_pct] 10.0 1e-3] \
        [near [dict get $result wake_code1_settle_us] [expr {5 + 2 * log(20)}] 2e-3]
} -cleanup {
    removeDirectory powerdown_overshoot
} -result {1 1 1 1}

test powerdown-drift {an output still moving at the end reads as the record's length} -setup {
    set folder [makeDirectory powerdown_drift]
    write_powerdown $folder drift 0.004
} -body {
    set text [post powerdown $folder]
    list [near [dict get [figures $text] wake_settle_us] 100.0] [string match "*note: the output of powerdown.dat still moved*" $text]
} -cleanup {
    removeDirectory powerdown_drift
} -result {1 1}

test powerdown-dead {no output after enable is an error} -setup {
    set folder [makeDirectory powerdown_dead]
    write_powerdown $folder final 1e-9
} -body {
    post powerdown $folder
} -cleanup {
    removeDirectory powerdown_dead
} -returnCodes error -match glob -result "*not running*"

test powerdown-codes {asleep points at other codes are an error} -setup {
    set folder [makeDirectory powerdown_codes]
    write_powerdown $folder codes {255 1}
} -body {
    post powerdown $folder
} -cleanup {
    removeDirectory powerdown_codes
} -returnCodes error -match glob -result "*expected 255 and 0*"

test powerdown-no-ramp {a run without the supply ramp's record} -setup {
    set folder [makeDirectory powerdown_no_ramp]
    write_powerdown $folder ramp 0
} -body {
    post powerdown $folder
} -cleanup {
    removeDirectory powerdown_no_ramp
} -returnCodes error -match glob -result "*no data file*powerdown_ramp_window.dat*"

# wake, on records written here: the running point, then the master rising
# with 0.5 us and the feed with 1 us after enable rises at 1 us

proc write_wake {folder {feed 8e-6}} {
    file mkdir $folder
    set channel [open [file join $folder wake_final.dat] w]
    puts $channel "master_voltage feed_current\n0.1 $feed"
    close $channel
    set channel [open [file join $folder wake_edge.dat] w]
    puts $channel "edge stop\n1e-6 56e-6"
    close $channel
    set channel [open [file join $folder wake.dat] w]
    puts $channel " time master_voltage feed_current"
    for {set step 0} {$step <= 5600} {incr step} {
        set time [expr {$step * 0.01}]
        set x [expr {max(0.0, $time - 1.0)}]
        puts $channel "${time}e-6 [expr {0.1 * (1.0 - exp(-$x / 0.5))}] [expr {$feed * (1.0 - exp(-$x))}]"
    }
    close $channel
}

test wake-good {master and feed within 95 % after enable} -setup {
    set folder [makeDirectory wake_good]
    write_wake $folder
} -body {
    set result [figures [post wake $folder]]
    list [near [dict get $result master_settle_us] [expr {0.5 * log(20)}] 1e-2] \
        [near [dict get $result feed_settle_us] [expr {log(20)}] 1e-2] [near [dict get $result feed_ua] 8.0]
} -cleanup {
    removeDirectory wake_good
} -result {1 1 1}

test wake-dead {a running point without feed current is an error} -setup {
    set folder [makeDirectory wake_dead]
    write_wake $folder 1e-9
} -body {
    post wake $folder
} -cleanup {
    removeDirectory wake_dead
} -returnCodes error -match glob -result "*not running*"

test wake-missing {no record} -body {
    post wake [file join $cases absent]
} -returnCodes error -match glob -result "*no data file*"
