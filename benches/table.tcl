#!/usr/bin/env tclsh
# Prints the output current at every code, transistors beside the model, from
# the records that the model bench left in a run folder.
# Usage: tclsh benches/table.tcl FOLDER
# FOLDER is the model bench's run folder of one corner, for example
# build/main/spec/model/tt after `signoff sim ... model --corner tt --out build/main`.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval table {}

proc table::rows {folder} {
    set transistors [model::transistor_table $folder]
    set model [model::whole_codes [model::read_sweep [file join $folder model.dat]] {output_current}]
    set rows {}
    foreach code [dict get $transistors code] current [dict get $transistors output_current] \
            fitted [dict get $model output_current] {
        set ratio [lindex [measure::error_ratio [list $code] [list $fitted] [list $current]] 0]
        lappend rows [list $code $current $fitted $ratio]
    }
    return $rows
}

proc table::print {folder} {
    set rows [rows $folder]
    set columns 4
    set height [expr {([llength $rows] + $columns - 1) / $columns}]
    set heading [string repeat "code  transistors     model  ratio   " $columns]
    puts "output current in nA at each code, transistors beside the model, from $folder"
    puts "(ratio: |model - transistors| / max(3 % of transistors, 1 nA), at most 1)"
    puts [string trimright $heading]
    for {set line 0} {$line < $height} {incr line} {
        set text {}
        for {set column 0} {$column < $columns} {incr column} {
            set index [expr {$column * $height + $line}]
            if {$index >= [llength $rows]} break
            lassign [lindex $rows $index] code current fitted ratio
            append text [format "%4d %12.3f %9.3f %6.3f   " $code [expr {$current * 1e9}] \
                [expr {$fitted * 1e9}] $ratio]
        }
        puts [string trimright $text]
    }
    set retaken [model::retake_codes $folder]
    if {$retaken ne {}} {
        puts "codes taken again as operating points, in place of their sweep points: [join $retaken {, }]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 1 || [catch {table::print [lindex $argv 0]} message]} {
        if {[llength $argv] != 1} {
            set message "usage: tclsh benches/table.tcl FOLDER"
        }
        puts stderr "table: $message"
        exit 1
    }
}
