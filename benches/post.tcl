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

proc post::steps {folder name codes} {
    set steps [load $folder ${name}_steps.dat]
    set wave [load $folder $name.dat]
    set times [measure::column $wave time]
    set output [measure::column $wave output_current]
    set results [dict create]
    foreach code [measure::column $steps code] start [measure::column $steps start] \
            stop [measure::column $steps stop] {
        dict set results [expr {int($code)}] [measure::window_mean $times $output $start $stop]
    }
    foreach code $codes {
        if {![dict exists $results $code]} {
            error "${name}_steps.dat has no step for code $code"
        }
    }
    return $results
}

proc post::branch_figures {codes currents} {
    foreach code $codes current $currents {
        if {$current < $::post::running_floor} {
            error "code $code gives [format %.3g $current] A: the circuit is not running"
        }
        figure iout_code${code}_na [expr {$current * 1e9}]
    }
    figure ratio_error [measure::ratio_error $currents]
}

# least feed current of a running reference: I_L is 4 I_M, 5.4 uA or more
set post::wake_running_floor 1e-6

# largest summed distance of the two lines from their place at code 1: a
# fixed part in V and a part in V per A of output current
set post::line_tolerance {3e-3 1.5e3}

proc post::ladder {folder} {
    set table [load $folder ladder.dat]
    set discarded [lindex [measure::column [load $folder ladder_discarded.dat] discarded] 0]
    set fallbacks [measure::count_fallbacks [file join $folder run.log]]
    if {$fallbacks > $discarded} {
        error "$fallbacks operating points fell back to a transient, and the bench discarded only $discarded"
    }
    set steps [lmap step [measure::column $table step] {expr {round($step)}}]
    if {$steps ne {0 1 2 3 4 5 6 7}} {
        error "ladder.dat holds steps $steps, expected 0 to 7"
    }
    set output [measure::column $table output_current]
    set master [lindex [measure::column $table master_current] 0]
    if {$master < 0.3e-6} {
        error "master current [format %.3g $master] A: the reference is not running"
    }

    set out_line [measure::column $table out_line]
    set dump_line [measure::column $table dump_line]
    lassign $::post::line_tolerance fixed slope
    foreach step [lrange $steps 1 end] current [lrange $output 1 end] out [lrange $out_line 1 end] \
            dump [lrange $dump_line 1 end] {
        set deviation [expr {abs($out - [lindex $out_line 0]) + abs($dump - [lindex $dump_line 0])}]
        set allowed [expr {$fixed + $slope * $current}]
        if {$deviation > $allowed} {
            error "step $step: the lines are [format %.1f [expr {1e3 * $deviation}]] mV off their place at code 1, over the [format %.1f [expr {1e3 * $allowed}]] mV allowed"
        }
    }
    branch_figures {1 2 4 8 16 32 64 128} $output
}

proc post::ladder_transient {folder} {
    set codes {1 2 4 8 16 32 64 128}
    set results [steps $folder ladder_transient $codes]
    branch_figures $codes [lmap code $codes {dict get $results $code}]
}

# code steps of the top bench whose settling is printed, from_to
set post::settling_steps {0_255 255_1 0_1}

proc post::top {folder} {
    set steps [load $folder top_steps.dat]
    set wave [load $folder top.dat]
    set times [measure::column $wave time]
    set output [measure::column $wave output_current]
    set supply [measure::column $wave supply_current]
    set lgate [measure::column $wave lgate]
    set vl [measure::column $wave vl]

    # segments in order; each starts 1 us after the window of the one before
    set segments {}
    set edge 0.0
    foreach code [measure::column $steps code] start [measure::column $steps start] \
            stop [measure::column $steps stop] {
        set code [expr {int($code)}]
        set mean [measure::window_mean $times $output $start $stop]
        lappend segments [dict create code $code edge $edge start $start stop $stop mean $mean]
        set edge [expr {$stop + 1e-6}]
    }

    # the last window of each code gives its current
    set results [dict create]
    set quiescent 0.0
    set code0 {}
    foreach segment $segments {
        dict with segment {
            dict set results $code $mean
            set quiescent [expr {max($quiescent, [measure::window_mean $times $supply $start $stop])}]
            if {$code == 0} {
                set code0 [expr {$code0 eq {} ? $mean : max($code0, $mean)}]
            }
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
    set window [list [dict get [lindex $segments end] start] [dict get [lindex $segments end] stop]]

    foreach code {1 2 4 8 16 32 64 128 255} {
        figure iout_code${code}_na [expr {[dict get $results $code] * 1e9}]
    }
    figure code0_na [expr {$code0 * 1e9}] %.4f
    figure lgate_v [measure::window_mean $times $lgate {*}$window] %.4f
    figure vl_v [measure::window_mean $times $vl {*}$window] %.4f
    figure full_code_ua [expr {$full * 1e6}]
    figure weight_error_pct [measure::weight_error_pct $full [lmap code {1 2 4 8 16 32 64 128} {dict get $results $code}]]
    figure quiescent_ua [expr {$quiescent * 1e6}]

    # settling after power-up and after the code steps
    set found [dict create]
    set previous {}
    foreach segment $segments {
        set code [dict get $segment code]
        if {$previous eq {}} {
            set name powerup
        } else {
            set name ${previous}_$code
        }
        set previous $code
        if {$name ne "powerup" && $name ni $::post::settling_steps} {
            continue
        }
        # against the last window of the same code; a window of its own that
        # differs from it by over 0.1 % had not settled
        dict with segment {
            set final [dict get $results $code]
            lassign [measure::step_response $times $output $edge $stop $final 0.005] settle peak
            if {abs($mean / $final - 1.0) > 1e-3} {
                set settle [expr {$stop - $edge}]
            }
        }
        dict set found $name 1
        figure settle_${name}_us [expr {$settle * 1e6}] %.2f
        if {$name ne "powerup"} {
            figure peak_${name}_pct $peak %.2f
        }
    }
    foreach name [concat powerup $::post::settling_steps] {
        if {![dict exists $found $name]} {
            error "top_steps.dat has no step $name"
        }
    }

    # a trim step of one code while running at code 255
    set trim [load $folder top_trim.dat]
    set edge [lindex [measure::column $trim edge] 0]
    set start [lindex [measure::column $trim start] 0]
    set stop [lindex [measure::column $trim stop] 0]
    set final [measure::window_mean $times $output $start $stop]
    set settle [lindex [measure::step_response $times $output $edge $stop $final 0.005] 0]
    set master [measure::column $wave master_voltage]
    set master_final [measure::window_mean $times $master $start $stop]
    figure trim_step_change_pct [expr {($final / $full - 1.0) * 100.0}] %.3f
    figure trim_step_glitch_pct [measure::largest_deviation_pct $times $output $edge $stop $final] %.2f
    figure trim_step_settle_us [expr {$settle * 1e6}] %.2f
    figure trim_step_master_glitch_pct [measure::largest_deviation_pct $times $master $edge $stop $master_final] %.2f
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

# A start that has not completed by the end of the record reads as the
# record's length, a lower bound, so the record must run past the 50 us
# that a start-up may take.
set post::startup_record 55e-6

proc post::startup {folder} {
    set running [lindex [measure::column [load $folder startup_final.dat] running_current] 0]
    set wave [load $folder startup.dat]
    set times [measure::column $wave time]
    set master [measure::column $wave master_current]
    set drive [measure::column $wave kick_drive]
    set completed [measure::start_completed [lindex $master end] $running [lindex $drive end]]
    figure im_ua [expr {$running * 1e6}]
    if {$completed} {
        figure settle_us [expr {[measure::settle_time $times $master $running 0.05] * 1e6}]
        return
    }
    set end [lindex $times end]
    if {$end < $::post::startup_record} {
        error "the start did not complete, and the record ends at [format %.3g $end] s, too early to read that as a miss"
    }
    puts [format "note: the master current ended at %.4g A against %.4g A running, with %.1f mV of gate drive on the injector, so the start did not complete and settle_us is the record's length" \
        [lindex $master end] $running [expr {1e3 * [lindex $drive end]}]]
    figure settle_us [expr {$end * 1e6}]
}

# power-down: both currents asleep at full code and at code 0, the output
# after enable rises with the supply up, and a supply ramp with enable low
proc post::powerdown {folder} {
    set asleep [load $folder powerdown_asleep.dat]
    set codes [lmap code [measure::column $asleep code] {expr {round($code)}}]
    if {$codes ne {255 0}} {
        error "powerdown_asleep.dat holds codes $codes, expected 255 and 0"
    }
    figure asleep_supply_na [expr {[measure::largest_magnitude [measure::column $asleep supply_current]] * 1e9}] %.4f
    figure asleep_output_na [expr {[measure::largest_magnitude [measure::column $asleep output_current]] * 1e9}] %.4f

    set wake [load $folder powerdown_wake.dat]
    set edge [lindex [measure::column $wake edge] 0]
    set start [lindex [measure::column $wake start] 0]
    set stop [lindex [measure::column $wake stop] 0]
    foreach {name record floor} {wake powerdown.dat 1e-7 wake_code1 powerdown_code1.dat 5e-9} {
        set wave [load $folder $record]
        set times [measure::column $wave time]
        set output [measure::column $wave output_current]
        set supply [measure::column $wave supply_current]
        set final [measure::window_mean $times $output $start $stop]
        if {$final < $floor} {
            error "$record ends at [format %.3g $final] A after enable rose: the circuit is not running"
        }
        lassign [measure::step_response $times $output $edge $stop $final 0.005] settle peak
        # a window of the same length before the last one that differs from it
        # by over 0.1 % had not settled, and the settling time is the record's
        set width [expr {$stop - $start}]
        set earlier [measure::window_mean $times $output [expr {$start - $width}] $start]
        if {abs($earlier / $final - 1.0) > 1e-3} {
            puts [format "note: the output of $record still moved by %.3f %% over the last two windows, so ${name}_settle_us is the record's length" \
                [expr {($final / $earlier - 1.0) * 100.0}]]
            set settle [expr {$stop - $edge}]
        }
        if {$name eq "wake"} {
            figure wake_full_code_ua [expr {$final * 1e6}]
        } else {
            figure wake_code1_na [expr {$final * 1e9}]
        }
        figure ${name}_settle_us [expr {$settle * 1e6}] %.2f
        figure ${name}_peak_pct $peak %.2f
        figure ${name}_supply_peak_ua [expr {[measure::largest_magnitude [lmap t $times v $supply {expr {$t > $edge ? $v : 0.0}}]] * 1e6}] %.3f
    }

    set window [load $folder powerdown_ramp_window.dat]
    set start [lindex [measure::column $window start] 0]
    set stop [lindex [measure::column $window stop] 0]
    set ramp [load $folder powerdown_ramp.dat]
    set times [measure::column $ramp time]
    figure ramp_supply_na [expr {[measure::window_mean $times [measure::column $ramp supply_current] $start $stop] * 1e9}] %.4f
    figure ramp_output_na [expr {[measure::window_mean $times [measure::column $ramp output_current] $start $stop] * 1e9}] %.4f
}

# wake-up: the master after enable rises with the supply up, against the
# running state of the same sample
proc post::wake {folder} {
    set final [load $folder wake_final.dat]
    set running [lindex [measure::column $final master_voltage] 0]
    set feed [lindex [measure::column $final feed_current] 0]
    if {$feed < $::post::wake_running_floor} {
        error "the running operating point feeds [format %.3g $feed] A: the reference is not running"
    }
    set edges [load $folder wake_edge.dat]
    set edge [lindex [measure::column $edges edge] 0]
    set stop [lindex [measure::column $edges stop] 0]
    set wave [load $folder wake.dat]
    set times [measure::column $wave time]
    lassign [measure::step_response $times [measure::column $wave master_voltage] $edge $stop $running 0.05] settle
    lassign [measure::step_response $times [measure::column $wave feed_current] $edge $stop $feed 0.05] feed_settle
    figure feed_ua [expr {$feed * 1e6}]
    figure master_settle_us [expr {$settle * 1e6}] %.2f
    figure feed_settle_us [expr {$feed_settle * 1e6}] %.2f
}

proc post::supply {folder} {
    set table [load $folder supply.dat]
    set supplies [measure::column $table supply]
    if {[llength $supplies] != 3 || abs([lindex $supplies 1] - 1.08) > 1e-6
            || abs([lindex $supplies 2] - 1.32) > 1e-6} {
        error "supply.dat holds supplies $supplies, expected the corner's, 1.08 and 1.32 V"
    }
    foreach current [measure::column $table master_current] drive [measure::column $table kick_drive] {
        measure::check_running $current $drive
    }
    set currents [measure::column $table master_current]
    figure im_ua [expr {[lindex $currents 0] * 1e6}]
    figure shift_pct [measure::shift_pct [lindex $currents 1] [lindex $currents 2]]
}

proc post::loop {folder} {
    set checks [load $folder loop_checks.dat]
    set codes [lmap c [measure::column $checks code] {expr {int($c)}}]
    if {$codes ne {1 2 16 128 254 255}} {
        error "loop_checks.dat holds codes $codes, expected 1 2 16 128 254 255"
    }
    foreach code $codes line [measure::column $checks line_error] drain [measure::column $checks drain_error] {
        if {$line > 0.04} {
            error "code $code: the lines are [format %.3f $line] V off vl, so the holders are not holding"
        }
        if {$drain > 0.01} {
            error "code $code: the output drain is [format %.3f $drain] V off out_line"
        }
    }

    set worst [dict create]
    foreach loop {out dump casc buffer} {
        foreach code $codes {
            set table [load $folder loop_${code}_$loop.dat]
            lassign [measure::phase_margin [measure::column $table frequency] \
                [measure::column $table gain_db] [measure::column $table phase_deg]] margin
            if {![dict exists $worst $loop] || $margin < [dict get $worst $loop]} {
                dict set worst $loop $margin
            }
        }
        figure pm_${loop}_deg [dict get $worst $loop] %.2f
    }
    figure phase_margin_deg [tcl::mathfunc::min {*}[dict values $worst]] %.2f
}

# trim codes of the sweep, and the untrimmed one
set post::trim_codes 64
set post::untrimmed 28

# Largest distance of either line from vl at any trim code. The holders'
# offsets reach 2.3 mV (the dump line at fast), and a transient operating
# point that stopped short left the lines 5 to 35 mV off in the ladder bench.
set post::trim_line_allowance 4e-3

proc post::trim_sweep {folder} {
    set table [load $folder trim_sweep.dat]
    set codes [measure::column $table v-sweep]
    measure::check_codes $codes $::post::trim_codes
    if {[llength $codes] != $::post::trim_codes} {
        error "trim_sweep.dat holds [llength $codes] codes, expected 0 to [expr {$::post::trim_codes - 1}] once each"
    }
    set codes [lmap code $codes {expr {round($code)}}]
    set fallbacks [measure::count_fallbacks [file join $folder run.log]]
    if {$fallbacks > 0} {
        error "$fallbacks operating points fell back to a transient"
    }

    set output [measure::column $table output_current]
    set vl [measure::column $table vl]
    set offsets {}
    foreach line {out_line dump_line} {
        lassign [measure::largest_offset $codes [measure::column $table $line] $vl] offset code
        if {$offset > $::post::trim_line_allowance} {
            error "trim code $code: $line is [format %.2f [expr {$offset * 1e3}]] mV off vl, over the [format %.2f [expr {$::post::trim_line_allowance * 1e3}]] mV allowed"
        }
        lappend offsets $line $offset
    }
    set first [lindex $output [lsearch -exact $codes 0]]
    if {$first < 1e-7} {
        error "full-code current [format %.3g $first] A at trim code 0: the circuit is not running"
    }

    set untrimmed [lindex $output [lsearch -exact $codes $::post::untrimmed]]
    lassign [measure::trim_steps $codes $output $untrimmed] smallest smallest_code largest largest_code
    figure full_code_t0_ua [expr {$first * 1e6}]
    figure full_code_t${::post::untrimmed}_ua [expr {$untrimmed * 1e6}]
    figure full_code_t63_ua [expr {[lindex $output [lsearch -exact $codes 63]] * 1e6}]
    figure step_min_pct $smallest %.4f
    figure step_min_code $smallest_code %d
    figure step_max_pct $largest %.4f
    figure step_max_code $largest_code %d
    foreach {line offset} $offsets {
        figure ${line}_offset_mv [expr {$offset * 1e3}] %.3f
    }
}

# the devices that the saturation bench reads, by set
set post::saturation_sets {
    feed {feed_unit feed_cascode tap_unit tap_cascode buffer_tail buffer_tail_cascode}
    reference {reference_p1 reference_p2 reference_pc1 reference_pc2 reference_m1 reference_nc1
        reference_m2 reference_nc2}
    amp_cascode {amp_out_cascode amp_dump_cascode amp_casc_cascode}
}

# the worst margin of each set, and of the supply-rejecting devices (feed and
# reference) together, in mV; the worst device and code as a note
proc post::saturation {folder} {
    set table [load $folder saturation.dat]
    set codes [lmap code [measure::column $table code] {expr {round($code)}}]
    if {$codes ne {1 255}} {
        error "saturation.dat holds codes $codes, expected 1 and 255"
    }
    set supply {}
    foreach {set devices} $::post::saturation_sets {
        lassign [measure::saturation_margin $table $devices] margin device code
        figure ${set}_margin_mv [expr {$margin * 1e3}] %.1f
        if {$set in {feed reference}} {
            lappend supply $devices
        }
    }
    lassign [measure::saturation_margin $table [concat {*}$supply]] margin device code
    figure margin_mv [expr {$margin * 1e3}] %.1f
    puts "note: the worst supply-rejecting device is $device at code $code"
}

proc post::main {arguments} {
    lassign $arguments bench folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    if {$bench ni {ladder ladder_transient top compliance startup supply loop saturation trim_sweep powerdown wake}} {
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
