#!/usr/bin/env tclsh
# The trim bench: the six-bit trim of the ladder feed, read from the
# reference and the feed alone, and set on the whole circuit at the
# production test's 27 C and 1.2 V.
#
#   1. Every run: trim_block.sp, the reference, start-up and feed loaded by
#      one ladder unit with a 0 V source vil in its drain, as in the model
#      bench, at the run's temperature and supply, with a DC sweep of the
#      trim code 0 to 63. The six trim pins are driven from one swept source
#      through 1 kOhm each, at whole codes. I_L(t) is the current in vil. The
#      figures: the untrimmed I_L(28); the smallest and largest step
#      (I_L(k) - I_L(k-1)) / I_L(28) over k = 1 .. 63, each with its code; the
#      range I_L(0) / I_L(28) and I_L(63) / I_L(28). The sweep is the record
#      trim_block.dat (trim, input_current, and the master voltage v(xref.s2)).
#   2. Only at 27 C and 1.2 V: the whole circuit at full code 255, trim pins
#      at a static word. An operating point at t = 28, beside the block sweep,
#      gives I_out(28); the full code of each t is predicted as
#      I_out(28) I_L(t) / I_L(28), and t* is the code whose prediction is
#      nearest 8.00 uA. A second operating point at t* confirms it, and must
#      agree with its prediction within half a step (trim::agreement: with
#      mismatch the output's gain moves with I_L). error_pct is
#      100 |I_out(t*) / 8.00 uA - 1|, never clamped where t* lands on 0 or 63.
#   3. In the nominal run (no mismatch seed) at 27 C and 1.2 V only: the full
#      code at t* at -40 and 85 C, same supply, and its drift from the 27 C
#      value. Printed, not limited.
#
# Guards on each whole-circuit operating point, as in the ladder bench: a
# point that fell back to a transient, or whose master voltage
# v(xdut.xref.s2) is more than 1 % off the block run's v(xref.s2) at the same
# trim code and temperature (R_S is the same resistor in both, so the
# voltages compare as the currents would), or whose lines sit off v(xdut.vl)
# by more than trim::line_allowance, is taken again once with gmin cut by 2 a
# step; a point still off fails the run.
#
# Run by signoff as a command bench, from the project's root, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP, SIGNOFF_VDD and
# SIGNOFF_SEED (empty in a nominal run) set. Any failed simulation or unread
# record exits non-zero.

# model.tcl brings measure.tcl, and its main runs only when it is the script started
source [file join [file dirname [info script]] model.tcl]

namespace eval trim {}

set trim::codes 64
set trim::untrimmed $::model::untrimmed
set trim::full_code 255
set trim::target 8.00e-6

# the production test's condition, where the trim is set
set trim::production_temperature 27
set trim::production_supply 1.2
# the ends of the temperature range, for the drift of the trimmed current
set trim::extremes {cold -40 hot 85}

# As the ladder bench: direct Newton never converges on the whole circuit,
# so gmin stepping starts at once, 400 iterations a step, gmin cut by 3 a
# step (about 3 s a point at tt, slow and fast on an idle machine; gmin cut
# by 10 took 113 s at fast). A point that fails a guard is taken again with
# gmin cut by 2.
#
# Every point starts afresh. Started from the first point's solution, the
# confirming point was no faster: as the second point of one DC sweep (trim
# 28 then 27) Newton failed at the new code and ngspice restarted it by gmin
# stepping (7.4 s for both against 4.1 s for the first alone), and again at
# every code of a sweep 28 to 24; and with .nodeset of all 253 circuit nodes
# at the first point's values, direct Newton failed too and gmin stepping
# took 5.0 s against 4.6 s from scratch. A fresh point can also run beside
# the cold and hot ones. The block sweep restarts by gmin stepping at about
# 40 of its 64 codes for the same reason (whatever bit changes; ramping the
# bits, itl2 up to 500 or other gmin factors did no better), 6 to 10 s.
set trim::options "noopiter itl1=400 gminfactor=3"
set trim::retake_options "noopiter itl1=400 gminfactor=2"

# the master voltage against the block run's at the same code and temperature
set trim::master_match 0.01

# Largest distance of either line from v(xdut.vl), in V. The holders hold the
# lines at vl within their offsets: without mismatch at most 1.0 mV at
# 27 C, 0.6 mV at -40 C and 2.1 mV at 85 C (tt, slow, fast and the two
# crossings of benches/crossings.toml at 1.2 V), and in 123 runs at 27 C, 1.2 V
# (slow, fast, ff_wcs_27, ss_bcs_27, with 20 or 40 seeds each) 0.4 mV on
# average with a spread (sigma) of 4.1 mV on the out line and 2.9 mV on the
# dump line, 10.8 mV at worst. 20 mV is five sigmas of the out line; dead
# holders sit near 0.65 V, some 500 mV off.
set trim::line_allowance 20e-3

# Largest |I_out(t*) / prediction - 1|, as a share of the sweep's mean step
# (I_L(63) - I_L(0)) / 63 / I_L(t*). Without mismatch the confirmed current
# is within 0.005 steps of its prediction. With mismatch the gain from I_L to
# I_out changes with I_L (in slow seed 5 the whole circuit's I_L at t* = 53
# was within 0.003 % of the block's, and its gain 0.225 % higher than at 28),
# by 0.06 steps in the median of the 123 runs above and 0.41 steps (0.26 %)
# at worst (ff_wcs_27 seed 30, t* = 57), growing with the distance from 28.
# Half a step is where a confirmed current could as well be the neighbouring
# code's, so the check stops there.
set trim::agreement 0.5

# SIGNOFF_SEED is set but empty in a nominal run
proc trim::nominal {} {
    return [expr {![info exists ::env(SIGNOFF_SEED)] || [string trim $::env(SIGNOFF_SEED)] eq ""}]
}

proc trim::at_production {temperature supply} {
    foreach value [list $temperature $supply] {
        if {![string is double -strict $value]} {
            error "the run's condition $temperature C, $supply V is not a number"
        }
    }
    return [expr {abs($temperature - $::trim::production_temperature) < 1e-6
        && abs($supply - $::trim::production_supply) < 1e-6}]
}

# decks

# The six trim pins from one swept source, at whole codes of v(trim_code),
# each through 1 kOhm as model::trim_sources has them; trim_word is the word
# that the pins carry, for the record.
proc trim::bit {value i} {
    set low [expr {1 << $i}]
    set high [expr {2 << $i}]
    return "(floor(($value + 0.5) / $low) - 2 * floor(($value + 0.5) / $high))"
}

proc trim::code_sources {} {
    set lines [list "vtrim trim_code 0 0"]
    set word {}
    for {set i 0} {$i < 6} {incr i} {
        set bit [bit "v(trim_code)" $i]
        lappend lines "btrim$i dt$i 0 v = v(vdd) * $bit" "rtrim$i dt$i trim$i 1k"
        lappend word "[expr {1 << $i}] * $bit"
    }
    lappend lines "bword trim_word 0 v = [join $word { + }]"
    return [join $lines "\n"]
}

# text with model.tcl's static trim sources replaced by others
proc trim::replace_trim {text sources what} {
    set static [model::trim_sources]
    if {[string first $static $text] < 0} {
        error "$what has no trim sources of model::trim_sources to replace"
    }
    return [string map [list $static $sources] $text]
}

# the reference, start-up, feed and load of model::block_deck, without its title and control
proc trim::block_circuit {header netlist sources} {
    set text [model::block_deck $header $netlist]
    set first [string first "\n" $text]
    set last [string first "\n.control" $text]
    if {$first < 0 || $last < $first} {
        error "model::block_deck has no circuit before its .control"
    }
    return [replace_trim [string range $text [expr {$first + 1}] $last] $sources "model::block_deck"]
}

proc trim::block_deck {header netlist} {
    return "moibias trim bench: the reference and feed over the trim codes 0 to 63
[block_circuit $header $netlist [code_sources]]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vtrim 0 [expr {$::trim::codes - 1}] 1
let trim = v(trim_word)
let input_current = i(vil)
let master_voltage = v(xref.s2)
wrdata trim_block.dat trim input_current master_voltage
.endc
.end
"
}

# the block at one static word at other temperatures, for the master guard there
proc trim::block_points_deck {header netlist word temperatures name} {
    set lines {}
    foreach celsius $temperatures {
        lappend lines "option temp=$celsius" "op" \
            "let input = i(vil)" \
            "let master = v(xref.s2)" \
            "echo \"$celsius \$&input \$&master\" >> $name.dat"
    }
    return "moibias trim bench: the reference and feed at trim $word, at [join $temperatures { and }] C
[block_circuit $header $netlist [model::trim_sources $word]]
.control
set num_threads=1
echo \"temperature input_current master_voltage\" > $name.dat
[join $lines "\n"]
.endc
.end
"
}

# the whole circuit of model::circuit at full code, trim pins at a static word
proc trim::point_deck {header netlist top word name options {temperature {}}} {
    set circuit [replace_trim [model::circuit $header $netlist $top] [model::trim_sources $word] "model::circuit"]
    set heat {}
    if {$temperature ne {}} {
        set heat "option temp=$temperature"
    }
    return "moibias trim bench: the whole circuit at full code, trim $word
$circuit
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option $options
$heat
alter vcode dc=$::trim::full_code
op
let output_current = -vload#branch
let master_voltage = v(xdut.xref.s2)
let out_line = v(xdut.out_line)
let dump_line = v(xdut.dump_line)
let vl = v(xdut.vl)
wrdata $name.dat output_current master_voltage out_line dump_line vl
.endc
.end
"
}

# records

# The block sweep: codes 0 to 63 in order, each once, every current positive.
proc trim::read_block {path} {
    set table [measure::read_table $path]
    set codes [measure::column $table trim]
    set currents [measure::column $table input_current]
    set masters [measure::column $table master_voltage]
    measure::check_codes $codes $::trim::codes
    if {[llength $codes] != $::trim::codes} {
        error "$path: [llength $codes] rows for $::trim::codes codes"
    }
    set index 0
    foreach code $codes current $currents {
        if {round($code) != $index} {
            error "$path: code [expr {round($code)}] in place $index"
        }
        if {!($current > 0)} {
            error "$path: input current [format %.4g $current] A at code $index is not positive"
        }
        incr index
    }
    return [dict create trim [lmap code $codes {expr {round($code)}}] input_current $currents \
        master_voltage $masters]
}

# one operating point's record: a single row
set trim::point_columns {output_current master_voltage out_line dump_line vl}
proc trim::read_point {path} {
    set table [measure::read_table $path]
    set point [dict create]
    foreach name $::trim::point_columns {
        set values [measure::column $table $name]
        if {[llength $values] != 1} {
            error "$path: [llength $values] rows, expected one operating point"
        }
        dict set point $name [lindex $values 0]
    }
    return $point
}

# measurements

# The steps (I(k) - I(k-1)) / reference in percent over k = 1 .. N-1 of the
# currents of codes 0 .. N-1: the smallest and the largest, each with its
# code k; the first code wins a tie.
proc trim::steps {currents reference} {
    if {[llength $currents] < 2} {
        error "steps: [llength $currents] currents, at least 2 needed"
    }
    if {![string is double -strict $reference] || !($reference > 0)} {
        error "steps: reference current $reference is not positive"
    }
    set low {}
    set high {}
    for {set k 1} {$k < [llength $currents]} {incr k} {
        set step [expr {([lindex $currents $k] - [lindex $currents [expr {$k - 1}]]) / $reference * 100.0}]
        if {$low eq {} || $step < [lindex $low 0]} {
            set low [list $step $k]
        }
        if {$high eq {} || $step > [lindex $high 0]} {
            set high [list $step $k]
        }
    }
    return [concat $low $high]
}

# The code t whose predicted full code I_full I(t) / I(untrimmed) is
# nearest the target, with that prediction; of two equally near the lower
# code wins. A target outside the range gives an end code.
proc trim::choose {currents untrimmed full target} {
    if {[llength $currents] == 0} {
        error "choose: no currents"
    }
    if {$untrimmed < 0 || $untrimmed >= [llength $currents]} {
        error "choose: no current at the untrimmed code $untrimmed"
    }
    set reference [lindex $currents $untrimmed]
    if {!($reference > 0)} {
        error "choose: untrimmed current $reference is not positive"
    }
    if {!($full > 0)} {
        error "choose: untrimmed full code $full is not positive"
    }
    set best {}
    set code 0
    foreach current $currents {
        set prediction [expr {$full * $current / $reference}]
        set distance [expr {abs($prediction - $target)}]
        if {$best eq {} || $distance < [lindex $best 2]} {
            set best [list $code $prediction $distance]
        }
        incr code
    }
    return [lrange $best 0 1]
}

# signed error of a current against the target, in percent
proc trim::error_pct {current target} {
    if {!($target > 0)} {
        error "target $target is not positive"
    }
    return [expr {($current / $target - 1.0) * 100.0}]
}

# The mean step of the currents of codes 0 .. N-1, (I(N-1) - I(0)) / (N-1),
# relative to I(code). A single step may be negative where mismatch makes
# the trim non-monotonic; the mean step is positive in any trim that works.
proc trim::mean_step {currents code} {
    set last [expr {[llength $currents] - 1}]
    if {$last < 1 || $code < 0 || $code > $last} {
        error "mean step: no code $code among [llength $currents] currents"
    }
    set current [lindex $currents $code]
    if {!($current > 0)} {
        error "mean step: current $current at code $code is not positive"
    }
    set step [expr {([lindex $currents end] - [lindex $currents 0]) / double($last) / $current}]
    if {!($step > 0)} {
        error "mean step: the current does not rise over the codes"
    }
    return $step
}

# The confirmed current against its prediction, in steps; more than share of
# a step apart is an error.
proc trim::check_prediction {prediction confirmed step share} {
    if {!($prediction > 0) || !($step > 0)} {
        error "prediction [format %.4g $prediction] A with a step of $step: nothing to confirm"
    }
    set apart [expr {abs($confirmed / $prediction - 1.0) / $step}]
    if {$apart > $share} {
        error "the confirmed full code [format %.5g [expr {$confirmed * 1e6}]] uA is [format %.3f $apart] steps off its prediction [format %.5g [expr {$prediction * 1e6}]] uA (at most $share)"
    }
    return $apart
}

# What is wrong with a whole-circuit operating point, as a list of reasons:
# a fallback to a transient, a master voltage off the block run's, or a line
# off vl.
proc trim::point_faults {point master fallbacks} {
    set faults {}
    if {$fallbacks > 0} {
        lappend faults "it fell back to a transient operating point"
    }
    if {!($master > 0)} {
        error "the block run's master voltage $master V is not positive"
    }
    set voltage [dict get $point master_voltage]
    if {abs($voltage / $master - 1.0) > $::trim::master_match} {
        lappend faults [format "its master voltage %.4g V is %.2f %% off the block run's %.4g V" \
            $voltage [expr {100.0 * ($voltage / $master - 1.0)}] $master]
    }
    set vl [dict get $point vl]
    foreach name {out_line dump_line} {
        set off [expr {[dict get $point $name] - $vl}]
        if {abs($off) > $::trim::line_allowance} {
            lappend faults [format "its %s is %.2f mV off vl (allowed %.2f mV)" \
                $name [expr {$off * 1e3}] [expr {$::trim::line_allowance * 1e3}]]
        }
    }
    return $faults
}

# largest distance of either line from vl
proc trim::line_offset {point} {
    set vl [dict get $point vl]
    return [expr {max(abs([dict get $point out_line] - $vl), abs([dict get $point dump_line] - $vl))}]
}

proc trim::figure {name value {format %.6g}} {
    model::figure $name $value $format
}

# Run and guard

# A whole-circuit point already run as NAME.sp: read, check against the
# block's master voltage, and taken again once where it is off.
proc trim::guarded_point {folder header netlist top word name master {temperature {}}} {
    set point [read_point [file join $folder $name.dat]]
    set faults [point_faults $point $master [measure::count_fallbacks [file join $folder $name.log]]]
    set retaken 0
    if {[llength $faults] > 0} {
        puts "note: the point at trim $word[expr {$temperature eq {} ? {} : ", $temperature C"}] is taken again: [join $faults {; }]"
        set again ${name}_again
        write [file join $folder $again.sp] [point_deck $header $netlist $top $word $again $::trim::retake_options $temperature]
        model::run $folder $again.sp
        set point [read_point [file join $folder $again.dat]]
        set faults [point_faults $point $master [measure::count_fallbacks [file join $folder $again.log]]]
        if {[llength $faults] > 0} {
            error "the whole circuit at trim $word, taken again: [join $faults {; }]"
        }
        set retaken 1
    }
    dict set point retaken $retaken
    return $point
}

proc trim::write {path text} {
    model::write $path $text
}

proc trim::main {} {
    lassign [model::run_settings] header netlist folder temperature supply top
    set production [at_production $temperature $supply]
    set untrimmed $::trim::untrimmed

    # 1, and 2's first point beside it
    write [file join $folder trim_block.sp] [block_deck $header $netlist]
    if {$production} {
        write [file join $folder trim_untrimmed.sp] \
            [point_deck $header $netlist $top $untrimmed trim_untrimmed $::trim::options]
        model::run_side_by_side $folder {trim_block.sp trim_untrimmed.sp}
    } else {
        model::run $folder trim_block.sp
    }
    set block [read_block [file join $folder trim_block.dat]]
    set currents [dict get $block input_current]
    set masters [dict get $block master_voltage]
    set reference [lindex $currents $untrimmed]
    lassign [steps $currents $reference] step_min step_min_code step_max step_max_code
    figure untrimmed_input_ua [expr {$reference * 1e6}]
    figure step_min_pct $step_min %.4f
    figure step_min_code $step_min_code %d
    figure step_max_pct $step_max %.4f
    figure step_max_code $step_max_code %d
    figure range_low [expr {[lindex $currents 0] / $reference}] %.4f
    figure range_high [expr {[lindex $currents end] / $reference}] %.4f
    if {!$production} {
        puts "note: the trim is set only at the production test's $::trim::production_temperature C and $::trim::production_supply V; at $temperature C, $supply V the bench reads the trim steps from the reference and feed alone"
        return
    }

    # 2: the untrimmed full code, the choice, and its confirmation
    set first [guarded_point $folder $header $netlist $top $untrimmed trim_untrimmed [lindex $masters $untrimmed]]
    set full [dict get $first output_current]
    lassign [choose $currents $untrimmed $full $::trim::target] chosen prediction
    set decks {}
    if {$chosen != $untrimmed} {
        write [file join $folder trim_confirm.sp] \
            [point_deck $header $netlist $top $chosen trim_confirm $::trim::options]
        lappend decks trim_confirm.sp
    }
    # 3: the drift of the trimmed current over temperature, nominal run only
    set drift [nominal]
    if {$drift} {
        write [file join $folder trim_extremes_block.sp] \
            [block_points_deck $header $netlist $chosen [dict values $::trim::extremes] trim_extremes_block]
        lappend decks trim_extremes_block.sp
        foreach {end celsius} $::trim::extremes {
            write [file join $folder trim_$end.sp] \
                [point_deck $header $netlist $top $chosen trim_$end $::trim::options $celsius]
            lappend decks trim_$end.sp
        }
    }
    if {[llength $decks] > 0} {
        model::run_side_by_side $folder $decks
    }
    if {$chosen != $untrimmed} {
        set confirmed [guarded_point $folder $header $netlist $top $chosen trim_confirm [lindex $masters $chosen]]
    } else {
        set confirmed $first
    }
    set trimmed [dict get $confirmed output_current]
    set step [mean_step $currents $chosen]
    set apart [check_prediction $prediction $trimmed $step $::trim::agreement]
    set signed [error_pct $trimmed $::trim::target]

    figure untrimmed_full_code_ua [expr {$full * 1e6}]
    figure trim_code $chosen %d
    figure predicted_full_code_ua [expr {$prediction * 1e6}]
    figure full_code_ua [expr {$trimmed * 1e6}]
    figure prediction_error_steps $apart %.4f
    figure prediction_error_pct [expr {100.0 * ($trimmed / $prediction - 1.0)}] %.4f
    figure error_signed_pct $signed %.4f
    figure error_pct [expr {abs($signed)}] %.4f
    figure line_offset_mv [expr {1e3 * max([line_offset $first], [line_offset $confirmed])}] %.3f
    figure retaken_points [expr {[dict get $first retaken] + ($chosen != $untrimmed ? [dict get $confirmed retaken] : 0)}] %d
    if {$chosen == 0 || $chosen == $::trim::codes - 1} {
        puts "note: the trim code landed on the end of its range, $chosen"
    }

    if {$drift} {
        set ends [measure::read_table [file join $folder trim_extremes_block.dat]]
        foreach {end celsius} $::trim::extremes {
            set master {}
            foreach t [measure::column $ends temperature] m [measure::column $ends master_voltage] {
                if {$t == $celsius} {
                    set master $m
                }
            }
            if {$master eq {}} {
                error "trim_extremes_block.dat has no reading at $celsius C"
            }
            set point [guarded_point $folder $header $netlist $top $chosen trim_$end $master $celsius]
            set current [dict get $point output_current]
            figure full_code_${end}_ua [expr {$current * 1e6}]
            figure drift_${end}_pct [expr {100.0 * ($current / $trimmed - 1.0)}] %.3f
            figure line_offset_${end}_mv [expr {1e3 * [line_offset $point]}] %.3f
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {trim::main} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
