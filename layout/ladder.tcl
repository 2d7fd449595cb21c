load ladder
cellname delete (UNNAMED)
units microns
drc off

# array pitches, with the units turned a quarter to keep the block near square
set pitch 11.2
set row_pitch 35.6
set strips {-16.76 -8.38 0 8.38 16.76}
set side_tie [expr {-$pitch / 2.0 - 0.5}]
set far_tie [expr {10 * $pitch - $side_tie}]

# column of switches and inverters right of the array
set column [expr {$far_tie + 0.5 + 1.8}]
set spacing 1.6
set inverter_x [expr {$column + 2 * $spacing}]
set pmos_x [expr {$column + 5.0}]
set tap_x [expr {$pmos_x + 1.2}]

source [file join [file dirname [info script]] paint.tcl]

proc device {name type x y turn args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 viagate 0 guard 0
    select cell $name
    if {$turn} { rotate 90 }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
}

# a pin is a vertical stretch of metal1, metal2 or metal3 that its net's metal3 drop reaches
proc pin {net layer x y1 {y2 ""}} {
    if {$y2 eq ""} { set y2 $y1 }
    lappend ::pins($net) [list $layer $x $y1 $y2]
}

# via1 and via2 over a small diffusion contact, with metal1 stretched by reach for its minimum area
proc contact_stack {x y reach} {
    rect metal1 [expr {min($x - 0.145, $x + $reach)}] [expr {$y - 0.105}] \
        [expr {max($x + 0.145, $x + $reach)}] [expr {$y + 0.105}]
    via 1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via 2 $x $y
}

# a strap joins a unit's strips on metal2
proc strap {net x y ends offsets} {
    vwire metal2 $x [expr {$y + [lindex $ends 0]}] [expr {$y + [lindex $ends 1]}]
    foreach offset $offsets { via 1 $x [expr {$y + $offset}] }
    pin $net metal2 $x [expr {$y + [lindex $ends 0]}] [expr {$y + [lindex $ends 1]}]
}

proc ladder_unit {name row col source drain} {
    set x [expr {$col * $::pitch}]
    set y [expr {$row * $::row_pitch}]
    device $name sg13_lv_pmos $x $y 1 w 10 l 8 nf 4 conn_gates 1
    if {$drain eq ""} {
        # dummy: strips and gate bars run out to the side tie on one net
        if {$col < 5} {
            set from $::side_tie
            set to [expr {$x + 4.78}]
        } else {
            set from [expr {$x - 4.78}]
            set to $::far_tie
        }
        foreach strip $::strips { hwire metal1 $from $to [expr {$y + $strip}] 0.26 }
        return
    }
    lassign [lindex $::straps $row] source_x drain_x
    strap $source [expr {$x + $source_x}] $y {-8.38 8.38} {-8.38 8.38}
    strap $drain [expr {$x + $drain_x}] $y {-16.76 16.76} {-16.76 0 16.76}
}

# strap offsets of source and drain in rows 0, 1 and 2, so that no two drops of a column meet
set straps {{-4.0 -2.4} {-0.8 0.8} {2.4 4.0}}

# placement (name, row, column, source, drain)
# each shunt pair and the termination pair sit point-symmetric about the centre unit in
# rows 2 and 0, and the series units along row 1, so a linear gradient cancels in each split
set placement {
    xterminal_upper 2 9 rail0 terminal
    xterminal_lower 0 1 terminal dump_line
    xshunt0_upper 2 1 rail0 shunt0
    xshunt0_lower 0 9 shunt0 branch0
    xshunt1_upper 2 8 rail1 shunt1
    xshunt1_lower 0 2 shunt1 branch1
    xshunt2_upper 2 2 rail2 shunt2
    xshunt2_lower 0 8 shunt2 branch2
    xshunt3_upper 2 7 rail3 shunt3
    xshunt3_lower 0 3 shunt3 branch3
    xshunt4_upper 2 3 rail4 shunt4
    xshunt4_lower 0 7 shunt4 branch4
    xshunt5_upper 2 6 rail5 shunt5
    xshunt5_lower 0 4 shunt5 branch5
    xshunt6_upper 2 4 rail6 shunt6
    xshunt6_lower 0 6 shunt6 branch6
    xshunt7_upper 2 5 top shunt7
    xshunt7_lower 0 5 shunt7 branch7
    xseries1 1 8 rail1 rail0
    xseries2 1 2 rail2 rail1
    xseries3 1 7 rail3 rail2
    xseries4 1 3 rail4 rail3
    xseries5 1 6 rail5 rail4
    xseries6 1 4 rail6 rail5
    xseries7 1 5 top rail6
    xdummy0 0 0 top {}
    xdummy1 0 10 top {}
    xdummy2 1 0 top {}
    xdummy3 1 1 top {}
    xdummy4 1 9 top {}
    xdummy5 1 10 top {}
    xdummy6 2 0 top {}
    xdummy7 2 10 top {}
}

foreach {name row col source drain} $placement {
    ladder_unit $name $row $col $source $drain
    set gate($row,$col) [expr {$drain ne ""}]
}

# gate line: metal1 between neighbours on lgate, metal2 across the ties between rows
foreach row {0 1 2} {
    set y [expr {$row * $row_pitch}]
    for {set col 0} {$col < 10} {incr col} {
        if {!$gate($row,$col) || !$gate($row,[expr {$col + 1}])} continue
        set x [expr {$col * $pitch}]
        rect metal1 [expr {$x + 5.14}] [expr {$y - 16.76}] [expr {$x + $pitch - 5.14}] [expr {$y + 16.76}]
        if {$row < 2 && $gate([expr {$row + 1}],$col) && $gate([expr {$row + 1}],[expr {$col + 1}])} {
            set middle [expr {$x + $pitch / 2.0}]
            set upper [expr {$y + $row_pitch - 16.4}]
            via 1 $middle [expr {$y + 16.4}]
            via 1 $middle $upper
            vwire metal2 $middle [expr {$y + 16.4}] $upper
        }
    }
}

# n-well over the array, tied to top by a comb of nsd strips around and between the rows
set top_edge [expr {2.5 * $row_pitch}]
set bottom_edge [expr {-0.5 * $row_pitch}]
rect nwell [expr {$side_tie - 0.5}] [expr {$bottom_edge - 0.5}] [expr {$far_tie + 0.5}] [expr {$top_edge + 0.5}]
proc tie_strip {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    rect nsc [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect metal1 [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]
}
foreach row {-0.5 0.5 1.5 2.5} {
    set y [expr {$row * $row_pitch}]
    tie_strip $side_tie $y $far_tie $y
}
tie_strip $side_tie $bottom_edge $side_tie $top_edge
tie_strip $far_tie $bottom_edge $far_tie $top_edge
pin top metal1 $side_tie $bottom_edge $top_edge

# switch slices, one per bit from the bottom, widths as in the schematic
set widths {0.3 0.3 0.3 0.3 0.3 0.6 1.2 2.4}
set slice_bottom -15.0
foreach bit {0 1 2 3 4 5 6 7} width $widths {
    set gate_y [expr {$slice_bottom + $width + 0.59}]
    set switch_y [expr {$gate_y - 0.22 - $width / 2.0}]
    set inverter_y [expr {$gate_y - 0.37}]
    set inverse_y [expr {$switch_y - $width / 2.0 - 0.22}]
    set dump_x [expr {$column + $spacing}]

    device xout$bit sg13_lv_nmos $column [expr {$switch_y + 0.095}] 0 w $width l 0.13 nf 1 topc 1 botc 0
    device xdump$bit sg13_lv_nmos $dump_x [expr {$switch_y - 0.095}] 0 w $width l 0.13 nf 1 topc 0 botc 1
    device xinverter${bit}_n sg13_lv_nmos $inverter_x [expr {$inverter_y + 0.095}] 0 w 0.3 l 0.13 nf 1 topc 1 botc 0
    # the pmos's own n-well makes its box centre lie 0.065 below its origin
    device xinverter${bit}_p sg13_lv_pmos $pmos_x [expr {$inverter_y + 0.03}] 0 w 0.3 l 0.13 nf 1 topc 1 botc 0

    # code gates
    hwire metal1 [expr {$column + 0.02}] [expr {$pmos_x - 0.02}] $gate_y 0.16
    set code_y($bit) $gate_y

    # branch: shared drains, stacked up to the branch track
    # kept under 0.3 um so that the wide-metal spacing to the code line does not apply
    set contact_height [expr {min($width - 0.14, 0.26)}]
    rect metal1 [expr {$column + 0.125}] [expr {$switch_y - $contact_height / 2.0}] \
        [expr {$dump_x - 0.125}] [expr {$switch_y + $contact_height / 2.0}]
    contact_stack [expr {$column + $spacing / 2.0}] $switch_y 0
    pin branch$bit metal2 [expr {$column + $spacing / 2.0}] $switch_y
    set track(branch$bit) $switch_y

    # line and supply contacts
    contact_stack [expr {$column - 0.255}] $switch_y -0.35
    contact_stack [expr {$dump_x + 0.255}] $switch_y 0.35
    contact_stack [expr {$inverter_x - 0.255}] $inverter_y -0.35
    lappend line_ys $switch_y
    lappend ground_ys $inverter_y

    # inverse: dump gate, inverter drains
    hwire metal1 [expr {$dump_x + 0.02}] [expr {$inverter_x + 0.235}] $inverse_y 0.16
    rect metal1 [expr {$inverter_x + 0.125}] [expr {$inverse_y - 0.08}] [expr {$inverter_x + 0.385}] $inverter_y
    hwire metal1 [expr {$inverter_x + 0.275}] [expr {$pmos_x - 0.275}] $inverter_y 0.16
    hwire metal1 [expr {$pmos_x + 0.275}] [expr {$tap_x - 0.15}] $inverter_y 0.16

    set slice_top [expr {$gate_y + 0.15}]
    if {$bit == 0} { set column_bottom $slice_bottom }
    set slice_bottom [expr {$slice_top + 0.6}]
}
set column_top $slice_top

# out line, dump line and vss spines
vwire metal3 [expr {$column - 0.255}] [lindex $line_ys 0] [lindex $line_ys end]
vwire metal3 [expr {$column + $spacing + 0.255}] [lindex $line_ys 0] [lindex $line_ys end]
pin dump_line metal3 [expr {$column + $spacing + 0.255}] [lindex $line_ys 0] [lindex $line_ys end]
set track(dump_line) [expr {([lindex $line_ys 0] + [lindex $line_ys 1]) / 2.0}]
set tie_y [expr {$column_bottom - 1.0}]
vwire metal3 [expr {$inverter_x - 0.255}] $tie_y [lindex $ground_ys end]

# substrate tie under the switches, n-well tie beside the inverters
rect psd [expr {$column - 0.8}] [expr {$tie_y - 0.18}] [expr {$inverter_x + 0.4}] [expr {$tie_y + 0.18}]
rect psc [expr {$column - 0.7}] [expr {$tie_y - 0.08}] [expr {$inverter_x + 0.3}] [expr {$tie_y + 0.08}]
rect metal1 [expr {$column - 0.8}] [expr {$tie_y - 0.13}] [expr {$inverter_x + 0.4}] [expr {$tie_y + 0.13}]
via 1 [expr {$inverter_x - 0.255}] $tie_y
rect metal2 [expr {$inverter_x - 0.505}] [expr {$tie_y - 0.15}] [expr {$inverter_x - 0.005}] [expr {$tie_y + 0.15}]
via 2 [expr {$inverter_x - 0.255}] $tie_y
rect nwell [expr {$inverter_x + 1.0}] [expr {$column_bottom - 0.5}] [expr {$tap_x + 0.6}] [expr {$column_top + 0.5}]
rect nsd [expr {$tap_x - 0.18}] [expr {$column_bottom - 0.1}] [expr {$tap_x + 0.18}] [expr {$column_top + 0.1}]
rect nsc [expr {$tap_x - 0.08}] $column_bottom [expr {$tap_x + 0.08}] $column_top
rect metal1 [expr {$tap_x - 0.15}] [expr {$column_bottom - 0.05}] [expr {$tap_x + 0.15}] [expr {$column_top + 0.05}]

# tracks on metal4: rails in row 2, shunts in row 1, branches at their slices in row 0
set y [expr {2 * $row_pitch - 12.0}]
foreach net {top rail6 rail5 rail4 rail3 rail2 rail1 rail0} {
    set track($net) $y
    set y [expr {$y + 1.0}]
}
set y [expr {$row_pitch - 4.0}]
foreach net {terminal shunt7 shunt6 shunt5 shunt4 shunt3 shunt2 shunt1 shunt0} {
    set track($net) $y
    set y [expr {$y + 1.0}]
}

# drops on metal3 from each pin to its track
foreach net [array names pins] {
    set y $track($net)
    set xs {}
    foreach point $pins($net) {
        lassign $point layer x low high
        set reach [expr {min(max($y, $low), $high)}]
        if {$layer eq "metal1"} {
            via 1 $x $reach
            rect metal2 [expr {$x - 0.15}] [expr {$reach - 0.25}] [expr {$x + 0.15}] [expr {$reach + 0.25}]
        }
        if {$layer ne "metal3"} { via 2 $x $reach }
        via 3 $x $y
        if {abs($reach - $y) < 0.1} {
            vwire metal3 $x [expr {$y - 0.1}] [expr {$y + 0.1}]
        } else {
            vwire metal3 $x $reach $y
        }
        lappend xs $x
    }
    hwire metal4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}

# ports, in the schematic's order
set ports [list \
    vdd metal1 [expr {$tap_x - 0.5}] [lindex $ground_ys end] \
    vss metal3 [expr {$inverter_x - 0.255}] [expr {[lindex $ground_ys 0] + 0.5}] \
    top metal4 [expr {5 * $pitch}] $track(top) \
    lgate metal1 [expr {4.5 * $pitch}] $row_pitch]
foreach bit {0 1 2 3 4 5 6 7} {
    lappend ports code$bit metal1 [expr {$column + 0.65}] $code_y($bit)
}
lappend ports out_line metal3 [expr {$column - 0.255}] [expr {[lindex $line_ys 0] + 0.5}] \
    dump_line metal3 [expr {$column + $spacing + 0.255}] [expr {[lindex $line_ys 0] + 0.5}]
set index 1
foreach {name layer x y} $ports {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make $index
    incr index
}

writeall force
gds write ladder.gds
quit -noprompt
