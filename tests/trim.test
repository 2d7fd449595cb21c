package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches trim.tcl]
set cases [file join $here cases]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# I(t) = (100 + t) nA with code 40 half a nanoampere high, as in trim_block_good.dat
proc currents {} {
    set list {}
    for {set t 0} {$t < 64} {incr t} {
        lappend list [expr {$t == 40 ? 140.5e-9 : (100 + $t) * 1e-9}]
    }
    return $list
}

# the block record

test block-good {64 codes in order with their currents and master voltages} -body {
    set block [trim::read_block [file join $cases trim_block_good.dat]]
    list [llength [dict get $block trim]] [lrange [dict get $block trim] 0 2] [lindex [dict get $block trim] end] \
        [near [lindex [dict get $block input_current] 40] 140.5e-9] [lindex [dict get $block master_voltage] 0]
} -result {64 {0 1 2} 63 1 9.3300000000e-02}

foreach {name file pattern} {
    absent trim_block_absent.dat "no data file*"
    garbled trim_block_garbled.dat "*not a number: nan"
    short trim_block_short.dat "code 17 is missing"
    order trim_block_order.dat "*code 6 in place 5"
    dead trim_block_dead.dat "*input current 0 A at code 12 is not positive"
    no-trim trim_block_no_trim.dat "no column trim*"
} {
    test block-$name "a bad block record is an error" -body {
        trim::read_block [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

# one operating point's record

test point-good {the five readings of one point} -body {
    set point [trim::read_point [file join $cases trim_point_good.dat]]
    list [dict get $point output_current] [dict get $point vl]
} -result {7.9806169020e-06 1.4958486543e-01}

foreach {name file pattern} {
    absent trim_point_absent.dat "no data file*"
    two-rows trim_point_two_rows.dat "*2 rows, expected one operating point"
    garbled trim_point_garbled.dat "*not a number: garbage"
    no-vl trim_point_no_vl.dat "no column vl*"
} {
    test point-$name "a bad point record is an error" -body {
        trim::read_point [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

# steps

test steps-known {1/128 a code; code 40 half a step high makes the largest step at 40, the smallest at 41} -body {
    set block [trim::read_block [file join $cases trim_block_good.dat]]
    set currents [dict get $block input_current]
    lassign [trim::steps $currents [lindex $currents 28]] low low_code high high_code
    list [format %.6f $low] $low_code [format %.6f $high] $high_code \
        [format %.7f [expr {[lindex $currents 0] / [lindex $currents 28]}]] \
        [format %.7f [expr {[lindex $currents end] / [lindex $currents 28]}]]
} -result {0.390625 41 1.171875 40 0.7812500 1.2734375}

test steps-order-a {the largest step first, the smallest last} -body {
    trim::steps {0 3 4 4.5} 1.0
} -result {50.0 3 300.0 1}

test steps-order-b {the smallest step first, the largest last} -body {
    trim::steps {0 0.5 1.5 4.5} 1.0
} -result {50.0 1 300.0 3}

test steps-tie {equal steps: the first code wins both} -body {
    trim::steps {0 1 2 3} 1.0
} -result {100.0 1 100.0 1}

test steps-negative {a step down is printed as it is} -body {
    trim::steps {0 2 1 3} 1.0
} -result {-100.0 2 200.0 1}

foreach {name currents reference pattern} {
    one {1} 1.0 "steps: 1 currents*"
    zero {1 2} 0.0 "*reference current 0.0 is not positive"
    garbled {1 2} abc "*reference current abc is not positive"
} {
    test steps-bad-$name "steps of too little, or against no current, are an error" -body {
        trim::steps $currents $reference
    } -returnCodes error -match glob -result $pattern
}

# the choice of the trim code

test choose-known {7.75 uA untrimmed: code 32 predicts 7.992 uA, nearer 8 than code 33's 8.052} -body {
    lassign [trim::choose [currents] 28 7.75e-6 8e-6] code prediction
    list $code [format %.7f [expr {$prediction * 1e6}]]
} -result {32 7.9921875}

test choose-nearer-first {the nearer of two neighbours comes first: the one below the target} -body {
    trim::choose {1.0 2.0 3.0 4.0} 0 1.0 2.4
} -result {1 2.0}

test choose-nearer-second {the nearer of two neighbours comes second: the one above the target} -body {
    trim::choose {1.0 2.0 3.0 4.0} 0 1.0 2.6
} -result {2 3.0}

test choose-falling {a falling trim is read the same way} -body {
    trim::choose {4.0 3.0 2.0 1.0} 3 1.0 2.6
} -result {1 3.0}

test choose-tie-rising {two codes equally near: the lower code wins} -body {
    trim::choose {1.0 2.0 3.0 4.0} 0 1.0 2.5
} -result {1 2.0}

test choose-tie-falling {two codes equally near: the lower code wins, here the higher current} -body {
    trim::choose {4.0 3.0 2.0 1.0} 3 1.0 2.5
} -result {1 3.0}

test choose-above-range {a target above the range gives code 63 and its prediction, not clamped} -body {
    lassign [trim::choose [currents] 28 7.75e-6 20e-6] code prediction
    list $code [format %.6f [expr {$prediction * 1e6}]] [format %.3f [trim::error_pct $prediction 20e-6]]
} -result {63 9.869141 -50.654}

test choose-below-range {a target below the range gives code 0} -body {
    lassign [trim::choose [currents] 28 7.75e-6 1e-6] code prediction
    list $code [format %.8f [expr {$prediction * 1e6}]]
} -result {0 6.05468750}

foreach {name currents untrimmed full pattern} {
    empty {} 0 1.0 "choose: no currents"
    untrimmed {1.0 2.0} 2 1.0 "*no current at the untrimmed code 2"
    negative-code {1.0 2.0} -1 1.0 "*no current at the untrimmed code -1"
    dead {0.0 2.0} 0 1.0 "*untrimmed current 0.0 is not positive"
    no-full {1.0 2.0} 0 0.0 "*untrimmed full code 0.0 is not positive"
} {
    test choose-bad-$name "a choice without its readings is an error" -body {
        trim::choose $currents $untrimmed $full 2.0
    } -returnCodes error -match glob -result $pattern
}

# error against the target

test error-signed {above and below 8 uA keep their signs} -body {
    list [format %.4f [trim::error_pct 8.08e-6 8e-6]] [format %.4f [trim::error_pct 7.96e-6 8e-6]]
} -result {1.0000 -0.5000}

test error-no-target {a target of zero is an error} -body {
    trim::error_pct 8e-6 0
} -returnCodes error -match glob -result "target 0 is not positive"

# the mean step and the agreement of the confirmed current with its prediction

test mean-step {63 nA over 63 codes: 1/128 of I(28), 1/100 of I(0)} -body {
    list [trim::mean_step [currents] 28] [trim::mean_step [currents] 0]
} -result {0.0078125 0.01}

foreach {name currents code pattern} {
    beyond {1.0 2.0} 2 "mean step: no code 2*"
    one {1.0} 0 "mean step: no code 0*"
    falling {2.0 1.0} 0 "*does not rise*"
    dead {0.0 1.0} 0 "*current 0.0 at code 0 is not positive"
} {
    test mean-step-bad-$name "a mean step without a rising trim is an error" -body {
        trim::mean_step $currents $code
    } -returnCodes error -match glob -result $pattern
}

test agree-within {a quarter of a step above or below its prediction passes} -body {
    list [format %.3f [trim::check_prediction 8e-6 [expr {8e-6 * 1.002}] 0.008 0.5]] \
        [format %.3f [trim::check_prediction 8e-6 [expr {8e-6 * 0.998}] 0.008 0.5]]
} -result {0.250 0.250}

test agree-above {0.6 of a step above its prediction fails} -body {
    trim::check_prediction 8e-6 [expr {8e-6 * 1.0048}] 0.008 0.5
} -returnCodes error -match glob -result "the confirmed full code 8.0384 uA is 0.600 steps off its prediction 8 uA (at most 0.5)"

test agree-below {0.6 of a step below its prediction fails the same} -body {
    trim::check_prediction 8e-6 [expr {8e-6 * 0.9952}] 0.008 0.5
} -returnCodes error -match glob -result "*0.600 steps off*"

test agree-nothing {no prediction to confirm is an error} -body {
    trim::check_prediction 0.0 8e-6 0.008 0.5
} -returnCodes error -match glob -result "*nothing to confirm"

# guards on a whole-circuit point

proc point {args} {
    set point [trim::read_point [file join $::cases trim_point_good.dat]]
    foreach {name value} $args {
        dict set point $name $value
    }
    return $point
}

test guard-clean {a point whose master voltage and lines are in place has no fault} -body {
    trim::point_faults [point] 9.33e-2 0
} -result {}

test guard-fallback {a point that fell back to a transient is taken again} -body {
    trim::point_faults [point] 9.33e-2 1
} -result {{it fell back to a transient operating point}}

test guard-master {a master voltage 2 % off the block run's} -body {
    trim::point_faults [point master_voltage 0.095166] 9.33e-2 0
} -match glob -result {{its master voltage 0.09517 V is 2.00 % off the block run's 0.0933 V}}

test guard-master-held {a master voltage 0.5 % off the block run's is in place} -body {
    trim::point_faults [point master_voltage 0.0937665] 9.33e-2 0
} -result {}

test guard-out-line {the out line 25 mV below vl} -body {
    trim::point_faults [point out_line 0.12458486543] 9.33e-2 0
} -result {{its out_line is -25.00 mV off vl (allowed 20.00 mV)}}

test guard-dump-line {the dump line 25 mV above vl} -body {
    trim::point_faults [point dump_line 0.17458486543] 9.33e-2 0
} -result {{its dump_line is 25.00 mV off vl (allowed 20.00 mV)}}

test guard-offset-held {a holder's offset of 10.8 mV, the worst of 123 runs, is in place} -body {
    trim::point_faults [point out_line 0.16038486543] 9.33e-2 0
} -result {}

test guard-dead {both holders dead near 0.65 V: two faults} -body {
    llength [trim::point_faults [point out_line 0.6512 dump_line 0.6498] 9.33e-2 0]
} -result 2

test guard-no-block {a block run without a master voltage is an error} -body {
    trim::point_faults [point] 0.0 0
} -returnCodes error -match glob -result "the block run's master voltage 0.0 V is not positive"

test line-offset {the larger distance of the two lines from vl} -body {
    format %.3f [expr {1e3 * [trim::line_offset [point]]}]
} -result 0.724

# the run's condition

test production-yes {27 C and 1.2 V, however written} -body {
    list [trim::at_production 27.0 1.2] [trim::at_production 27 1.20]
} -result {1 1}

test production-no {another temperature or supply} -body {
    list [trim::at_production 85 1.2] [trim::at_production 27 1.08] [trim::at_production -40.0 1.32]
} -result {0 0 0}

test production-garbled {a condition that is not a number is an error} -body {
    trim::at_production abc 1.2
} -returnCodes error -match glob -result "*is not a number"

test nominal-seed {an empty seed is the nominal run, a number a mismatch sample} -setup {
    set saved [array get ::env SIGNOFF_SEED]
} -body {
    set ::env(SIGNOFF_SEED) ""
    set empty [trim::nominal]
    set ::env(SIGNOFF_SEED) 7
    set seeded [trim::nominal]
    unset ::env(SIGNOFF_SEED)
    list $empty $seeded [trim::nominal]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_SEED)
    array set ::env $saved
} -result {1 0 1}

# decks

test sources-codes {the swept source's bits and word give every code 0 to 63} -body {
    set lines [split [trim::code_sources] "\n"]
    set wrong {}
    for {set code 0} {$code < 64} {incr code} {
        set word 0
        foreach line $lines {
            if {[regexp {^btrim(\d) dt\d 0 v = v\(vdd\) \* (.*)$} $line -> bit expression]} {
                set value [expr [string map [list v(trim_code) $code] $expression]]
                set word [expr {$word + round($value) * (1 << $bit)}]
            } elseif {[regexp {^bword trim_word 0 v = (.*)$} $line -> expression]} {
                set recorded [expr [string map [list v(trim_code) $code] $expression]]
            }
        }
        if {$word != $code || round($recorded) != $code} {
            lappend wrong $code $word $recorded
        }
    }
    list [llength [lsearch -all -regexp $lines {^rtrim\d dt\d trim\d 1k$}]] $wrong
} -result {6 {}}

test deck-block {the block deck sweeps the code over the circuit of model::block_deck, and reads the netlist} -body {
    set deck [trim::block_deck /h/header.spice /n/cells.spice]
    list [string match "*\n.include /n/cells.spice\n*" $deck] [string match "*\ndc vtrim 0 63 1\n*" $deck] \
        [string match "*xload sink lgate top top*" $deck] [string match "*vil sink 0 0*" $deck] \
        [string first [model::trim_sources] $deck] [string match "*wrdata trim_block.dat trim input_current master_voltage*" $deck]
} -result {1 1 1 1 -1 1}

test deck-point {the whole circuit at full code with the trim pins at the word} -body {
    set deck [trim::point_deck /h/header.spice /n/cells.spice /t/moibias.sp 45 trim_confirm $trim::options]
    list [expr {[string first [model::trim_sources 45] $deck] > 0}] [string first [model::trim_sources] $deck] \
        [string match "*\nalter vcode dc=255\nop\n*" $deck] [string match "*option temp=*" $deck] \
        [string match "*\n.include /n/cells.spice\n*" $deck] [string match "*wrdata trim_confirm.dat *" $deck]
} -result {1 -1 1 0 1 1}

test deck-point-cold {a point at another temperature sets it before the operating point} -body {
    set deck [trim::point_deck /h/header.spice /n/cells.spice /t/moibias.sp 45 trim_cold $trim::options -40]
    string match "*\noption temp=-40\nalter vcode dc=255\nop\n*" $deck
} -result 1

test deck-replace-missing {a circuit without model.tcl's trim sources to replace is an error} -body {
    trim::replace_trim "xdut vdd 0 moibias" "btrim0 dt0 0 v = 0" "the circuit"
} -returnCodes error -match glob -result "the circuit has no trim sources*"

cleanupTests
