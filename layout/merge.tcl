# Merges the fingers of Magic's extraction back into one device each and
# drops dummies whose terminals all sit on one net, so that a whole-circuit
# bench simulates as many devices as the schematic has. Capacitors and
# resistors pass unchanged.
# Usage: tclsh layout/merge.tcl EXTRACTED.spice MERGED.spice

proc parse_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number suffix]} {
        if {$suffix eq ""} { return [expr {double($number)}] }
        return [expr {$number * [dict get $scale $suffix]}]
    }
    error "cannot read the value '$text'"
}

# fingers share gate, bulk, model and length, and their two diffusion nets
# in either order; resistors and capacitors pass unchanged, after the transistors
proc merge_devices {lines} {
    set order {}
    set devices [dict create]
    set passives {}
    set dropped 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] >= 4 && [regexp {^(rppd|rsil|rhigh|cap_cmim)$} [lindex $fields 3]]} {
            lappend passives $line
            continue
        }
        if {[llength $fields] >= 5 && [lindex $fields 4] in {rppd rsil rhigh}} {
            lappend passives $line
            continue
        }
        if {[llength $fields] < 6} {
            error "device line with too few fields: $line"
        }
        lassign $fields name drain gate source bulk model
        if {![regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
            error "unknown device $model in: $line"
        }
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        set values [dict create]
        foreach pair [lrange $fields 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
                error "cannot read '$pair' in: $line"
            }
            dict set values $key $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "device $name has no $key"
            }
        }
        set others [dict remove $values w l ad as pd ps]
        set ends [lsort [list $drain $source]]
        set key [list {*}$ends $gate $bulk $model [dict get $values l] $others]
        if {![dict exists $devices $key]} {
            lappend order $key
            dict set devices $key [dict create name $name drain $drain source $source \
                fingers 0 w 0.0 area_drain 0.0 area_source 0.0 perimeter_drain 0.0 perimeter_source 0.0]
        }
        set device [dict get $devices $key]
        # a finger turned round has its drain on the merged device's source
        if {$drain eq [dict get $device drain]} {
            set near_drain [list ad pd]
            set near_source [list as ps]
        } else {
            set near_drain [list as ps]
            set near_source [list ad pd]
        }
        dict incr device fingers
        dict set device w [expr {[dict get $device w] + [parse_value [dict get $values w]]}]
        dict set device area_drain [expr {[dict get $device area_drain] + [parse_value [dict get $values [lindex $near_drain 0]]]}]
        dict set device perimeter_drain [expr {[dict get $device perimeter_drain] + [parse_value [dict get $values [lindex $near_drain 1]]]}]
        dict set device area_source [expr {[dict get $device area_source] + [parse_value [dict get $values [lindex $near_source 0]]]}]
        dict set device perimeter_source [expr {[dict get $device perimeter_source] + [parse_value [dict get $values [lindex $near_source 1]]]}]
        dict set devices $key $device
    }
    set result {}
    foreach key $order {
        set device [dict get $devices $key]
        lassign $key - - gate bulk model length others
        set extra [join [lmap {name value} $others {string cat $name = $value}]]
        lappend result [format "%s %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s" \
            [dict get $device name] [dict get $device drain] $gate [dict get $device source] $bulk $model \
            [expr {[dict get $device w] * 1e6}] $length [dict get $device fingers] \
            [expr {[dict get $device area_drain] * 1e12}] [expr {[dict get $device area_source] * 1e12}] \
            [expr {[dict get $device perimeter_drain] * 1e6}] [expr {[dict get $device perimeter_source] * 1e6}] $extra]
    }
    return [list [concat $result $passives] $dropped]
}

proc merge_netlist {text} {
    set output {}
    set devices {}
    set merged 0
    foreach line [split $text "\n"] {
        switch -regexp -- $line {
            {^[Xx]} { lappend devices $line }
            {^\.ends} {
                lassign [merge_devices $devices] lines dropped
                lappend output {*}$lines $line
                set merged [expr {$merged + [llength $devices] - [llength $lines] - $dropped}]
                set devices {}
            }
            default { lappend output $line }
        }
    }
    if {[llength $devices] > 0} {
        error "device lines after the last .ends"
    }
    return [join $output "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    lassign $argv source target
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set channel [open $target w]
    puts $channel [merge_netlist $text]
    close $channel
}
