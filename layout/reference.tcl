load reference
cellname delete (UNNAMED)
units microns
drc off

# device sizes in um, as in spice/reference.sp
set m_w 3
set m_l 3
set cascode_n_w 16
set cascode_n_l 1
set mirror_w 4
set mirror_l 2
set cascode_p_w 8
set cascode_p_l 0.5
set switch_w 4
set switch_l 0.13
set rs_w 1
set rs_l 181
set rcn_w 0.5
set rcn_l 70
set rcp_w 0.5
set rcp_l 140

# longest resistor segment, and the common vss tie along the bottom
set segment_max 37
set tie_y 0.5

source [file join [file dirname [info script]] paint.tcl]

# generated devices are centred on their channel (both gate contacts, no guard ring)
proc device {name type x y args} {
    box values 0 0 0 0
    if {$type eq "rppd"} {
        magic::gencell sg13g2::rppd $name {*}$args bar 0 guard 0 vias 0
    } else {
        magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 viagate 0 guard 0
    }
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

# a pin is a point or vertical stretch of metal1, metal2 or metal3 that its net's metal3 drop reaches
proc pin {net layer x y1 {y2 ""}} {
    if {$y2 eq ""} { set y2 $y1 }
    lappend ::pins($net) [list $layer $x $y1 $y2]
}

# a via1 landing on a gate bar, which is too thin for it; the pad grows away from the channel
proc gate_pad {x bar_y direction} {
    if {$direction eq "up"} {
        rect metal1 [expr {$x - 0.15}] [expr {$bar_y - 0.08}] [expr {$x + 0.15}] [expr {$bar_y + 0.28}]
        return [expr {$bar_y + 0.1}]
    }
    rect metal1 [expr {$x - 0.15}] [expr {$bar_y - 0.28}] [expr {$x + 0.15}] [expr {$bar_y + 0.08}]
    return [expr {$bar_y - 0.1}]
}

# generated mos geometry: source and drain strips sit 0.19 outside the gate,
# gate bars 0.22 beyond the channel's width
proc strip_offset {length} { expr {$length / 2.0 + 0.19} }
proc bar_offset {width} { expr {$width / 2.0 + 0.22} }

# resistor bank
# straight segments side by side at one poly spacing, R_CP, R_CN and R_S from
# the left, a dummy at each end; each resistor starts at the top of its first
# segment and zigzags through the others on metal1
set poly_gap 1.0
proc segment_length {length} {
    set count [expr {int(ceil(double($length) / $::segment_max - 1e-9))}]
    list $count [expr {round(100.0 * $length / $count) / 100.0}]
}
lassign [segment_length $rcp_l] rcp_count rcp_segment
lassign [segment_length $rcn_l] rcn_count rcn_segment
lassign [segment_length $rs_l] rs_count rs_segment
set longest [tcl::mathfunc::max $rcp_segment $rcn_segment $rs_segment]
set res_y [expr {$tie_y + $longest / 2.0 + 1.3}]

set strips [list [list xdummy_left $rcp_w $rcp_segment]]
foreach {prefix width segment count} [list xrcp $rcp_w $rcp_segment $rcp_count \
        xrcn $rcn_w $rcn_segment $rcn_count xrs $rs_w $rs_segment $rs_count] {
    for {set index 1} {$index <= $count} {incr index} {
        lappend strips [list $prefix$index $width $segment]
    }
}
lappend strips [list xdummy_right $rs_w $rs_segment]

set x 0.0
set last_width ""
foreach strip $strips {
    lassign $strip name width segment
    if {$last_width ne ""} {
        set x [expr {$x + $last_width / 2.0 + $poly_gap + $width / 2.0}]
    }
    device $name rppd $x $res_y w $width l $segment
    set res_x($name) $x
    set last_width $width
}
set bank_right [expr {$x + $last_width / 2.0}]

proc head_y {segment side} {
    set offset [expr {$segment / 2.0 + 0.28}]
    if {$side eq "top"} { return [expr {$::res_y + $offset}] }
    expr {$::res_y - $offset}
}

# joins two heads on metal1 across the gap
proc head_link {x1 x2 width y} {
    set half [expr {$width / 2.0 - 0.02}]
    rect metal1 [expr {$x1 - $half}] [expr {$y - 0.145}] [expr {$x2 + $half}] [expr {$y + 0.145}]
}

# metal1 round a head that carries a pin
proc head_pin {net x width y} {
    set half [expr {$width / 2.0 - 0.02}]
    rect metal1 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
    pin $net metal1 $x $y
}

# a head straight down to the vss tie
proc head_to_tie {x y} {
    rect metal1 [expr {$x - 0.13}] $::tie_y [expr {$x + 0.13}] $y
}

proc resistor {prefix count width segment start end} {
    set first $::res_x(${prefix}1)
    head_pin $start $first $width [head_y $segment top]
    set side bottom
    for {set index 1} {$index < $count} {incr index} {
        head_link $::res_x($prefix$index) $::res_x($prefix[expr {$index + 1}]) $width [head_y $segment $side]
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
    set last $::res_x($prefix$count)
    if {$end eq "vss" && $side eq "bottom"} {
        head_to_tie $last [head_y $segment bottom]
    } else {
        head_pin $end $last $width [head_y $segment $side]
    }
}
resistor xrcp $rcp_count $rcp_w $rcp_segment pgate pcas
resistor xrcn $rcn_count $rcn_w $rcn_segment ncas ngate
resistor xrs $rs_count $rs_w $rs_segment s2 vss

foreach {name width segment} [list xdummy_left $rcp_w $rcp_segment xdummy_right $rs_w $rs_segment] {
    head_to_tie $res_x($name) [head_y $segment bottom]
    head_pin vss $res_x($name) $width [head_y $segment top]
}

# m1 and m2 array
# 5 x 5 units: m1 at the centre, the eight m2 units round it and a ring of
# dummies, so that a linear gradient cancels in the 1:8 ratio. Each inner row
# has metal2 lines for n2 on the drains, s2 on the sources and ngate over the
# top gate bars. In the middle row the n2 and s2 lines stop short of m1, which
# leaves on metal3 from its own strips at the lines' heights.
set unit_width [expr {$m_l + 0.68}]
set unit_height [expr {$m_w + 0.74}]
set pitch_x [expr {$unit_width + 0.52}]
set pitch_y [expr {$unit_height + 0.46}]
set tie_left [expr {$bank_right + 1.0}]
set array_x [expr {$tie_left + 1.0 + $unit_width / 2.0}]
set array_y [expr {$tie_y + 1.0 + $unit_height / 2.0}]
set tie_top [expr {$array_y + 4 * $pitch_y + $unit_height / 2.0 + 1.0}]
set tie_middle [expr {$array_x + 4 * $pitch_x + $unit_width / 2.0 + 1.0}]
set m_strip [strip_offset $m_l]
set m_bar [bar_offset $m_w]
set line_offset [expr {min(0.7, $m_w / 2.0 - 0.22)}]
set m2_names {xm2a xm2b xm2c xm2d xm2e xm2f xm2g xm2h}

proc dummy_frame {x y strip bar} {
    foreach side {-1 1} {
        rect metal1 [expr {$x + $side * $strip - 0.13}] [expr {$y - $bar - 0.08}] \
            [expr {$x + $side * $strip + 0.13}] [expr {$y + $bar + 0.08}]
        rect metal1 [expr {$x - $strip - 0.13}] [expr {$y + $side * $bar - 0.08}] \
            [expr {$x + $strip + 0.13}] [expr {$y + $side * $bar + 0.08}]
    }
}

for {set row 0} {$row < 5} {incr row} {
    set y [expr {$array_y + $row * $pitch_y}]
    set n2_y [expr {$y + $line_offset}]
    set s2_y [expr {$y - $line_offset}]
    set ngate_y [expr {$y + $m_bar + 0.1}]
    for {set col 0} {$col < 5} {incr col} {
        set x [expr {$array_x + $col * $pitch_x}]
        set unit_x($col) $x
        if {$row == 0 || $row == 4 || $col == 0 || $col == 4} {
            device xdummy_m${row}_$col sg13_lv_nmos $x $y w $m_w l $m_l nf 1
            dummy_frame $x $y $m_strip $m_bar
            if {$row == 0} {
                rect metal1 [expr {$x - 0.13}] $tie_y [expr {$x + 0.13}] [expr {$y - $m_bar}]
            } elseif {$row == 4} {
                rect metal1 [expr {$x - 0.13}] [expr {$y + $m_bar}] [expr {$x + 0.13}] $tie_top
            } elseif {$col == 0} {
                rect metal1 $tie_left [expr {$y - 0.13}] [expr {$x - $m_strip}] [expr {$y + 0.13}]
            } else {
                rect metal1 [expr {$x + $m_strip}] [expr {$y - 0.13}] $tie_middle [expr {$y + 0.13}]
            }
            continue
        }
        if {$row == 2 && $col == 2} {
            device xm1 sg13_lv_nmos $x $y w $m_w l $m_l nf 1
            pin n1 metal1 [expr {$x - $m_strip}] $s2_y
            pin vss metal1 [expr {$x + $m_strip}] $n2_y
        } else {
            set m2_names [lassign $m2_names name]
            device $name sg13_lv_nmos $x $y w $m_w l $m_l nf 1
            via 1 [expr {$x - $m_strip}] $n2_y
            via 1 [expr {$x + $m_strip}] $s2_y
        }
        via 1 $x [gate_pad $x [expr {$y + $m_bar}] up]
    }
    if {$row == 0 || $row == 4} continue

    set left_x $unit_x(0)
    set right_x $unit_x(4)
    hwire metal2 $left_x $unit_x(3) $ngate_y
    pin ngate metal2 $left_x $ngate_y
    pin n2 metal2 [expr {$left_x - 1.2}] $n2_y
    pin s2 metal2 [expr {$left_x + 1.2}] $s2_y
    if {$row == 2} {
        hwire metal2 [expr {$left_x - 1.2}] [expr {$unit_x(1) - $m_strip}] $n2_y
        hwire metal2 [expr {$left_x + 1.2}] [expr {$unit_x(1) + $m_strip}] $s2_y
        hwire metal2 [expr {$unit_x(3) - $m_strip}] [expr {$right_x - 0.6}] $n2_y
        hwire metal2 [expr {$unit_x(3) + $m_strip}] [expr {$right_x + 0.6}] $s2_y
        pin n2 metal2 [expr {$right_x - 0.6}] $n2_y
        pin s2 metal2 [expr {$right_x + 0.6}] $s2_y
    } else {
        hwire metal2 [expr {$left_x - 1.2}] [expr {$unit_x(3) - $m_strip}] $n2_y
        hwire metal2 [expr {$left_x + 1.2}] [expr {$unit_x(3) + $m_strip}] $s2_y
    }
}

# cascode row
# xnc2's eight fingers in two halves with xnc1 between them; metal2 lines carry
# nd on the drains and n2 on the sources, a metal1 bar joins every gate on ncas
set finger_pitch [expr {$cascode_n_l + 0.38}]
set half_width [expr {2 * $finger_pitch + 0.15}]
set single_width [expr {$finger_pitch / 2.0 + 0.15}]
set row_y [expr {$tie_y + 1.0 + $cascode_n_w / 2.0 + 0.37}]
set xnc2a_x [expr {$tie_middle + 1.0 + $half_width}]
set xnc1_x [expr {$xnc2a_x + $half_width + 0.6 + $single_width}]
set xnc2b_x [expr {$xnc1_x + $single_width + 0.6 + $half_width}]
set nd_y [expr {$row_y + $cascode_n_w / 6.0}]
set n2_y [expr {$row_y - $cascode_n_w / 6.0}]
set nc_bar [bar_offset $cascode_n_w]

foreach {name x} [list xnc2a $xnc2a_x xnc2b $xnc2b_x] {
    device $name sg13_lv_nmos $x $row_y w $cascode_n_w l $cascode_n_l nf 4
    foreach step {-2 -1 0 1 2} {
        set strip_x [expr {$x + $step * $finger_pitch}]
        if {$step % 2 == 0} {
            via 1 $strip_x $nd_y
        } else {
            via 1 $strip_x $n2_y
        }
    }
}
device xnc1 sg13_lv_nmos $xnc1_x $row_y w $cascode_n_w l $cascode_n_l nf 1
pin ngate metal1 [expr {$xnc1_x - $finger_pitch / 2.0}] [expr {$row_y + $cascode_n_w / 3.0}]
pin n1 metal1 [expr {$xnc1_x + $finger_pitch / 2.0}] [expr {$row_y - $cascode_n_w / 3.0}]

set first_gate [expr {$xnc2a_x - 1.5 * $finger_pitch - $cascode_n_l / 2.0}]
set last_gate [expr {$xnc2b_x + 1.5 * $finger_pitch + $cascode_n_l / 2.0}]
rect metal1 $first_gate [expr {$row_y + $nc_bar - 0.08}] $last_gate [expr {$row_y + $nc_bar + 0.08}]
set ncas_x $xnc2b_x
pin ncas metal1 $ncas_x [gate_pad $ncas_x [expr {$row_y + $nc_bar}] up]

hwire metal2 [expr {$xnc2a_x - 1.0 * $finger_pitch}] [expr {$xnc2b_x + 1.0 * $finger_pitch}] $n2_y
set xnc2_n2_x [expr {$xnc2a_x - 0.5 * $finger_pitch}]
pin n2 metal2 $xnc2_n2_x $n2_y

# enable switch beside the row, its source on the nd line
set switch_strip [strip_offset $switch_l]
set switch_bar [bar_offset $switch_w]
set switch_x [expr {$xnc2b_x + $half_width + 0.6 + $switch_l / 2.0 + 0.34}]
set switch_y [expr {$nd_y - $switch_w / 4.0}]
device xswitch sg13_lv_nmos $switch_x $switch_y w $switch_w l $switch_l nf 1
via 1 [expr {$switch_x + $switch_strip}] $nd_y
hwire metal2 [expr {$xnc2a_x - 2.0 * $finger_pitch}] [expr {$switch_x + $switch_strip}] $nd_y
pin pcas metal1 [expr {$switch_x - $switch_strip}] [expr {$switch_y - $switch_w / 4.0}]
# the unused bottom gate bar alone is under the metal1 area rule
gate_pad $switch_x [expr {$switch_y - $switch_bar}] down
set enable_x [expr {$switch_x + 0.8}]
rect metal1 [expr {$switch_x - 0.13}] [expr {$switch_y + $switch_bar - 0.08}] \
    [expr {$enable_x + 0.15}] [expr {$switch_y + $switch_bar + 0.22}]
pin enable metal1 $enable_x [expr {$switch_y + $switch_bar + 0.07}]
set tie_right [expr {$switch_x + $switch_l / 2.0 + 0.34 + 1.0}]
set tie_row [expr {$row_y + $cascode_n_w / 2.0 + 0.37 + 1.0}]

# substrate ties on vss: the bottom rail, a ring round the array and one round the cascode row
tie_strip ps -0.5 $tie_y $tie_right $tie_y
tie_strip ps $tie_left $tie_y $tie_left $tie_top
tie_strip ps $tie_left $tie_top $tie_middle $tie_top
tie_strip ps $tie_middle $tie_y $tie_middle $tie_top
tie_strip ps $tie_middle $tie_row $tie_right $tie_row
tie_strip ps $tie_right $tie_y $tie_right $tie_row
pin vss metal1 $tie_left [expr {$tie_top - 1.0}]

# pmos mirror and cascodes
# one n-well above the array: the mirror units ABBA between dummies, and each
# unit's cascode above it; metal2 lines per row, metal1 bars for the gates
set band_x $array_x
set column_pitch [expr {max($mirror_l, $cascode_p_l) + 1.3 + 0.5}]
set well_bottom [expr {max($tie_top, $tie_row) + 0.7}]
set vdd_tie_y [expr {$well_bottom + 0.8}]
set mirror_y [expr {$vdd_tie_y + 0.48 + $mirror_w / 2.0 + 0.37}]
set cascode_y [expr {$mirror_y + $mirror_w / 2.0 + 0.37 + 0.4 + $cascode_p_w / 2.0 + 0.37}]
set well_top [expr {$cascode_y + $cascode_p_w / 2.0 + 0.37 + 0.3}]
set mirror_strip [strip_offset $mirror_l]
set mirror_bar [bar_offset $mirror_w]
set cascode_strip [strip_offset $cascode_p_l]
set cascode_bar [bar_offset $cascode_p_w]
set vdd_line [expr {$mirror_y - 0.3 * $mirror_w}]
set p2_line [expr {$mirror_y + 0.05 * $mirror_w}]
set p1_line [expr {$mirror_y + 0.3 * $mirror_w}]
set p1_cascode [expr {$cascode_y - $cascode_p_w / 4.0}]
set p2_cascode [expr {$cascode_y - $cascode_p_w / 8.0}]
set ncas_line [expr {$cascode_y + $cascode_p_w / 8.0}]
set pgate_line [expr {$cascode_y + $cascode_p_w / 4.0}]

# columns: dummy, p1a, p2a, p2b, p1b, dummy
set columns {xdummy_p0 {} xp1a xpc1a xp2a xpc2a xp2b xpc2b xp1b xpc1b xdummy_p5 {}}
set column 0
foreach {mirror cascode} $columns {
    set x [expr {$band_x + $column * $column_pitch}]
    set column_x($column) $x
    device $mirror sg13_lv_pmos $x $mirror_y w $mirror_w l $mirror_l nf 1
    if {$cascode eq ""} {
        dummy_frame $x $mirror_y $mirror_strip $mirror_bar
        rect metal1 [expr {$x - 0.13}] $vdd_tie_y [expr {$x + 0.13}] [expr {$mirror_y - $mirror_bar}]
        via 1 [expr {$x - $mirror_strip}] $vdd_line
        via 1 [expr {$x + $mirror_strip}] $vdd_line
    } else {
        device $cascode sg13_lv_pmos $x $cascode_y w $cascode_p_w l $cascode_p_l nf 1
        via 1 [expr {$x + $mirror_strip}] $vdd_line
        if {[string match xp1* $mirror]} {
            via 1 [expr {$x - $mirror_strip}] $p1_line
            via 1 [expr {$x + $cascode_strip}] $p1_cascode
            via 1 [expr {$x - $cascode_strip}] $ncas_line
        } else {
            via 1 [expr {$x - $mirror_strip}] $p2_line
            via 1 [expr {$x + $cascode_strip}] $p2_cascode
            via 1 [expr {$x - $cascode_strip}] $pgate_line
        }
    }
    incr column
}

# gate bars: pgate over the mirror units, pcas above and below the cascodes
rect metal1 [expr {$column_x(1) - $mirror_l / 2.0}] [expr {$mirror_y + $mirror_bar - 0.08}] \
    [expr {$column_x(4) + $mirror_l / 2.0}] [expr {$mirror_y + $mirror_bar + 0.08}]
foreach side {-1 1} {
    set y [expr {$cascode_y + $side * $cascode_bar}]
    rect metal1 [expr {$column_x(1) - $cascode_p_l / 2.0}] [expr {$y - 0.08}] \
        [expr {$column_x(4) + $cascode_p_l / 2.0}] [expr {$y + 0.08}]
}

# row lines
hwire metal2 [expr {$column_x(0) - $mirror_strip}] [expr {$column_x(5) + $mirror_strip + 0.8}] $vdd_line
hwire metal2 [expr {$column_x(1) - $mirror_strip}] [expr {$column_x(4) - $mirror_strip}] $p1_line
hwire metal2 [expr {$column_x(2) - $mirror_strip}] [expr {$column_x(3) - $mirror_strip}] $p2_line
hwire metal2 [expr {$column_x(1) + $cascode_strip}] [expr {$column_x(4) + $cascode_strip}] $p1_cascode
hwire metal2 [expr {$column_x(2) + $cascode_strip}] [expr {$column_x(3) + $cascode_strip}] $p2_cascode
hwire metal2 [expr {$column_x(1) - $cascode_strip}] [expr {$column_x(4) - $cascode_strip}] $ncas_line
hwire metal2 [expr {$column_x(2) - $cascode_strip}] [expr {$column_x(3) - $cascode_strip}] $pgate_line

# p1 and p2 between the rows on metal3
set drops {}
set p1_x [expr {($column_x(1) + $column_x(2)) / 2.0}]
set p2_x [expr {($column_x(2) + $column_x(3)) / 2.0}]
foreach {net x low high} [list p1 $p1_x $p1_line $p1_cascode p2 $p2_x $p2_line $p2_cascode] {
    via 2 $x $low
    via 2 $x $high
    vwire metal3 $x $low $high
    lappend drops [list $net $x $low $high]
}

set pgate_x $column_x(2)
pin pgate metal1 $pgate_x [gate_pad $pgate_x [expr {$mirror_y + $mirror_bar}] up]
pin pgate metal2 $pgate_x $pgate_line
pin ncas metal2 [expr {($column_x(3) + $column_x(4)) / 2.0}] $ncas_line
set pcas_x $column_x(4)
pin pcas metal1 $pcas_x [gate_pad $pcas_x [expr {$cascode_y + $cascode_bar}] up]
pin vdd metal2 [expr {$column_x(5) + $mirror_strip + 0.8}] $vdd_line

# n-well and its tie on vdd, which the dummies' frames reach
set well_left [expr {$column_x(0) - $mirror_l / 2.0 - 0.95}]
set well_right [expr {$column_x(5) + $mirror_l / 2.0 + 0.95}]
rect nwell $well_left $well_bottom $well_right $well_top
tie_strip ns [expr {$well_left + 0.6}] $vdd_tie_y [expr {$well_right - 0.6}] $vdd_tie_y

# tracks on metal4 between the array and the band, one a net
set y [expr {$tie_top - 2.6}]
foreach net {vss s2 n2 n1 ngate ncas pcas enable pgate vdd} {
    set track($net) $y
    set y [expr {$y + 0.6}]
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
            rect metal2 [expr {$x - 0.25}] [expr {$reach - 0.15}] [expr {$x + 0.25}] [expr {$reach + 0.15}]
        }
        if {$layer ne "metal3"} { via 2 $x $reach }
        via 3 $x $y
        lappend drops [list $net $x [expr {min($reach, $y)}] [expr {max($reach, $y)}]]
        vwire metal3 $x [expr {min($reach, $y) - 0.1}] [expr {max($reach, $y) + 0.1}]
        lappend xs $x
    }
    set track_x($net) [lindex $xs 0]
    hwire metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] $y
}

# Drops of two nets must not share a column. A size change can move one
# group's pins under another's, so the script stops here rather than short them.
foreach first $drops {
    lassign $first net x low high
    foreach second $drops {
        lassign $second other other_x other_low other_high
        if {$net ne $other && abs($x - $other_x) < 0.6 && $low < $other_high + 0.6 && $other_low < $high + 0.6} {
            puts "reference.tcl: the drops of $net and $other meet near x = $x"
            quit -noprompt
        }
    }
}

# ports, in the schematic's order
set index 1
foreach name {vdd vss enable pgate pcas ngate ncas} {
    set x $track_x($name)
    set y $track($name)
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c metal4
    port make $index
    incr index
}

writeall force
gds write reference.gds
quit -noprompt
