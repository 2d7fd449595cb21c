package provide measure 1.0

namespace eval measure {}

# table files
#
# A table is whitespace-separated numbers under one header line of column
# names, as ngspice's wrdata writes with wr_singlescale and wr_vecnames.
# Anything else is an error, so a bench that lost its data never passes.

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set header {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {$header eq {}} {
            set header $line
            foreach name $header {
                if {[string is double -strict $name]} {
                    error "$path: line $number has no column names"
                }
            }
            continue
        }
        if {[llength $line] != [llength $header]} {
            error "$path: line $number has [llength $line] fields, expected [llength $header]"
        }
        foreach field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path: line $number has a field that is not a number: $field"
            }
        }
        lappend rows $line
    }
    if {$header eq {}} {
        error "$path: empty"
    }
    if {[llength $rows] == 0} {
        error "$path: header but no data"
    }

    set table [dict create]
    set index 0
    foreach name $header {
        set column {}
        foreach row $rows {
            lappend column [lindex $row $index]
        }
        dict set table $name $column
        incr index
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# window average
#
# Time-weighted mean of a sampled waveform between t0 and t1, trapezoidal,
# with the ends interpolated. The window must lie inside the record.

proc measure::interpolate {xs ys x} {
    set count [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the record [lindex $xs 0] .. [lindex $xs end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys 0]
}

proc measure::window_mean {times values t0 t1} {
    if {$t1 <= $t0} {
        error "empty window $t0 .. $t1"
    }
    set points [list [list $t0 [interpolate $times $values $t0]]]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $t1 [interpolate $times $values $t1]]

    set area 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] ta va
        lassign [lindex $points $i] tb vb
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# ladder ratio
#
# currents are the output currents of the one-hot codes 1, 2, 4, ... in bit
# order. The figure is the largest |I(k+1)/I(k) - 2| of neighbours.

proc measure::ratio_error {currents} {
    if {[llength $currents] < 2} {
        error "need at least two branch currents, got [llength $currents]"
    }
    foreach current $currents {
        if {$current <= 0} {
            error "branch current $current is not positive"
        }
    }
    set worst 0.0
    for {set k 1} {$k < [llength $currents]} {incr k} {
        set ratio [expr {[lindex $currents $k] / [lindex $currents [expr {$k - 1}]]}]
        set worst [expr {max($worst, abs($ratio - 2.0))}]
    }
    return $worst
}

# binary weights
#
# Each one-hot code k against its share 2^k/(2^n - 1) of the full-code
# current, in percent, worst of all bits.

proc measure::weight_error_pct {full onehot} {
    if {$full <= 0} {
        error "full-code current $full is not positive"
    }
    set bits [llength $onehot]
    if {$bits == 0} {
        error "no one-hot currents"
    }
    set codes [expr {(1 << $bits) - 1}]
    set worst 0.0
    set bit 0
    foreach current $onehot {
        set share [expr {$full * (1 << $bit) / double($codes)}]
        set worst [expr {max($worst, abs($current / $share - 1.0) * 100.0)}]
        incr bit
    }
    return $worst
}

# settling
#
# The time after which the waveform stays within band (a fraction) of
# final. The crossing into the band is interpolated. A record that ends
# outside the band never settled, which is an error.

proc measure::settle_time {times values final band} {
    if {$final <= 0} {
        error "final value $final is not positive"
    }
    set limit [expr {$band * $final}]
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "bad record: [llength $times] times, [llength $values] values"
    }
    if {abs([lindex $values end] - $final) > $limit} {
        error "record ends at [lindex $values end], outside $band of $final"
    }
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $final) > $limit} break
    }
    if {$i < 0} {
        return [lindex $times 0]
    }

    # interpolate the edge of the band between samples i and i+1
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    set edge [expr {$v0 > $final ? $final + $limit : $final - $limit}]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
}

# step response
#
# The waveform after a step at edge, up to stop, against its final value.
# settle is the time from the edge after which it stays within band (a
# fraction) of final, or stop - edge if it ends outside. peak is the largest
# excursion past final after the first crossing, in percent, signed: above
# final after a rise, below it after a fall, 0 if it never crosses.

proc measure::step_response {times values edge stop final band} {
    if {$final == 0} {
        error "final value is zero"
    }
    if {$stop <= $edge} {
        error "step from $edge ends at $stop"
    }
    set limit [expr {abs($band * $final)}]
    set start [interpolate $times $values $edge]
    set direction [expr {$final >= $start ? 1.0 : -1.0}]

    set points [list [list $edge $start]]
    foreach t $times v $values {
        if {$t > $edge && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [interpolate $times $values $stop]]

    set settle 0.0
    set previous {}
    foreach point $points {
        lassign $point t v
        if {abs($v - $final) > $limit} {
            set settle {}
        } elseif {$settle eq {}} {
            # entry into the band, interpolated from the point before
            lassign $previous t0 v0
            set edge_value [expr {$v0 > $final ? $final + $limit : $final - $limit}]
            set settle [expr {$v == $v0 ? $t : $t0 + ($t - $t0) * ($edge_value - $v0) / ($v - $v0)}]
            set settle [expr {$settle - $edge}]
        }
        set previous $point
    }
    if {$settle eq {}} {
        set settle [expr {$stop - $edge}]
    }

    set peak 0.0
    set crossed 0
    foreach point $points {
        lassign $point t v
        set excess [expr {($v - $final) * $direction}]
        if {$excess >= 0} {
            set crossed 1
        }
        if {$crossed && $excess > 0} {
            set peak [expr {max($peak, $excess / abs($final) * 100.0)}]
        }
    }
    return [list $settle [expr {$direction * $peak}]]
}

# largest deviation
#
# The sample of a waveform between t0 and t1 furthest from reference, as a
# signed percentage of it; the first such sample wins a tie.

proc measure::largest_deviation_pct {times values t0 t1 reference} {
    if {$reference == 0} {
        error "zero reference"
    }
    if {$t1 <= $t0} {
        error "empty window $t0 .. $t1"
    }
    if {[llength $times] != [llength $values]} {
        error "bad record: [llength $times] times, [llength $values] values"
    }
    set worst {}
    foreach t $times v $values {
        if {$t < $t0 || $t > $t1} continue
        set deviation [expr {($v / $reference - 1.0) * 100.0}]
        if {$worst eq {} || abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    if {$worst eq {}} {
        error "no sample in the window $t0 .. $t1"
    }
    return $worst
}

# largest magnitude
#
# The value furthest from zero, with its sign dropped; leakage can flow
# either way, and the worst of either sign counts.

proc measure::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "value '$value' is not a number"
        }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# running state
#
# current is the master current in an operating point from node sets at the
# running state, and drive the start-up injector's gate drive there (kick
# less ngate). A dead reference, or one that its injector still pushes, is
# an error. The injector passes only leakage once its gate drive is below
# zero.

proc measure::numbers {args} {
    foreach value $args {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "value '$value' is not a number"
        }
    }
}

proc measure::check_running {current drive {floor 0.3e-6} {limit 0.0}} {
    numbers $current $drive
    if {$current < $floor} {
        error "no running state: [format %.3g $current] A of master current"
    }
    if {$drive > $limit} {
        error "the injector still has [format %.1f [expr {1e3 * $drive}]] mV of gate drive, so the kick has not let go"
    }
    return 1
}

# start-up outcome
#
# 1 when the master current ended within match of its running value with
# the injector's gate drive below limit, 0 when it ended elsewhere or with
# the kick still on, so that the start did not complete, and an error when
# the running operating point found no running state to compare with.

proc measure::start_completed {current running drive {floor 0.3e-6} {match 0.03} {limit 0.0}} {
    numbers $current $running $drive
    if {$running < $floor} {
        error "no running state: [format %.3g $running] A in the running operating point"
    }
    if {abs($current / $running - 1.0) > $match || $drive > $limit} {
        return 0
    }
    return 1
}

# simulator log
#
# ngspice falls back to a transient operating point when gmin and source
# stepping fail, and that can stop short of the solution without an error.
# The count of such fallbacks in a log.

proc measure::count_fallbacks {path} {
    if {![file readable $path]} {
        error "no simulator log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set count 0
    foreach line [split $text "\n"] {
        if {[string match -nocase "*transient op started*" $line]} {
            incr count
        }
    }
    return $count
}

# agreement of two readings of one quantity, relative to the first

proc measure::check_agreement {what first second tolerance} {
    if {$first == 0} {
        error "$what: zero reference"
    }
    set difference [expr {abs($second / $first - 1.0)}]
    if {$difference > $tolerance} {
        error "$what: [format %.4g $second] against [format %.4g $first], [format %.3f [expr {100.0 * $difference}]] % apart"
    }
    return 1
}

# supply shift

proc measure::shift_pct {low high} {
    if {$low <= 0 || $high <= 0} {
        error "currents $low and $high must be positive"
    }
    return [expr {abs($high - $low) / $low * 100.0}]
}

# compliance
#
# Largest deviation of the current over [vmin, vmax] from its value at
# vref, in percent. The sweep must cover the whole range.

proc measure::compliance_error_pct {volts currents vmin vmax vref} {
    set first [lindex $volts 0]
    set last [lindex $volts end]
    set slack 1e-6
    if {$first > $vmin + $slack || $last < $vmax - $slack} {
        error "sweep $first .. $last does not cover $vmin .. $vmax"
    }
    set reference [interpolate $volts $currents $vref]
    if {$reference == 0} {
        error "zero current at $vref"
    }
    set worst 0.0
    foreach v $volts i $currents {
        if {$v < $vmin - $slack || $v > $vmax + $slack} continue
        set worst [expr {max($worst, abs($i - $reference) / abs($reference) * 100.0)}]
    }
    return $worst
}

# phase margin
#
# gain_db and phase_deg are the return ratio of a negative-feedback loop,
# signed so that its phase starts near 0 at low frequency. The phase is
# unwrapped. The margin is 180 degrees plus the phase at a downward crossing
# of 0 dB, interpolated on log frequency, and the worst of all such
# crossings counts, because a loop can cross more than once.

proc measure::unwrap {phases} {
    set result {}
    set offset 0.0
    set previous {}
    foreach p $phases {
        if {$previous ne {}} {
            set step [expr {$p + $offset - $previous}]
            while {$step > 180.0} {
                set offset [expr {$offset - 360.0}]
                set step [expr {$step - 360.0}]
            }
            while {$step < -180.0} {
                set offset [expr {$offset + 360.0}]
                set step [expr {$step + 360.0}]
            }
        }
        set previous [expr {$p + $offset}]
        lappend result $previous
    }
    return $result
}

proc measure::phase_margin {freqs gain_db phase_deg} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $gain_db]
            || [llength $freqs] != [llength $phase_deg]} {
        error "need a frequency sweep with a gain and a phase at each point"
    }
    if {[lindex $gain_db 0] <= 0} {
        error "loop gain [lindex $gain_db 0] dB at the lowest frequency: no crossing above it"
    }
    set phases [unwrap $phase_deg]
    if {abs([lindex $phases 0]) > 90.0} {
        error "phase [lindex $phases 0] at the lowest frequency: loop sign is not negative feedback"
    }
    set worst {}
    set count [llength $freqs]
    for {set i 1} {$i < $count} {incr i} {
        set g0 [lindex $gain_db [expr {$i - 1}]]
        set g1 [lindex $gain_db $i]
        if {$g0 > 0 && $g1 <= 0} {
            set f0 [expr {log10([lindex $freqs [expr {$i - 1}]])}]
            set f1 [expr {log10([lindex $freqs $i])}]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            set fraction [expr {$g0 / ($g0 - $g1)}]
            set margin [expr {180.0 + $p0 + ($p1 - $p0) * $fraction}]
            set crossing [expr {pow(10, $f0 + ($f1 - $f0) * $fraction)}]
            if {$worst eq {} || $margin < [lindex $worst 0]} {
                set worst [list $margin $crossing]
            }
        }
    }
    if {$worst eq {}} {
        error "loop gain never falls to 0 dB in the sweep"
    }
    if {[lindex $gain_db end] > 0} {
        error "loop gain ends above 0 dB at the top of the sweep"
    }
    return $worst
}

# model fit
#
# The ladder's input current I_L measured on a grid of temperatures (C) and
# supplies (V) that holds the reference point t0, v0. The model is
#   I_L = il0 (1 + tc1 dT + tc2 dT^2) (1 + (sv + svt dT) dV)
# with dT = T - t0 and dV = vdd - v0. il0 is the reading at t0, v0; tc1 and
# tc2 the least-squares quadratic through the readings at v0; at each
# temperature the relative supply slope is the least-squares line of
# I_L / I_L(T, v0) against dV, and sv and svt the least-squares line of
# those slopes against dT. Three temperatures and two supplies at least.

proc measure::least_squares {rows values} {
    # normal equations for a few unknowns, by Gaussian elimination
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        if {[llength $row] != $n} {
            error "least squares: a row of [llength $row] terms, expected $n"
        }
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + [lindex $row $i] * $value}]
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$k)) < 1e-300} {
            error "least squares: the readings do not fix the unknowns"
        }
        for {set j 0} {$j <= $n} {incr j} {
            set swap $a($k,$j)
            set a($k,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }
    set solution {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$n)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - $a($i,$j) * [lindex $solution [expr {$j - $i - 1}]]}]
        }
        set solution [linsert $solution 0 [expr {$sum / $a($i,$i)}]]
    }
    return $solution
}

proc measure::fit_input_current {temperatures supplies currents t0 v0} {
    if {[llength $temperatures] != [llength $supplies] || [llength $temperatures] != [llength $currents]} {
        error "fit: columns of unequal length"
    }
    set grid [dict create]
    foreach t $temperatures v $supplies i $currents {
        if {!($i > 0)} {
            error "fit: input current [format %.4g $i] A at $t C, $v V is not positive"
        }
        set key [list [expr {double($t)}] [expr {double($v)}]]
        if {[dict exists $grid $key]} {
            error "fit: two readings at $t C, $v V"
        }
        dict set grid $key $i
    }
    set temps [lsort -real -unique [lmap key [dict keys $grid] {lindex $key 0}]]
    set volts [lsort -real -unique [lmap key [dict keys $grid] {lindex $key 1}]]
    if {[llength $temps] < 3} {
        error "fit: [llength $temps] temperatures, at least 3 needed"
    }
    if {[llength $volts] < 2} {
        error "fit: [llength $volts] supplies, at least 2 needed"
    }
    foreach t $temps {
        foreach v $volts {
            if {![dict exists $grid [list $t $v]]} {
                error "fit: no reading at $t C, $v V"
            }
        }
    }
    set t0 [expr {double($t0)}]
    set v0 [expr {double($v0)}]
    if {![dict exists $grid [list $t0 $v0]]} {
        error "fit: no reading at the reference point $t0 C, $v0 V"
    }
    set il0 [dict get $grid [list $t0 $v0]]

    # temperature at v0
    set rows {}
    set values {}
    foreach t $temps {
        set dt [expr {$t - $t0}]
        if {$dt == 0} continue
        lappend rows [list $dt [expr {$dt * $dt}]]
        lappend values [expr {[dict get $grid [list $t $v0]] / $il0 - 1.0}]
    }
    lassign [least_squares $rows $values] tc1 tc2

    # supply slope at each temperature, then its line against temperature
    set slope_rows {}
    set slopes {}
    foreach t $temps {
        set middle [dict get $grid [list $t $v0]]
        set rows {}
        set values {}
        foreach v $volts {
            lappend rows [list 1.0 [expr {$v - $v0}]]
            lappend values [expr {[dict get $grid [list $t $v]] / $middle}]
        }
        lappend slopes [lindex [least_squares $rows $values] 1]
        lappend slope_rows [list 1.0 [expr {$t - $t0}]]
    }
    lassign [least_squares $slope_rows $slopes] sv svt
    return [dict create il0 $il0 t0 $t0 v0 $v0 tc1 $tc1 tc2 $tc2 sv $sv svt $svt]
}

# the model's I_L at a temperature (C) and supply (V), as model/moibias.va has it

proc measure::input_current {parameters temperature supply} {
    dict with parameters {
        set dt [expr {$temperature - $t0}]
        set dv [expr {$supply - $v0}]
        return [expr {$il0 * (1.0 + $tc1 * $dt + $tc2 * $dt * $dt) * (1.0 + ($sv + $svt * $dt) * $dv)}]
    }
}

# model against transistors
#
# For each code the error |I_model - I_transistor| over the larger of a share
# of |I_transistor| (3 %) and a floor (1 nA). Returns the largest ratio and
# its code; the first code wins a tie. Both lists run over the same codes.

proc measure::error_ratio {codes model transistor {share 0.03} {floor 1e-9}} {
    if {[llength $codes] == 0} {
        error "error ratio: no codes"
    }
    if {[llength $model] != [llength $codes] || [llength $transistor] != [llength $codes]} {
        error "error ratio: [llength $codes] codes, [llength $model] model and [llength $transistor] transistor currents"
    }
    set worst -1.0
    set worst_code {}
    foreach code $codes m $model t $transistor {
        foreach value [list $code $m $t] {
            if {![string is double -strict $value]} {
                error "error ratio: not a number: $value"
            }
        }
        set ratio [expr {abs($m - $t) / max($share * abs($t), $floor)}]
        if {$ratio > $worst} {
            set worst $ratio
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}

# codes 0 to 255, each once: the sweep must not have lost or doubled a code

proc measure::check_codes {codes {count 256}} {
    set seen [dict create]
    foreach code $codes {
        set rounded [expr {round($code)}]
        if {abs($code - $rounded) > 1e-3} {
            error "code $code is not a whole code"
        }
        if {[dict exists $seen $rounded]} {
            error "code $rounded appears twice"
        }
        dict set seen $rounded 1
    }
    for {set code 0} {$code < $count} {incr code} {
        if {![dict exists $seen $code]} {
            error "code $code is missing"
        }
    }
    return 1
}

# trim steps
#
# Codes 0 to N-1 in order with their currents. Each step, from code k-1 to
# code k, goes by code k, in percent of reference. Every step must be
# positive. Returns the smallest and the largest step, each with its code;
# the first code wins a tie.

proc measure::trim_steps {codes currents reference} {
    set count [llength $codes]
    if {$count < 2 || [llength $currents] != $count} {
        error "trim steps: [llength $codes] codes and [llength $currents] currents"
    }
    if {!($reference > 0)} {
        error "trim steps: reference $reference is not positive"
    }
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $codes $k] != $k} {
            error "trim steps: code [lindex $codes $k] in place $k"
        }
    }
    set smallest {}
    set largest {}
    for {set k 1} {$k < $count} {incr k} {
        set step [expr {([lindex $currents $k] - [lindex $currents [expr {$k - 1}]]) / $reference * 100.0}]
        if {!($step > 0)} {
            error "trim steps: the current does not rise from code [expr {$k - 1}] to $k ([format %.4g $step] %)"
        }
        if {$smallest eq {} || $step < [lindex $smallest 0]} {
            set smallest [list $step $k]
        }
        if {$largest eq {} || $step > [lindex $largest 0]} {
            set largest [list $step $k]
        }
    }
    return [concat $smallest $largest]
}

# largest offset
#
# The largest |value - reference| over paired lists, with the code where it
# occurs; the first code wins a tie.

proc measure::largest_offset {codes values references} {
    set count [llength $codes]
    if {$count == 0 || [llength $values] != $count || [llength $references] != $count} {
        error "largest offset: [llength $codes] codes, [llength $values] values and [llength $references] references"
    }
    set worst {}
    foreach code $codes value $values reference $references {
        set offset [expr {abs($value - $reference)}]
        if {$worst eq {} || $offset > [lindex $worst 0]} {
            set worst [list $offset $code]
        }
    }
    return $worst
}

# linearity
#
# Codes 0 to N-1 in order with their currents. The step (LSB) is the
# end-point one, (I(N-1) - I(0)) / (N-1). INL is the largest |I(k) - I(0) -
# k LSB| and DNL the largest |I(k) - I(k-1) - LSB|, both in LSB, each with
# its code; the first code wins a tie.

proc measure::linearity {codes currents} {
    set count [llength $codes]
    if {$count < 3 || [llength $currents] != $count} {
        error "linearity: [llength $codes] codes and [llength $currents] currents"
    }
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $codes $k] != $k} {
            error "linearity: code [lindex $codes $k] in place $k"
        }
    }
    set first [lindex $currents 0]
    set step [expr {([lindex $currents end] - $first) / ($count - 1)}]
    if {!($step > 0)} {
        error "linearity: the current does not rise with the code"
    }
    set inl 0.0
    set inl_code 0
    set dnl 0.0
    set dnl_code 1
    for {set k 0} {$k < $count} {incr k} {
        set current [lindex $currents $k]
        set error [expr {abs($current - $first - $k * $step) / $step}]
        if {$error > $inl} {
            set inl $error
            set inl_code $k
        }
        if {$k > 0} {
            set error [expr {abs($current - [lindex $currents [expr {$k - 1}]] - $step) / $step}]
            if {$error > $dnl} {
                set dnl $error
                set dnl_code $k
            }
        }
    }
    return [list $inl $inl_code $dnl $dnl_code]
}

# saturation margin
#
# The worst V_DS - V_DSsat of a set of devices over the rows of a table that
# holds, for each device NAME, the columns NAME_vds and NAME_vdss (in volts,
# in the device's own sense) and a column code. Returns the margin, the
# device and the code of the worst, the first such in the table's order.
# V_DSsat must be positive: PSP gives it so at any bias.

proc measure::saturation_margin {table devices} {
    if {[llength $devices] == 0} {
        error "saturation_margin: no devices"
    }
    set codes [column $table code]
    set worst {}
    foreach device $devices {
        foreach code $codes vds [column $table ${device}_vds] vdss [column $table ${device}_vdss] {
            if {!($vdss > 0)} {
                error "saturation_margin: $device at code $code has V_DSsat $vdss V"
            }
            set margin [expr {$vds - $vdss}]
            if {$worst eq {} || $margin < [lindex $worst 0]} {
                set worst [list $margin $device [expr {round($code)}]]
            }
        }
    }
    return $worst
}
