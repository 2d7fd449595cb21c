# deliberate test bug: the start-up's drawn sense device comes out of
# extraction 32 times too wide (48 um for 1.5 um), so the kick lets go while
# the master current is still a small part of its value; row startup must
# miss at the slow corner and 1.08 V. It edits the copy's merged extraction,
# which is what the whole circuit simulates for the drawn start-up.

set path build/layout/startup.merged.spice
set file [open $path]
set lines [split [read $file] \n]
close $file

set found 0
set edited {}
foreach line $lines {
    if {[regexp {^X\S+ kick ngate vss vss sg13_lv_nmos w=1.5u l=3u } $line]} {
        regsub { w=1.5u } $line { w=48u } line
        incr found
    }
    lappend edited $line
}
if {$found != 1} {
    puts stderr "$path: expected one sense device, found $found"
    exit 1
}

set file [open $path w]
puts -nonewline $file [join $edited \n]
close $file
