load startup
cellname delete (UNNAMED)
units microns
drc off

# rows: long devices around band_y, then the vss rail, the nmos row, the pmos row and the vdd rail
set band_y 7.2
set vss_y 14.2
set row_n 15.3
set row_p 17.3
set vdd_y 18.5
set gap_y 16.3
set link_y 16.93

source [file join [file dirname [info script]] paint.tcl]

# vias from metal1 up to metal top at one point, with a pad on each metal between
proc stack {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        via $level $x $y
        if {$level > 1} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    rect metal$top [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# A generated device is placed by its channel centre, which the generator puts
# off the cell's origin when only one gate contact is drawn; the centre is read
# from the cell's own drain and source labels. A turned device is rotated a
# quarter clockwise, so its drain and source lie above and below the channel.
proc device {name type x y turn args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 viagate 0 guard 0
    load [instance list celldef $name]
    select top cell
    findlabel D
    lassign [box values] drain_x centre_y
    findlabel S
    set centre_x [expr {($drain_x + [lindex [box values] 0]) / 2.0}]
    select top cell
    lassign [box values] x1 y1 x2 y2
    load startup
    select cell $name
    if {$turn} {
        rotate 90
        move to [expr {$x - ($centre_y - $y1)}] [expr {$y - ($x2 - $centre_x)}]
    } else {
        move to [expr {$x - ($centre_x - $x1)}] [expr {$y - ($centre_y - $y1)}]
    }
    select clear
}

proc capacitor {name size x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

# a tie strip along a line: diffusion (psd or nsd), its contacts and metal1
proc tie_strip {type x1 y1 x2 y2} {
    rect ${type}d [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    rect ${type}c [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect metal1 [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]
}

# metal1 over a small source or drain contact, stretched up or down for a via1 and
# for the metal1 area rule; returns the via's height
proc contact_pad {x y direction} {
    if {$direction eq "up"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.29}]
        set via_y [expr {$y + 0.105}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.08}]
        set via_y [expr {$y - 0.105}]
    }
    via 1 $x $via_y
    return $via_y
}

# inverter: nmos below, pmos above, gates joined in poly across the well edge,
# drains joined on metal1 at the left and the input contacted on the poly at contact_x
proc inverter {name x width length} {
    device ${name}_n sg13_lv_nmos $x $::row_n 0 w $width l $length nf 1 topc 0 botc 0
    device ${name}_p sg13_lv_pmos $x $::row_p 0 w $width l $length nf 1 topc 0 botc 0
    set half_length [expr {$length / 2.0}]
    set half_width [expr {$width / 2.0}]
    rect poly [expr {$x - $half_length}] [expr {$::row_n + $half_width}] \
        [expr {$x + $half_length}] [expr {$::row_p - $half_width}]
}

# the input contact of an inverter, on a poly tongue in the gap between the rows
proc gate_contact {x_from x y} {
    rect poly [expr {min($x_from, $x - 0.15)}] [expr {$y - 0.15}] [expr {max($x_from, $x + 0.15)}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.185}] [expr {$x + 0.13}] [expr {$y + 0.185}]
}

# long devices: nmos sinks and the sense on the left, the pull-up chain in its
# own n-well on the right, all turned so that their lengths run up the block
set sink_xs {1.4 2.6 3.8}
set sense_x 5.6
set pull_xs {12.2 11.0 9.8 8.6 7.4}
set pull_tie_x 13.25

foreach index {1 2 3} x $sink_xs {
    device xsink$index sg13_lv_nmos $x $band_y 1 w 0.15 l 12 nf 1 polycov 70
}
device xsense sg13_lv_nmos $sense_x $band_y 1 w 1.5 l 3 nf 1
foreach index {1 2 3 4 5} x $pull_xs {
    device xpull$index sg13_lv_pmos $x $band_y 1 w 0.15 l 10 nf 1 polycov 70
}

# injector above the sense, its gate contact facing the kick wire
set inj_x 6.0
set inj_y 10.6
device xinj sg13_lv_nmos $inj_x $inj_y 0 w 0.5 l 0.13 nf 1 topc 0 botc 1

# substrate ties: a rail under the long devices, up the left edge and across under the nmos row
tie_strip ps 0.4 0.3 13.0 0.3
tie_strip ps 0.4 0.3 0.4 $vss_y
tie_strip ps 0.4 $vss_y 11.0 $vss_y

# n-well of the pull-up chain and its tie, which runs on to the vdd rail
rect nwell 6.8 1.0 13.9 13.4
tie_strip ns $pull_tie_x 1.5 $pull_tie_x 12.9
vwire metal1 $pull_tie_x 12.9 $vdd_y 0.26

# sink and sense sources down to the rail
set sink_bottom [expr {$band_y - 6.22}]
set sink_top [expr {$band_y + 6.22}]
foreach x $sink_xs {
    rect metal1 [expr {$x - 0.105}] 0.3 [expr {$x + 0.105}] $sink_bottom
}
set sense_bottom [expr {$band_y - 1.69}]
set sense_top [expr {$band_y + 1.69}]
rect metal1 [expr {$sense_x - 0.105}] 0.3 [expr {$sense_x + 0.105}] $sense_bottom

# ngate: the sinks' gate bars joined to the sense's
rect metal1 [expr {[lindex $sink_xs 0] - 0.385}] [expr {$band_y - 0.13}] \
    [expr {$sense_x - 0.89}] [expr {$band_y + 0.13}]

# pull-up chain: series links at alternate ends, vdd at xpull1, kick at xpull5
set pull_bottom [expr {$band_y - 5.22}]
set pull_top [expr {$band_y + 5.22}]
proc chain_link {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.105}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.105}]
}
chain_link [lindex $pull_xs 0] [lindex $pull_xs 1] $pull_top
chain_link [lindex $pull_xs 1] [lindex $pull_xs 2] $pull_bottom
chain_link [lindex $pull_xs 2] [lindex $pull_xs 3] $pull_top
chain_link [lindex $pull_xs 3] [lindex $pull_xs 4] $pull_bottom
chain_link [lindex $pull_xs 0] $pull_tie_x $pull_bottom

# gates of xpull2 to xpull5 on vss, dropped on metal2 to the bottom rail
rect metal1 [expr {[lindex $pull_xs 4] - 0.385}] [expr {$band_y - 0.13}] \
    [expr {[lindex $pull_xs 1] + 0.385}] [expr {$band_y + 0.13}]
set pull_vss_x 8.0
via 1 $pull_vss_x $band_y
vwire metal2 $pull_vss_x 0.3 $band_y
via 1 $pull_vss_x 0.3

# kick: xpull5's end, the sense's drain and the injector's gate
set kick_x 5.0
set kick_via_x 7.715
rect metal1 [expr {$sense_x - 0.68}] [expr {$sense_top - 0.13}] [expr {$kick_x + 0.105}] [expr {$sense_top + 0.13}]
vwire metal1 $kick_x $sense_top $pull_top 0.21
chain_link $kick_x [expr {$kick_via_x + 0.05}] $pull_top
via 1 $kick_via_x $pull_top
set inj_gate_y [expr {$inj_y - 0.47}]
rect metal1 [expr {$kick_x - 0.105}] [expr {$inj_gate_y - 0.08}] [expr {$inj_x + 0.13}] [expr {$inj_gate_y + 0.08}]

# injector source on the sense's far gate bar (ngate), drain up to vdd on metal3
set inj_source_x [expr {$inj_x + 0.255}]
set inj_drain_x [expr {$inj_x - 0.255}]
set ngate_x 6.6
set ngate_via_y 9.9
rect metal1 [expr {$ngate_x - 0.11}] [expr {$band_y + 1.4}] [expr {$ngate_x + 0.11}] [expr {$inj_y + 0.18}]
rect metal1 $inj_source_x [expr {$inj_y - 0.18}] [expr {$ngate_x + 0.11}] [expr {$inj_y + 0.18}]
via 1 $ngate_x $ngate_via_y
stack $inj_drain_x $inj_y 3
hwire metal3 $inj_drain_x $pull_tie_x $inj_y
stack $pull_tie_x $inj_y 3

# sink drains (wake, late, last) up on metal2
foreach x $sink_xs {
    rect metal1 [expr {$x - 0.13}] [expr {$sink_top - 0.13}] [expr {$x + 0.13}] [expr {$sink_top + 0.24}]
    via 1 $x [expr {$sink_top + 0.05}]
}
set sink_via_y [expr {$sink_top + 0.05}]

# small devices, one column each from the left: wake inverter, set2, hold
# inverter, set3, cascode inverter, set1 over off_kick, off_pgate over off_ngate,
# sleep inverter
set wake_x 1.0
set set2_x 2.45
set hold_x 3.85
set set3_x 5.25
set last_x 6.6
set set1_x 8.0
set off_x 9.2
set sleep_x 10.45

inverter xwake $wake_x 0.15 0.5
inverter xhold $hold_x 0.15 0.5
inverter xlast $last_x 0.15 0.5
device xset2 sg13_lv_pmos $set2_x $row_p 0 w 0.15 l 0.13 nf 1 topc 0 botc 1
device xset3 sg13_lv_pmos $set3_x $row_p 0 w 0.15 l 0.13 nf 1 topc 0 botc 1
device xset1 sg13_lv_pmos $set1_x $row_p 0 w 0.15 l 0.13 nf 1 topc 0 botc 1
device xoff_kick sg13_lv_nmos $set1_x $row_n 0 w 0.15 l 0.13 nf 1 topc 1 botc 0
device xoff_pgate sg13_lv_pmos $off_x $row_p 0 w 0.15 l 0.13 nf 1 topc 0 botc 1
device xoff_ngate sg13_lv_nmos $off_x $row_n 0 w 0.15 l 0.13 nf 1 topc 1 botc 0
inverter xsleep $sleep_x 0.3 0.13

# n-well of the pmos row, tied along the vdd rail
rect nwell -0.2 $gap_y 13.9 19.0
tie_strip ns 0.3 $vdd_y 13.4 $vdd_y

# supplies: sources of the nmos row down to vss, of the pmos row up to vdd
foreach {x offset} [list $wake_x 0.47 $hold_x 0.47 $last_x 0.47 $set1_x 0.285 $off_x 0.285 $sleep_x -0.255] {
    set source_x [expr {$x + $offset}]
    rect metal1 [expr {$source_x - 0.105}] $vss_y [expr {$source_x + 0.105}] $row_n
}
foreach {x offset} [list $wake_x 0.47 $set2_x 0.285 $hold_x 0.47 $set3_x 0.285 $last_x 0.47 \
        $set1_x 0.285 $off_x 0.285 $sleep_x -0.255] {
    set source_x [expr {$x + $offset}]
    rect metal1 [expr {$source_x - 0.105}] [expr {$row_p - 0.08}] [expr {$source_x + 0.105}] $vdd_y
}

# inverter outputs: drains joined at the left of each inverter
foreach {x offset} [list $wake_x 0.47 $hold_x 0.47 $last_x 0.47 $sleep_x -0.255] {
    set drain_x [expr {$x - $offset}]
    rect metal1 [expr {$drain_x - 0.13}] [expr {$row_n - 0.08}] [expr {$drain_x + 0.13}] [expr {$row_p + 0.08}]
}
# the sleep inverter's drains are on its right, so that enable can reach its gate from the left
set sleep_drain_x [expr {$sleep_x + 0.255}]

# inverter inputs
set wake_in_x [expr {$wake_x + 0.4}]
set hold_in_x [expr {$hold_x + 0.4}]
set last_in_x [expr {$last_x + 0.4}]
set enable_in_x [expr {$sleep_x - 0.45}]
gate_contact [expr {$wake_x + 0.25}] $wake_in_x $gap_y
gate_contact [expr {$hold_x + 0.25}] $hold_in_x $gap_y
gate_contact [expr {$last_x + 0.25}] $last_in_x $gap_y
gate_contact [expr {$sleep_x - 0.065}] $enable_in_x [expr {$link_y - 0.23}]
rect metal1 [expr {$enable_in_x - 0.13}] [expr {$link_y - 0.23}] [expr {$enable_in_x + 0.13}] [expr {$link_y + 0.08}]

# wake_b and hold_b to the next set device's gate
rect metal1 [expr {$wake_x - 0.6}] [expr {$link_y - 0.08}] [expr {$set2_x + 0.13}] [expr {$link_y + 0.08}]
rect metal1 [expr {$hold_x - 0.6}] [expr {$link_y - 0.08}] [expr {$set3_x + 0.13}] [expr {$link_y + 0.08}]

# enable: set1, off_pgate and the sleep inverter; sleep: off_kick and off_ngate
rect metal1 [expr {$set1_x - 0.13}] [expr {$link_y - 0.08}] [expr {$enable_in_x + 0.13}] [expr {$link_y + 0.08}]
set sleep_line_y [expr {$row_n + 0.37}]
rect metal1 [expr {$set1_x - 0.13}] [expr {$sleep_line_y - 0.08}] [expr {$sleep_drain_x + 0.13}] [expr {$sleep_line_y + 0.08}]

# set device drains and the off devices' drains, each to a via1
set set2_via_y [contact_pad [expr {$set2_x - 0.285}] $row_p up]
set set3_via_y [contact_pad [expr {$set3_x - 0.285}] $row_p up]
set set1_via_y [contact_pad [expr {$set1_x - 0.285}] $row_p up]
set pgate_via_y [contact_pad [expr {$off_x - 0.285}] $row_p up]
set off_kick_via_y [contact_pad [expr {$set1_x - 0.285}] $row_n down]
set off_ngate_via_y [contact_pad [expr {$off_x - 0.285}] $row_n down]
foreach x [list $wake_in_x $hold_in_x $last_in_x] {
    via 1 $x $gap_y
}

# wake: sink1, the wake inverter's input, set1 and the timer
set track(wake) 19.5
set track(late) 20.1
set track(last) 20.7
vwire metal2 [lindex $sink_xs 0] $sink_via_y $track(wake)
via 2 [lindex $sink_xs 0] $track(wake)
vwire metal2 [expr {$set1_x - 0.285}] $set1_via_y $track(wake)
via 2 [expr {$set1_x - 0.285}] $track(wake)

# late: sink2, set2, the hold inverter's input and the timer
set late_y $gap_y
vwire metal2 [lindex $sink_xs 1] $sink_via_y $late_y
vwire metal2 [expr {$set2_x - 0.285}] $set2_via_y $late_y
hwire metal2 [expr {$set2_x - 0.285}] $hold_in_x $late_y
vwire metal2 $hold_in_x $late_y $track(late)
via 2 $hold_in_x $track(late)

# last: sink3, set3, the cascode inverter's input and the timer
set last_y 14.9
vwire metal2 [lindex $sink_xs 2] $sink_via_y $last_y
hwire metal2 [lindex $sink_xs 2] $last_in_x $last_y
vwire metal2 [expr {$set3_x - 0.285}] $set3_via_y $last_y
vwire metal2 $last_in_x $last_y $track(last)
via 2 $last_in_x $track(last)

# kick up to off_kick, ngate up to off_ngate, pgate to its port
vwire metal2 $kick_via_x $pull_top $off_kick_via_y
hwire metal2 $ngate_x [expr {$off_x - 0.285}] $ngate_via_y
vwire metal2 [expr {$off_x - 0.285}] $ngate_via_y $off_ngate_via_y
vwire metal2 [expr {$off_x - 0.285}] $pgate_via_y [expr {$pgate_via_y + 0.5}]

# sleep down to xpull1's gate
set sleep_via_y 16.0
set pull_gate_y 10.4
set pull_gate_x [expr {[lindex $pull_xs 0] - 0.305}]
via 1 $sleep_drain_x $sleep_via_y
vwire metal2 $sleep_drain_x $pull_gate_y $sleep_via_y
hwire metal2 $sleep_drain_x $pull_gate_x $pull_gate_y
rect metal1 [expr {$pull_gate_x - 0.105}] [expr {$pull_gate_y - 0.15}] [expr {$pull_gate_x + 0.105}] [expr {$pull_gate_y + 0.15}]
via 1 $pull_gate_x $pull_gate_y

# timers: 1 left of the devices, 3 over 2 at the right
set timer1_x -11.9
set timer_x 21.4
capacitor xtimer1 20.6 $timer1_x 10.9
capacitor xtimer2 6.8 $timer_x 4.0
capacitor xtimer3 11.6 $timer_x 15.4

# bottom plates: a metal5 tab off each plate, reached from the metal3 tracks
proc plate_tab {x1 x2 y} {
    rect metal5 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}
set wake_tab_x -0.6
plate_tab -1.2 -0.3 $track(wake)
hwire metal3 $wake_tab_x [expr {$set1_x - 0.285}] $track(wake)
via 3 $wake_tab_x $track(wake)
via 4 $wake_tab_x $track(wake)
rect metal4 [expr {$wake_tab_x - 0.2}] [expr {$track(wake) - 0.2}] [expr {$wake_tab_x + 0.2}] [expr {$track(wake) + 0.2}]

set late_x 14.2
set late_tab_y 4.0
hwire metal3 $hold_in_x $late_x $track(late)
vwire metal3 $late_x $late_tab_y $track(late)
plate_tab 13.9 17.6 $late_tab_y
via 3 $late_x $late_tab_y
via 4 $late_x $late_tab_y
rect metal4 [expr {$late_x - 0.2}] [expr {$late_tab_y - 0.2}] [expr {$late_x + 0.2}] [expr {$late_tab_y + 0.2}]

set last_tab_x 14.8
hwire metal3 $last_in_x $last_tab_x $track(last)
plate_tab 14.5 15.2 $track(last)
via 3 $last_tab_x $track(last)
via 4 $last_tab_x $track(last)
rect metal4 [expr {$last_tab_x - 0.2}] [expr {$track(last) - 0.2}] [expr {$last_tab_x + 0.2}] [expr {$track(last) + 0.2}]

# top plates on vdd: a topmetal1 strap over the devices, down to the vdd rail at one stack
set strap_x 12.5
stack $strap_x $vdd_y 5
rect via5 [expr {$strap_x - 0.31}] [expr {$vdd_y - 0.31}] [expr {$strap_x + 0.31}] [expr {$vdd_y + 0.31}]
rect metal6 -2.5 [expr {$vdd_y - 1.0}] 16.8 [expr {$vdd_y + 1.0}]
rect metal6 [expr {$timer_x - 0.9}] 4.0 [expr {$timer_x + 0.9}] 12.0

# ports, in the schematic's order, then the probed inner nets
set labels [list \
    vdd metal1 6.0 $vdd_y \
    vss metal1 6.0 $vss_y \
    enable metal1 [expr {$off_x + 0.6}] $link_y \
    pgate metal2 [expr {$off_x - 0.285}] [expr {$pgate_via_y + 0.4}] \
    ngate metal1 [lindex $sink_xs 1] $band_y \
    sleep metal1 $sleep_drain_x [expr {$link_y - 0.1}] \
    wake_b metal1 [expr {$wake_x - 0.47}] [expr {$row_p - 0.6}] \
    hold_b metal1 [expr {$hold_x - 0.47}] [expr {$row_p - 0.6}] \
    cascode_wake_b metal1 [expr {$last_x - 0.47}] [expr {$row_p - 0.6}]]
set index 1
foreach {name layer x y} $labels {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make $index
    incr index
}
foreach {name layer x y} [list \
    kick metal1 $kick_x 11.5 \
    wake metal3 3.0 $track(wake) \
    late metal3 10.0 $track(late) \
    last metal3 10.0 $track(last)] {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
}

writeall force
gds write startup.gds
quit -noprompt
