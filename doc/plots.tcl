#!/usr/bin/env tclsh
# Draws the datasheet's curves as PNG files from the records of one signoff
# run of signoff/moibias.toml and of one `make trim-sweep`, with gnuplot.
# Usage: tclsh doc/plots.tcl RUN_FOLDER "LABEL" TRIM_FOLDER "TRIM_LABEL" [OUTPUT_FOLDER]
#   RUN_FOLDER     build/signoff/moibias of a `signoff run` (CI's or `make signoff`)
#   LABEL          names the run in every plot but the trim curve, for example "CI, commit abc1234, 2026-12-21"
#   TRIM_FOLDER    build/trim-sweep of `make trim-sweep`, for the trim curve
#   TRIM_LABEL     names that run in the trim curve
#   OUTPUT_FOLDER  where the PNG files go, doc/ by default
# The compliance plot also runs the compiled model (build/moibias.osdi) in
# ngspice with the parameters that the run's model bench fitted at slow.
# Every plot is generated; none is drawn by hand.

source [file join [file dirname [info script]] .. benches measure.tcl]
source [file join [file dirname [info script]] .. benches table.tcl]

namespace eval plots {}

set plots::corners {tt slow fast}
set plots::colours {tt "#1f4e9c" slow "#b8372b" fast "#2d8a3e"}

proc plots::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc plots::folder {run bench corner} {
    set path [file join $run spec $bench $corner]
    if {![file isdirectory $path]} {
        error "no records of bench $bench at $corner in $run"
    }
    return $path
}

# data files for gnuplot: whitespace columns, one row a line
proc plots::data {path columns} {
    set lines {}
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        lappend lines [join $row " "]
    }
    write $path "[join $lines \n]\n"
}

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot: $message"
    }
}

proc plots::header {png title {height 520}} {
    return "set terminal pngcairo size 860,$height font 'Sans,10'
set output '$png'
set title \"$title\" noenhanced
set grid
set key top left
"
}

# 1: output current against code, transistors and model, and their error ratio
proc plots::code_current {run label work png} {
    set current_lines {}
    set ratio_lines {}
    foreach corner $::plots::corners {
        set folder [folder $run model $corner]
        set rows [table::rows $folder]
        set codes {}
        set transistors {}
        set model {}
        set ratios {}
        foreach row $rows {
            lassign $row code current fitted ratio
            lappend codes $code
            lappend transistors [expr {$current * 1e6}]
            lappend model [expr {$fitted * 1e6}]
            lappend ratios $ratio
        }
        data [file join $work code_$corner.dat] [list $codes $transistors $model $ratios]
        set colour [dict get $::plots::colours $corner]
        lappend current_lines "'$work/code_$corner.dat' using 1:2 with points pt 7 ps 0.35 lc rgb '$colour' title '$corner, transistors'"
        lappend current_lines "'$work/code_$corner.dat' using 1:3 with lines lw 1 lc rgb '$colour' dt 2 title '$corner, model'"
        lappend ratio_lines "'$work/code_$corner.dat' using 1:4 with lines lw 1 lc rgb '$colour' title '$corner'"
    }
    gnuplot "[header $png "Output current against code: $label" 760]
set multiplot layout 2,1
set xlabel 'code'
set ylabel 'output current (uA)'
set xrange \[0:255\]
plot [join $current_lines ", "]
set title 'Model against transistors: |I_model - I_transistors| / max(3 % of I_transistors, 1 nA), row model at most 1' noenhanced
set ylabel 'error ratio'
set yrange \[0:1.1\]
set key top right
plot [join $ratio_lines ", "], 1 with lines lc rgb 'black' dt 3 title 'limit'
unset multiplot
"
}

# 2: neighbouring branch ratio over the seeds, from the run's table of values
proc plots::ratio_seeds {run label work png} {
    set path [file join $run spec values.csv]
    if {![file readable $path]} {
        error "no values.csv in $run/spec"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set sets [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] ne "ratio"} continue
        if {![regexp {^(\S+) temp=(\S+) vdd=(\S+) sample (\d+)$} [lindex $fields 1] -> corner temp vdd sample]} {
            error "values.csv: unread place '[lindex $fields 1]'"
        }
        dict lappend sets "$corner, $temp C" [list $sample [lindex $fields 2]]
    }
    if {[dict size $sets] == 0} {
        error "values.csv holds no ratio row"
    }
    set plot_lines {}
    set index 0
    set count 0
    foreach name [lsort [dict keys $sets]] {
        set rows [lsort -integer -index 0 [dict get $sets $name]]
        incr count [llength $rows]
        data [file join $work ratio_$index.dat] [list [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}]]
        lappend plot_lines "'$work/ratio_$index.dat' using 1:2 with linespoints pt 7 ps 0.6 title '$name'"
        incr index
    }
    gnuplot "[header $png "Neighbouring branch ratio |I(k+1)/I(k) - 2|, extracted ladder, $count runs: $label"]
set xlabel 'mismatch seed'
set ylabel 'ratio error'
set yrange \[0:0.11\]
set key top right
plot [join $plot_lines ", "], 0.1 with lines lc rgb 'black' title 'limit', 0.04 with lines lc rgb 'black' dt 2 title 'stretch'
"
}

# 3: output current against output voltage at full code, slow; the model run here
proc plots::compliance {run label work png osdi} {
    set folder [folder $run compliance slow]
    set table [measure::read_table [file join $folder compliance.dat]]
    data [file join $work compliance.dat] [list [measure::column $table output_voltage] \
        [lmap i [measure::column $table output_current] {expr {$i * 1e6}}]]
    set supply [lindex [measure::column [measure::read_table [file join $folder compliance_supply.dat]] vdd] 0]

    # the model at the same corner, with the parameters fitted by the run's model
    # bench, at full code and the untrimmed trim word 011100
    set model_folder [folder $run model slow]
    set channel [open [file join $model_folder model.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.model moibias_fitted moibias .*$} $text card]} {
        error "no fitted model card in $model_folder/model.sp"
    }
    if {![file readable $osdi]} {
        error "no compiled model $osdi (make model)"
    }
    set header [file join $model_folder header.spice]
    write [file join $work model_compliance.sp] "moibias model: full code against output voltage
.include $header
vdd vdd 0 {vdd}
ndut vdd 0 c c c c c c c c c 0 0 c c c 0 iout moibias_fitted
$card
vcode c 0 {vdd}
vout iout 0 0
.control
pre_osdi [file normalize $osdi]
set wr_singlescale
set wr_vecnames
dc vout 0 $supply 5m
let output_current = -vout#branch * 1e6
wrdata model_compliance.dat output_current
.endc
.end
"
    set here [pwd]
    cd $work
    set failed [catch {exec ngspice -b model_compliance.sp > model_compliance.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice on the model: $message"
    }
    gnuplot "[header $png "Full-code output current against output voltage, slow corner ($supply V, -40 C): $label"]
set xlabel 'output voltage (V)'
set ylabel 'output current (uA)'
set key bottom right
set arrow from 0.3, graph 0 to 0.3, graph 1 nohead dt 3
set label 'compliance starts at 0.3 V' at 0.31, graph 0.1
plot '$work/compliance.dat' using 1:2 with lines lw 2 title 'transistors (schematic, extracted ladder)', \
     '$work/model_compliance.dat' using 1:2 with lines lw 1 dt 2 title 'model'
"
}

# 4: master current against temperature at three supplies, each corner
proc plots::master_current {run label work png} {
    set plot_lines {}
    foreach corner $::plots::corners {
        set table [measure::read_table [file join [folder $run model $corner] block.dat]]
        set colour [dict get $::plots::colours $corner]
        set types {1.08 6 1.2 7 1.32 5}
        foreach {supply type} $types {
            set t {}
            set m {}
            foreach temperature [measure::column $table temperature] value [measure::column $table supply] \
                    current [measure::column $table master_current] {
                if {abs($value - $supply) < 1e-6} {
                    lappend t $temperature
                    lappend m [expr {$current * 1e6}]
                }
            }
            data [file join $work master_${corner}_$supply.dat] [list $t $m]
            lappend plot_lines "'$work/master_${corner}_$supply.dat' using 1:2 with linespoints pt $type lc rgb '$colour' title '$corner, $supply V'"
        }
    }
    gnuplot "[header $png "Master current against temperature and supply, reference and feed alone: $label"]
set xlabel 'temperature (C)'
set ylabel 'master current (uA)'
set key top left
plot [join $plot_lines ", "]
"
}

# 5: power-up and code steps of the whole circuit
proc plots::settling {run label work png} {
    set plot_lines {}
    foreach corner $::plots::corners {
        set table [measure::read_table [file join [folder $run top $corner] top.dat]]
        set times {}
        set currents {}
        foreach t [measure::column $table time] i [measure::column $table output_current] {
            if {$t <= 280e-6} {
                lappend times [expr {$t * 1e6}]
                lappend currents [expr {$i * 1e6}]
            }
        }
        data [file join $work settle_$corner.dat] [list $times $currents]
        set colour [dict get $::plots::colours $corner]
        lappend plot_lines "'$work/settle_$corner.dat' using 1:2 with lines lc rgb '$colour' title '$corner'"
    }
    gnuplot "[header $png "Whole circuit: 10 us supply ramp at code 255, then codes 0 (80 us), 255 (140 us), 1 (200 us), 0 (260 us)\\n$label"]
set xlabel 'time (us)'
set ylabel 'output current (uA)'
set xrange \[0:280\]
set key top right
plot [join $plot_lines ", "]
"
}

# 6: full-code current against trim code, the whole circuit and the model,
# and the model against the reference and feed alone (row model_trim)
proc plots::trim_current {trim_run label work png} {
    set current_lines {}
    set ratio_lines {}
    foreach corner $::plots::corners {
        set sweep_path [file join $trim_run $corner-sweep spec trim_sweep $corner trim_sweep.dat]
        set model_path [file join $trim_run $corner-model spec model $corner model_trim.dat]
        set sweep [model::whole_codes [model::read_sweep $sweep_path trim] {output_current} 64 trim]
        set model [model::whole_codes [measure::read_table $model_path] {transistor_current model_current} 64 trim]
        set trims [dict get $sweep trim]
        if {$trims ne [dict get $model trim]} {
            error "$sweep_path and $model_path hold other trim codes"
        }
        set circuit {}
        set fitted {}
        set ratios {}
        foreach trim $trims current [dict get $sweep output_current] \
                transistor [dict get $model transistor_current] value [dict get $model model_current] {
            lappend circuit [expr {$current * 1e6}]
            lappend fitted [expr {$value * 1e6}]
            lappend ratios [lindex [measure::error_ratio [list $trim] [list $value] [list $transistor]] 0]
        }
        data [file join $work trim_$corner.dat] [list $trims $circuit $fitted $ratios]
        set colour [dict get $::plots::colours $corner]
        lappend current_lines "'$work/trim_$corner.dat' using 1:2 with points pt 7 ps 0.6 lc rgb '$colour' title '$corner, transistors'"
        lappend current_lines "'$work/trim_$corner.dat' using 1:3 with lines lw 1 lc rgb '$colour' title '$corner, model'"
        lappend ratio_lines "'$work/trim_$corner.dat' using 1:4 with lines lw 1 lc rgb '$colour' title '$corner'"
    }
    gnuplot "[header $png "Full-code output current against trim code, whole circuit\\n$label" 760]
set multiplot layout 2,1
set xlabel 'trim code'
set ylabel 'output current (uA)'
set xrange \[0:63\]
set offsets 0, 0, 6, 0
plot [join $current_lines ", "]
set title 'Model against the reference and feed: |I_model - 255/256 I_L| / max(3 % of 255/256 I_L, 1 nA), row model_trim at most 1' noenhanced
set ylabel 'error ratio'
set offsets 0, 0, 0, 0
set yrange \[0:1.1\]
set key top right
plot [join $ratio_lines ", "], 1 with lines lc rgb 'black' dt 3 title 'limit'
unset multiplot
"
}

# 7: the whole circuit's output after enable rises with the supply up
proc plots::wake {run label work png} {
    set plot_lines {}
    foreach corner $::plots::corners {
        set folder [folder $run powerdown $corner]
        set edge [lindex [measure::column [measure::read_table [file join $folder powerdown_wake.dat]] edge] 0]
        set table [measure::read_table [file join $folder powerdown.dat]]
        set times {}
        set currents {}
        foreach t [measure::column $table time] i [measure::column $table output_current] {
            set after [expr {($t - $edge) * 1e6}]
            if {$after >= -2.0 && $after <= 60.0} {
                lappend times $after
                lappend currents [expr {$i * 1e6}]
            }
        }
        data [file join $work wake_$corner.dat] [list $times $currents]
        set colour [dict get $::plots::colours $corner]
        lappend plot_lines "'$work/wake_$corner.dat' using 1:2 with lines lc rgb '$colour' title '$corner'"
    }
    gnuplot "[header $png "Whole circuit at code 255: output after enable rises with the supply up\\n$label"]
set xlabel 'time after enable rises (us)'
set ylabel 'output current (uA)'
set xrange \[-2:60\]
set key bottom right
plot [join $plot_lines ", "]
"
}

proc plots::main {arguments} {
    if {[llength $arguments] != 4 && [llength $arguments] != 5} {
        error "usage: tclsh doc/plots.tcl RUN_FOLDER LABEL TRIM_FOLDER TRIM_LABEL \[OUTPUT_FOLDER\]"
    }
    lassign $arguments run label trim_run trim_label output
    set doc [file dirname [file normalize [info script]]]
    if {$output eq {}} {
        set output $doc
    }
    file mkdir $output
    set work [file join [file dirname $doc] build plots]
    file mkdir $work
    set osdi [file join [file dirname $doc] build moibias.osdi]
    code_current $run $label $work [file join $output code_current.png]
    ratio_seeds $run $label $work [file join $output ratio_seeds.png]
    compliance $run $label $work [file join $output compliance.png] $osdi
    master_current $run $label $work [file join $output master_current.png]
    settling $run $label $work [file join $output settling.png]
    trim_current $trim_run $trim_label $work [file join $output trim_current.png]
    wake $run $label $work [file join $output wake_output.png]
    foreach png {code_current ratio_seeds compliance master_current settling trim_current wake_output} {
        set path [file join $output $png.png]
        set size [file size $path]
        if {$size > 200000} {
            error "$path is $size bytes, over 200 kB"
        }
        puts "$path: $size bytes"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
