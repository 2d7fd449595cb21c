#!/usr/bin/env tclsh
# Figures from the data files that a bench deck leaves in its run folder.
# Usage: tclsh benches/post.tcl BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
# Any missing or unreadable record is an error, and the run then fails.

source [file join [file dirname [info script]] measure.tcl]

namespace eval post {}

proc post::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

proc post::load {folder name} {
    return [measure::read_table [file join $folder $name]]
}

# least current that shows the circuit runs; the lowest branch is about 20 nA
set post::running_floor 2e-9

proc post::ladder {folder} {
    set table [load $folder ladder.dat]
    set codes [measure::column $table code]
    set currents [measure::column $table iout]
    set expected {1 2 4 8 16 32 64 128}
    if {[lmap c $codes {expr {int($c)}}] ne $expected} {
        error "ladder.dat holds codes $codes, expected $expected"
    }
    foreach code $codes current $currents {
        if {$current < $::post::running_floor} {
            error "code [expr {int($code)}] gives [format %.3g $current] A: the circuit is not running"
        }
        figure iout_code[expr {int($code)}]_na [expr {$current * 1e9}]
    }
    figure ratio_error [measure::ratio_error $currents]
}

proc post::top {folder} {
    set steps [load $folder top_steps.dat]
    set wave [load $folder top.dat]
    set times [measure::column $wave time]
    set supply [measure::column $wave supply_current]
    set output [measure::column $wave output_current]
    set lgate [measure::column $wave lgate]
    set vl [measure::column $wave vl]

    set results [dict create]
    set quiescent 0.0
    foreach code [measure::column $steps code] start [measure::column $steps start] \
            stop [measure::column $steps stop] {
        set code [expr {int($code)}]
        dict set results $code [measure::window_mean $times $output $start $stop]
        set quiescent [expr {max($quiescent, [measure::window_mean $times $supply $start $stop])}]
        if {$code == 255} {
            set window [list $start $stop]
        }
    }
    foreach code {0 1 2 4 8 16 32 64 128 255} {
        if {![dict exists $results $code]} {
            error "top_steps.dat has no step for code $code"
        }
    }

    set full [dict get $results 255]
    if {$full < 1e-7} {
        error "full-code current [format %.3g $full] A: the circuit is not running"
    }
    set onehot [lmap code {1 2 4 8 16 32 64 128} {dict get $results $code}]
    foreach code {0 1 2} {
        figure iout_code${code}_na [expr {[dict get $results $code] * 1e9}]
    }
    figure lgate_v [measure::window_mean $times $lgate {*}$window] %.4f
    figure vl_v [measure::window_mean $times $vl {*}$window] %.4f
    figure full_code_ua [expr {$full * 1e6}]
    figure weight_error_pct [measure::weight_error_pct $full $onehot]
    figure quiescent_ua [expr {$quiescent * 1e6}]
}

proc post::compliance {folder} {
    set supply [measure::column [load $folder compliance_supply.dat] vdd]
    set vdd [lindex $supply 0]
    set table [load $folder compliance.dat]
    set volts [measure::column $table output_voltage]
    set currents [measure::column $table output_current]
    set reference [measure::interpolate $volts $currents [expr {$vdd / 2.0}]]
    if {$reference < 1e-7} {
        error "full-code current [format %.3g $reference] A: the circuit is not running"
    }
    figure iout_ua [expr {$reference * 1e6}]
    figure error_pct [measure::compliance_error_pct $volts $currents 0.3 $vdd [expr {$vdd / 2.0}]]
}

proc post::startup {folder} {
    set running [lindex [measure::column [load $folder startup_final.dat] running_current] 0]
    set wave [load $folder startup.dat]
    set times [measure::column $wave time]
    set master [measure::column $wave master_current]
    set injector [measure::column $wave injector_current]
    measure::check_running [lindex $master end] $running [lindex $injector end]
    figure im_ua [expr {$running * 1e6}]
    figure settle_us [expr {[measure::settle_time $times $master $running 0.05] * 1e6}]
}

proc post::supply {folder} {
    set table [load $folder supply.dat]
    set supplies [measure::column $table supply]
    if {[llength $supplies] != 3 || abs([lindex $supplies 1] - 1.08) > 1e-6
            || abs([lindex $supplies 2] - 1.32) > 1e-6} {
        error "supply.dat holds supplies $supplies, expected the corner's, 1.08 and 1.32 V"
    }
    foreach current [measure::column $table master_current] running [measure::column $table running_current] \
            injector [measure::column $table injector_current] {
        measure::check_running $current $running $injector 0.3e-6 0.01
    }
    set currents [measure::column $table master_current]
    figure im_ua [expr {[lindex $currents 0] * 1e6}]
    figure shift_pct [measure::shift_pct [lindex $currents 1] [lindex $currents 2]]
}

proc post::main {arguments} {
    lassign $arguments bench folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {$bench ni {ladder top compliance startup supply}} {
        error "unknown bench '$bench'"
    }
    $bench $folder
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {post::main $argv} message]} {
        puts stderr "post: $message"
        exit 1
    }
}
