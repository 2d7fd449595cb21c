# deliberate test bug: the top device of the start-up's pull-up chain comes
# out of extraction with its gate on vss, as before the power-down, so with
# enable low the chain still conducts into the kick's pull-down; row
# powerdown_supply must miss at tt. It edits the copy's merged extraction,
# which is what the whole circuit simulates for the drawn start-up.

source [file join [file dirname [info script]] extraction.tcl]
edit_extraction build/layout/startup.merged.spice \
    {^(X\S+ k1) sleep (vdd vdd sg13_lv_pmos w=0.15u l=10u .*)$} {\1 vss \2} "pull-up device on sleep"
