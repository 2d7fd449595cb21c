# deliberate test bug: the start-up's drawn sense device comes out of
# extraction 32 times too wide (48 um for 1.5 um), so the kick lets go while
# the master current is still a small part of its value; row startup must
# miss at the slow corner and 1.08 V. It edits the copy's merged extraction,
# which is what the whole circuit simulates for the drawn start-up.

source [file join [file dirname [info script]] extraction.tcl]
edit_extraction build/layout/startup.merged.spice \
    {^(X\S+ kick ngate vss vss sg13_lv_nmos) w=1.5u (l=3u .*)$} {\1 w=48u \2} "sense device"
