package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] layout merge.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc device {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    return ""
}

test merge-fingers {two fingers turned round become one device of twice the width} -body {
    set line [device [merge_netlist [read_case merge_fingers.spice]] X0]
    list [lrange $line 1 5] [regexp {w=20u } $line] [regexp { ng=2 } $line] \
        [regexp {ad=3.8p as=6.8p pd=20.76u ps=41.36u} $line] [regexp {pre_layout=0} $line]
} -result {{a g b vdd sg13_lv_pmos} 1 1 1 1}

test merge-dummy {a device with every terminal on one net is dropped} -body {
    set text [merge_netlist [read_case merge_fingers.spice]]
    list [device $text X1] [device $text X2] [llength [regexp -all -inline -line {^X} $text]]
} -result {{} {} 2}

test merge-single {a lone device and the capacitor pass unchanged in value} -body {
    set text [merge_netlist [read_case merge_fingers.spice]]
    list [regexp {^X3 a g vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 } [device $text X3]] [device $text C0]
} -result {1 {C0 a b 1.5e-15}}

test merge-other-gate {fingers on other gates stay apart} -body {
    set text [string map {"X1 b g a" "X1 b h a"} [read_case merge_fingers.spice]]
    set merged [merge_netlist $text]
    list [regexp {w=10u } [device $merged X0]] [regexp {w=10u } [device $merged X1]]
} -result {1 1}

test merge-garbled {a device line without its sizes fails} -body {
    merge_netlist [read_case merge_garbled.spice]
} -returnCodes error -match glob -result "*too few fields*"

test merge-value {a size that is no number fails} -body {
    merge_netlist [string map {w=10u w=ten} [read_case merge_fingers.spice]]
} -returnCodes error -match glob -result "*cannot read the value*"

test merge-passives {capacitors and resistor segments pass unchanged after the transistors} -body {
    set text [merge_netlist [read_case merge_passives.spice]]
    set lines [regexp -all -inline -line {^X.*$} $text]
    list [llength $lines] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] [lindex [lindex $lines 0] 0]
} -result {4 {X0 vdd a cap_cmim l=20.6u w=20.6u} {X1 a m vss rppd w=0.5u l=35u b=0} {X2 m b vss rppd w=0.5u l=35u b=0} X3}

test merge-unknown {a device of an unknown model fails} -body {
    merge_netlist [read_case merge_unknown.spice]
} -returnCodes error -match glob -result "*unknown device nokit_pmos*"

cleanupTests
