package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
set log [file join $scratch tests.log]
file delete $log
configure -testdir $here -tmpdir $scratch -singleproc 1 -outfile $log -errfile $log {*}$argv
runAllTests

set channel [open $log r]
set text [read $channel]
close $channel
puts -nonewline $text

# known misses: a test named in tests/misses still runs and is printed, but does not fail the suite
set misses [dict create]
set listed [file join $here misses]
if {[file exists $listed]} {
    set channel [open $listed r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*(\S+)\s+(.+)$} $line -> name reason] && ![string match #* $name]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set failed {}
foreach {match name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
    lappend failed $name
}
set unexpected 0
foreach name [lsort -unique $failed] {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        incr unexpected
    }
}
if {![regexp {all.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failures]} {
    puts "tests: no summary line in the log"
    exit 1
}
puts "tests: $passed passed, $failures failed, $unexpected of them not listed as misses"
exit [expr {$unexpected > 0 || $total == 0 ? 1 : 0}]
