package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]
set cases [file join $here cases model_sweep]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# A grid made from known parameters by the model's own equation; the fit
# must give them back.
proc grid {parameters} {
    set temperatures {}
    set supplies {}
    set currents {}
    foreach t {-40 27 85} {
        foreach v {1.08 1.2 1.32} {
            lappend temperatures $t
            lappend supplies $v
            lappend currents [measure::input_current $parameters $t $v]
        }
    }
    return [list $temperatures $supplies $currents]
}

set known [dict create il0 8e-6 t0 27.0 v0 1.2 tc1 3.9e-3 tc2 4.8e-6 sv 0.0154 svt 4.0e-5]

test fit-known {the fit gives back the parameters that made the grid} -body {
    lassign [grid $known] t v i
    set fitted [measure::fit_input_current $t $v $i 27 1.2]
    set result {}
    foreach name {il0 tc1 tc2 sv svt} {
        lappend result $name [near [dict get $fitted $name] [dict get $known $name] 1e-6]
    }
    set result
} -result {il0 1 tc1 1 tc2 1 sv 1 svt 1}

test fit-signs {a falling current and a falling supply slope keep their signs} -body {
    set falling [dict create il0 5e-6 t0 27.0 v0 1.2 tc1 -2.0e-3 tc2 1.0e-6 sv -0.02 svt -1.0e-4]
    lassign [grid $falling] t v i
    set fitted [measure::fit_input_current $t $v $i 27 1.2]
    list [near [dict get $fitted tc1] -2.0e-3 1e-6] [near [dict get $fitted sv] -0.02 1e-6] \
        [near [dict get $fitted svt] -1.0e-4 1e-6]
} -result {1 1 1}

test fit-order {the readings may come in any order} -body {
    lassign [grid $known] t v i
    set fitted [measure::fit_input_current [lreverse $t] [lreverse $v] [lreverse $i] 27 1.2]
    near [dict get $fitted tc1] 3.9e-3 1e-6
} -result 1

test fit-model-point {the model current at the slow corner's point from the fit} -body {
    lassign [grid $known] t v i
    set fitted [measure::fit_input_current $t $v $i 27 1.2]
    # 8 uA * (1 - 0.2613 + 0.0216) * (1 + (0.0154 - 0.00268) * -0.12)
    near [measure::input_current $fitted -40 1.08] [expr {8e-6 * (1 + 3.9e-3 * -67 + 4.8e-6 * 4489) * (1 + (0.0154 + 4.0e-5 * -67) * -0.12)}] 1e-9
} -result 1

foreach {name change pattern} {
    missing-point {set i [lreplace $i 4 4]; set t [lreplace $t 4 4]; set v [lreplace $v 4 4]} "*no reading at*"
    two-temperatures {set t [lrange $t 0 5]; set v [lrange $v 0 5]; set i [lrange $i 0 5]} "*2 temperatures, at least 3*"
    negative {lset i 2 -1e-6} "*is not positive"
    zero {lset i 0 0.0} "*is not positive"
    unequal {set i [lrange $i 0 7]} "*unequal length"
    twice {lset t 1 -40; lset v 1 1.08} "*two readings at*"
} {
    test fit-bad-$name "a grid that cannot be fitted is an error" -body {
        lassign [grid $known] t v i
        eval $change
        measure::fit_input_current $t $v $i 27 1.2
    } -returnCodes error -match glob -result $pattern
}

test fit-no-reference {the reference point must be on the grid} -body {
    lassign [grid $known] t v i
    measure::fit_input_current $t $v $i 25 1.2
} -returnCodes error -match glob -result "*no reading at the reference point*"

# error ratio

test ratio-known {errors against 3 % or 1 nA; the worst is code 2} -body {
    lassign [measure::error_ratio {0 1 2} {0 31.5e-9 60e-9} {0.2e-9 31e-9 62e-9}] ratio code
    list [format %.4f $ratio] $code
} -result {1.0753 2}

test ratio-floor {below 33 nA the 1 nA floor holds: 0.5 nA off is 0.5} -body {
    lassign [measure::error_ratio {1} {31.5e-9} {31e-9}] ratio code
    format %.4f $ratio
} -result 0.5000

test ratio-share {above 33 nA 3 % holds: 6 % off is 2} -body {
    lassign [measure::error_ratio {255} {8.48e-6} {8e-6}] ratio code
    format %.4f $ratio
} -result 2.0000

test ratio-sign {a transistor current of the wrong sign is far off} -body {
    lassign [measure::error_ratio {1} {31e-9} {-31e-9}] ratio code
    expr {$ratio > 50}
} -result 1

test ratio-order-a {the worst is found first in the list} -body {
    lindex [measure::error_ratio {5 6} {100e-9 50e-9} {90e-9 50.5e-9}] 1
} -result 5

test ratio-order-b {the worst is found last in the list} -body {
    lindex [measure::error_ratio {5 6} {50e-9 100e-9} {50.5e-9 90e-9}] 1
} -result 6

test ratio-model-low {a model below the transistors counts the same as above} -body {
    lassign [measure::error_ratio {7} {7.76e-6} {8e-6}] ratio code
    format %.4f $ratio
} -result 1.0000

foreach {name codes model transistor pattern} {
    empty {} {} {} "*no codes"
    short {0 1 2} {0 1e-9} {0 1e-9 2e-9} "*3 codes, 2 model and 3 transistor*"
    garbled {0 1} {0 abc} {0 1e-9} "*not a number: abc"
} {
    test ratio-bad-$name "bad input to the error ratio is an error" -body {
        measure::error_ratio $codes $model $transistor
    } -returnCodes error -match glob -result $pattern
}

# the codes of a sweep

test codes-good {0 to 3, in any order} -body {
    measure::check_codes {3 1 0 2} 4
} -result 1

foreach {name codes pattern} {
    missing {0 1 3} "code 2 is missing"
    twice {0 1 1 2 3} "code 1 appears twice"
    fraction {0 1 2.5 3} "code 2.5 is not a whole code"
} {
    test codes-$name "a sweep that lost a code is an error" -body {
        measure::check_codes $codes 4
    } -returnCodes error -match glob -result $pattern
}

# sweep records

test sweep-whole {whole codes only, 2.9999999999 read as 3} -body {
    set table [model::read_sweep [file join $cases good.dat]]
    set whole [model::whole_codes $table {output_current} 4]
    list [dict get $whole code] [dict get $whole output_current]
} -result {{0 1 2 3} {1.0e-11 3.1e-08 6.2e-08 9.3e-08}}

test sweep-short {a sweep of four codes is short of 256} -body {
    model::whole_codes [model::read_sweep [file join $cases good.dat]] {output_current}
} -returnCodes error -match glob -result "code 4 is missing"

foreach {name file pattern} {
    absent absent.dat "no data file*"
    no-code no_code.dat "*has no code column*"
    garbled garbled.dat "*not a number: garbage"
} {
    test sweep-$name "a bad sweep record is an error" -body {
        model::read_sweep [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

# the lines' guard

test lines-held {lines within 3 mV plus 1.5 mV per uA of their place at code 1} -body {
    model::check_lines {0 1 255} {1e-11 31e-9 8e-6} {0.1487 0.1488 0.1560} {0.1494 0.1494 0.1500}
} -result 1

test lines-off {a line 10 mV off at a small code is an error} -body {
    model::check_lines {0 1 2} {1e-11 31e-9 62e-9} {0.1487 0.1488 0.1588} {0.1494 0.1494 0.1494}
} -returnCodes error -match glob -result "code 2: the lines are 10.00 mV off*"

test lines-dead {both holders dead near 0.6 V at code 0 is an error} -body {
    model::check_lines {0 1} {6e-8 31e-9} {0.5967 0.1488} {0.5958 0.1494}
} -returnCodes error -match glob -result "code 0: the lines are*"

# linearity

test linearity-ideal {a straight line has no INL or DNL} -body {
    lassign [measure::linearity {0 1 2 3 4} {0 1e-9 2e-9 3e-9 4e-9}] inl inl_code dnl dnl_code
    list [expr {$inl < 1e-9}] [expr {$dnl < 1e-9}]
} -result {1 1}

# currents in binary fractions, so that ties are exact
test linearity-known {code 2 half a step high: INL 0.5 at 2, DNL 0.5 at 2 and 3, 2 first} -body {
    lassign [measure::linearity {0 1 2 3 4} {0 1 2.5 3 4}] inl inl_code dnl dnl_code
    list [format %.3f $inl] $inl_code [format %.3f $dnl] $dnl_code
} -result {0.500 2 0.500 2}

test linearity-low {code 3 half a step low counts the same: DNL first at 3, where it steps down} -body {
    lassign [measure::linearity {0 1 2 3 4} {0 1 2 2.5 4}] inl inl_code dnl dnl_code
    list [format %.3f $inl] $inl_code [format %.3f $dnl] $dnl_code
} -result {0.500 3 0.500 3}

test linearity-order {the larger of two faults wins wherever it lies} -body {
    set late [measure::linearity {0 1 2 3 4 5} {0 1.25 2 3 4.5 5}]
    set early [measure::linearity {0 1 2 3 4 5} {0 1.5 2 3 4.25 5}]
    list [lindex $late 1] [lindex $late 3] [lindex $early 1] [lindex $early 3]
} -result {4 4 1 1}

test linearity-offset {an offset at code 0 leaves INL and DNL alone; a doubled step too} -body {
    lassign [measure::linearity {0 1 2 3} {5 7 9.5 11}] inl inl_code dnl dnl_code
    list [format %.3f $inl] [format %.3f $dnl]
} -result {0.250 0.250}

foreach {name codes currents pattern} {
    short {0 1} {0 1e-9} "*2 codes and 2 currents"
    unequal {0 1 2} {0 1e-9} "*3 codes and 2 currents"
    order {0 2 1} {0 1e-9 2e-9} "*code 2 in place 1"
    falling {0 1 2} {2e-9 1e-9 0} "*does not rise*"
} {
    test linearity-bad-$name "input that has no linearity is an error" -body {
        measure::linearity $codes $currents
    } -returnCodes error -match glob -result $pattern
}

test lines-stray-list {every stray code is listed, in order, with its reason} -body {
    set stray [model::stray_lines {0 1 2 3} {1e-11 31e-9 62e-9 93e-9} {0.1487 0.1488 0.5900 0.1489} {0.1494 0.1494 0.5900 0.1494}]
    list [dict keys $stray] [string match "the lines are * mV off*" [dict get $stray 2]]
} -result {2 1}

test lines-no-code-1 {without code 1 the lines have no place to be held against} -body {
    model::stray_lines {0 2} {1e-11 62e-9} {0.1487 0.1488} {0.1494 0.1494}
} -returnCodes error -match glob -result "no code 1*"

# The probe's gmin steppings choose the sweep step: a ramp of four steps a
# code at two or fewer, whole codes above.
test probe-count-two {two steppings, one inside a line that a warning broke} -body {
    model::count_restarts [file join $cases probe_two.log]
} -result 2

test probe-count-four {four steppings, whatever the case of the first letter} -body {
    model::count_restarts [file join $cases probe_four.log]
} -result 4

test probe-count-missing {a probe that left no log is an error} -body {
    model::count_restarts [file join $cases no_such_probe.log]
} -returnCodes error -match glob -result "*no_such_probe.log*"

test probe-step {1 and 2 steppings keep the ramp, 3 and 9 take whole codes} -body {
    lmap count {1 2 3 9} {model::sweep_step $count}
} -result {0.25 0.25 1 1}

foreach {name count} {none 0 empty {} garbled 2x negative -1} {
    test probe-step-bad-$name "a probe without its first point's stepping is an error" -body {
        model::sweep_step $count
    } -returnCodes error -match glob -result "a probe needs*"
}

# the transistors' record: sweeps with code 214 stray near 0.67 V, and retakes

set table_cases [file join $here cases model_table]

proc table_folder {case} {
    file delete -force [file join [temporaryDirectory] model_table_$case]
    set folder [makeDirectory model_table_$case]
    foreach path [glob [file join $::table_cases sweeps *.dat]] {
        file copy $path $folder
    }
    if {$case ne "none"} {
        foreach path [glob [file join $::table_cases $case *]] {
            file copy $path $folder
        }
    }
    return $folder
}

proc table_at {table code name} {
    lindex [dict get $table $name] [lsearch -exact [dict get $table code] $code]
}

test table-sweeps {without retake.dat the sweeps stand, stray code included} -body {
    set table [model::transistor_table [table_folder none]]
    list [llength [dict get $table code]] [table_at $table 214 output_current] [table_at $table 214 out_line] \
        [model::retake_codes [table_folder none]]
} -result {256 1.2e-12 0.6712 {}}

test table-retaken {retaken codes replace their sweep points, the others stay} -body {
    set table [model::transistor_table [table_folder retake_good]]
    list [table_at $table 214 output_current] [table_at $table 214 out_line] [table_at $table 214 dump_line] \
        [table_at $table 100 output_current] [table_at $table 101 output_current] [table_at $table 213 output_current] \
        [llength [dict get $table code]]
} -result {6.6875e-06 0.1501 0.1494 3.126e-06 3.156250e-06 6.656250e-06 256}

test table-retaken-lines {after the retake no line strays} -body {
    set table [model::transistor_table [table_folder retake_good]]
    model::check_lines [dict get $table code] [dict get $table output_current] \
        [dict get $table out_line] [dict get $table dump_line]
} -result 1

test table-retake-codes {the codes that retake.sp asked for, in its order} -body {
    model::retake_codes [table_folder retake_good]
} -result {100 214}

foreach {case pattern} {
    retake_garbled "*not a number: garbage"
    retake_cut "*line 3 has 3 fields, expected 6"
    retake_short "*holds codes 100, retake.sp asked for {100 214}"
    retake_orphan "*retake.dat without the retake.sp*"
} {
    test table-bad-$case "a garbled or partial retake fails" -body {
        model::transistor_table [table_folder $case]
    } -returnCodes error -match glob -result $pattern
}

test table-unrun {a retake.sp that left no record fails} -body {
    set folder [table_folder retake_good]
    file delete [file join $folder retake.dat]
    model::transistor_table $folder
} -returnCodes error -match glob -result "*left no retake.dat"

test table-lost-sweep {a folder without one of the eight sweeps fails} -body {
    set folder [table_folder none]
    file delete [file join $folder transistors_96.dat]
    model::transistor_table $folder
} -returnCodes error -match glob -result "no data file*transistors_96.dat"

# the trim comparison: I_L(t) = I_L(28) (100 + t) / 128, full code 255/256 of it

proc trim_inputs {} {
    set trims {}
    set inputs {}
    for {set t 0} {$t < 64} {incr t} {
        lappend trims $t
        lappend inputs [expr {8e-6 * (100 + $t) / 128.0}]
    }
    return [list $trims $inputs]
}

proc full_codes {inputs} {
    lmap current $inputs {expr {$current * 255.0 / 256.0}}
}

test trim-exact {a model on the full code of I_L has no error} -body {
    lassign [trim_inputs] trims inputs
    lassign [model::trim_error $trims $inputs [full_codes $inputs]] ratio worst full
    list [expr {$ratio < 1e-9}] [format %.6e [lindex $full 28]]
} -result {1 7.968750e-06}

test trim-full-code {a model on I_L itself is 1/255 high: ratio 0.1307} -body {
    lassign [trim_inputs] trims inputs
    format %.4f [lindex [model::trim_error $trims $inputs $inputs] 0]
} -result 0.1307

test trim-share {6 % high at trim code 40 is a ratio of 2 there} -body {
    lassign [trim_inputs] trims inputs
    set model [full_codes $inputs]
    lset model 40 [expr {[lindex $model 40] * 1.06}]
    lassign [model::trim_error $trims $inputs $model] ratio worst
    list [format %.4f $ratio] $worst
} -result {2.0000 40}

test trim-order-a {the larger error wins at the low trim code} -body {
    lassign [trim_inputs] trims inputs
    set model [full_codes $inputs]
    lset model 3 [expr {[lindex $model 3] * 1.05}]
    lset model 60 [expr {[lindex $model 60] * 0.96}]
    lassign [model::trim_error $trims $inputs $model] ratio worst
    list [format %.4f $ratio] $worst
} -result {1.6667 3}

test trim-order-b {the larger error wins at the high trim code} -body {
    lassign [trim_inputs] trims inputs
    set model [full_codes $inputs]
    lset model 3 [expr {[lindex $model 3] * 0.96}]
    lset model 60 [expr {[lindex $model 60] * 1.05}]
    lindex [model::trim_error $trims $inputs $model] 1
} -result 60

test trim-sign {a model current of the wrong sign is far off} -body {
    lassign [trim_inputs] trims inputs
    set model [lmap current [full_codes $inputs] {expr {-$current}}]
    expr {[lindex [model::trim_error $trims $inputs $model] 0] > 50}
} -result 1

foreach {name change pattern} {
    missing {set trims [lrange $trims 0 62]; set inputs [lrange $inputs 0 62]} "code 63 is missing"
    short {set inputs [lrange $inputs 0 62]} "*64 trim codes and 63 input currents"
    garbled {lset inputs 5 abc} "*not a number: abc"
    model {lset model 5 abc} "*not a number: abc"
} {
    test trim-bad-$name "bad input to the trim comparison fails" -body {
        lassign [trim_inputs] trims inputs
        set model [full_codes $inputs]
        eval $change
        model::trim_error $trims $inputs $model
    } -returnCodes error -match glob -result $pattern
}

test trim-sweep-read {a sweep of trim codes, its column v(trim) read as trim} -body {
    set table [model::read_sweep [file join $cases trim.dat] trim]
    set whole [model::whole_codes $table {input_current} 4 trim]
    list [dict get $whole trim] [lindex [dict get $whole input_current] 2]
} -result {{0 1 2 3} 6.375e-06}

test trim-sweep-no-column {a record without a trim column fails} -body {
    model::read_sweep [file join $cases no_code.dat] trim
} -returnCodes error -match glob -result "*has no trim column*"

cleanupTests
