# deliberate test bug: the top device of the start-up's pull-up chain comes
# out of extraction with its gate on vss, as before the power-down, so with
# enable low the chain still conducts into the kick's pull-down; row
# powerdown_supply must miss at tt. It edits the copy's merged extraction,
# which is what the whole circuit simulates for the drawn start-up.

set path build/layout/startup.merged.spice
set file [open $path]
set lines [split [read $file] \n]
close $file

set found 0
set edited {}
foreach line $lines {
    if {[regexp {^(X\S+ k1) sleep (vdd vdd sg13_lv_pmos w=0.15u l=10u .*)$} $line -> head tail]} {
        set line "$head vss $tail"
        incr found
    }
    lappend edited $line
}
if {$found != 1} {
    puts stderr "$path: expected one pull-up device on sleep, found $found"
    exit 1
}

set file [open $path w]
puts -nonewline $file [join $edited \n]
close $file
