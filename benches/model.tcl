#!/usr/bin/env tclsh
# The model bench: fits model/moibias.va at the run's corner from runs of the
# reference and the feed, then compares the compiled model with the whole
# transistor circuit at all 256 codes, and with the reference and feed over
# the 64 trim codes.
#
#   1. block.sp: the reference, start-up and feed, loaded by one ladder unit
#      as in the supply bench, at -40, 27 and 85 C and at 1.08, 1.2 and
#      1.32 V, each an operating point; I_L is the current into the load.
#      trim_block_N.sp run beside it: the same circuit at the run's own
#      temperature and supply, as DC sweeps of the trim code from 0 to 63.
#   2. measure::fit_input_current gives il0, tc1, tc2, sv and svt.
#   3. model.sp: the compiled model with those parameters, codes 0 to 255 at
#      the untrimmed trim code 28; trim_model.sp: the same model at code 255,
#      trim codes 0 to 63.
#   4. transistors_N.sp: the whole circuit at codes 0 to 255, as eight DC
#      sweeps of 32 codes run side by side. Each starts from the running state
#      at its first code and carries each solution to the next code. Between
#      whole codes the changing bits ramp in four steps, or the sweep takes
#      whole codes where a probe run beside step 1 (probe.sp, codes 32 to 35
#      ramped) restarted more than once. Where Newton fails from the previous point, ngspice starts
#      that point afresh by gmin stepping; these restarts take most of the
#      time: at tt mostly where four or more bits change at once (7 to 8,
#      15 to 16, ...), at slow at most codes. Codes whose lines stray (see
#      below) are taken again one by one as operating points (retake.sp), and
#      model::transistor_table puts those in place of the sweep's points, for
#      this bench as for the code table and the datasheet's curve.
#   5. error_ratio: the largest |I_model - I_transistor| / max(3 % of
#      I_transistor, 1 nA), with its code; and the transistors' end-point INL
#      and DNL in steps (LSB).
#   6. trim_error_ratio: the same ratio over the trim codes 0 to 63, between
#      the model's full-code current and I_L(t) 255/256 from trim_block_N.sp,
#      with its trim code; both currents go to model_trim.dat.
#
# Guards against a state that stopped short, as in the ladder bench: at every
# code the lines must stay within 3 mV plus 1.5 mV per uA of out-line current
# (the larger of the model's and the transistors' output) of their place at
# code 1, and the master current within 1 % of the block run's
# at the corner's temperature and supply. The trim sweep's I_L at the
# untrimmed code must also agree within 1 % with the block run's there.
#
# Run by signoff as a command bench, from the project's root, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and SIGNOFF_VDD
# set. Any failed simulation or unread record exits non-zero.

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {}

# the block runs' grid and the model's reference point
set model::temperatures {-40 27 85}
set model::supplies {1.08 1.2 1.32}
set model::t0 27
set model::v0 1.2

# the transistor sweep's parts, each its own ngspice run, side by side
set model::chunks {0 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255}

# The trim sweep's parts. Newton misses most changes of the trim code, and
# one sweep of all 64 codes took 9 s at tt in its gmin steppings, so four
# runs of 16 codes run beside block.sp and probe.sp and end before the probe.
set model::trim_chunks {0 15 16 31 32 47 48 63}

# Sweep step in codes, chosen from the restarts of a probe. Newton follows the
# changing bits ramped in four steps a code at tt and fast (27 C or 85 C at
# 1.2 V or more: 33 restarts over the 256 codes at tt, 10 at fast), where
# whole-code steps restart at about every other code; at the slow corner, at
# 1.08 V and in the cold it fails at most ramp steps (35 to 42 restarts in 32
# codes), and whole-code steps restart less (16 to 17). The probe ramps codes
# 32 to 35 (twelve steps, no change of four bits or more) from an operating
# point of its own; at most two gmin steppings in it, the first point's
# included, keep the ramp.
set model::probe {32 35}
set model::probe_most_steppings 2
proc model::sweep_step {steppings} {
    if {![string is integer -strict $steppings] || $steppings < 1} {
        error "a probe needs at least its first point's gmin stepping, not \"$steppings\""
    }
    expr {$steppings <= $::model::probe_most_steppings ? 0.25 : 1}
}

# guards
set model::line_tolerance {3e-3 1.5e3}
# codes with stray lines that may be taken again one by one
set model::most_retakes 16
set model::master_match 0.01

proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# the run's header, netlist, folder, temperature and supply, and the top cell
proc model::run_settings {} {
    set top [file normalize spice/moibias.sp]
    if {![file readable $top]} {
        error "no top cell $top"
    }
    return [list [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST] [setting SIGNOFF_DIR] \
        [setting SIGNOFF_TEMP] [setting SIGNOFF_VDD] $top]
}

proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::run {folder deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: see $log ([string range $message 0 200])"
    }
    check_log [file join $folder $log] $deck
    return [file join $folder $log]
}

proc model::check_log {path deck} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error} $line] || [string match -nocase "*simulation(s) aborted*" $line]} {
            error "ngspice reported an error on $deck: $line"
        }
    }
}

# several decks at once, one ngspice each; every one must end well
proc model::run_side_by_side {folder decks} {
    set script {}
    foreach deck $decks {
        set stem [file rootname $deck]
        append script "(ngspice -b $deck > $stem.log 2>&1; echo \$? > $stem.status) & "
    }
    append script "wait"
    set here [pwd]
    cd $folder
    foreach deck $decks {
        file delete [file rootname $deck].status
    }
    set failed [catch {exec sh -c $script} message]
    cd $here
    if {$failed} {
        error "the side-by-side runs failed: [string range $message 0 200]"
    }
    set logs {}
    foreach deck $decks {
        set stem [file join $folder [file rootname $deck]]
        if {![file readable $stem.status]} {
            error "$deck left no exit status"
        }
        set channel [open $stem.status r]
        set status [string trim [read $channel]]
        close $channel
        if {$status ne "0"} {
            error "ngspice exited with $status on $deck: see [file rootname $deck].log"
        }
        check_log $stem.log $deck
        lappend logs $stem.log
    }
    return $logs
}

# the sweeps of several decks as one table, in the decks' order
proc model::join_sweeps {folder decks {key code}} {
    set joined {}
    foreach deck $decks {
        set table [read_sweep [file join $folder [file rootname $deck].dat] $key]
        if {$joined eq {}} {
            set joined $table
            continue
        }
        if {[lsort [dict keys $table]] ne [lsort [dict keys $joined]]} {
            error "$deck wrote other columns"
        }
        foreach name [dict keys $joined] {
            dict set joined $name [concat [dict get $joined $name] [dict get $table $name]]
        }
    }
    return $joined
}

# code pins driven from one swept source: bits of k = floor(code), the bits
# that change on to k + 1 ramping with the fraction code - k
proc model::code_sources {} {
    set k "floor(v(code) + 1e-3)"
    set fraction "min(max(v(code) - $k, 0), 1)"
    set lines {}
    for {set i 0} {$i < 8} {incr i} {
        set low [expr {1 << $i}]
        set high [expr {2 << $i}]
        set now "(floor(($k + 0.5) / $low) - 2 * floor(($k + 0.5) / $high))"
        set next "(floor(($k + 1.5) / $low) - 2 * floor(($k + 1.5) / $high))"
        lappend lines "bcode$i d$i 0 v = {vdd} * ($now + ($next - $now) * $fraction)"
        lappend lines "rcode$i d$i c$i 1k"
    }
    return [join $lines "\n"]
}

# trim pins held at a static word from the supply, through the drivers' resistance
set model::untrimmed 28
proc model::trim_sources {{word {}}} {
    if {$word eq {}} {
        set word $::model::untrimmed
    }
    set lines {}
    for {set i 0} {$i < 6} {incr i} {
        lappend lines "btrim$i dt$i 0 v = v(vdd) * [expr {($word >> $i) & 1}]" "rtrim$i dt$i trim$i 1k"
    }
    return [join $lines "\n"]
}

# trim pins driven from one swept source, whole codes only
proc model::trim_sweep_sources {} {
    set shifted "(v(trim) + 0.5)"
    set lines {}
    for {set i 0} {$i < 6} {incr i} {
        set low [expr {1 << $i}]
        set high [expr {2 << $i}]
        lappend lines "btrim$i dt$i 0 v = v(vdd) * (floor($shifted / $low) - 2 * floor($shifted / $high))" \
            "rtrim$i dt$i trim$i 1k"
    }
    return [join $lines "\n"]
}

proc model::block_deck {header netlist} {
    set temperatures $::model::temperatures
    set supplies $::model::supplies
    return "moibias model bench: the reference and feed over temperature and supply
.include $header
.include $netlist
vsup vdd 0 dc {vdd}
xref vdd 0 enable pgate pcas ngate ncas reference
xsu vdd 0 enable pgate ngate sleep wake_b hold_b cascode_wake_b startup
xfeed vdd 0 sleep wake_b pgate pcas trim0 trim1 trim2 trim3 trim4 trim5 top lgate vl feed
[trim_sources]
renable vdd enable 1k
* replica of r_s on 1 uA, so that the master current reads from v(s2); it
* must follow the reference's r_s
irs 0 replica 1u
xrs replica 0 0 rppd w=1u l=181u b=0
* one ladder unit loads the feed, as in the supply bench; vil reads I_L
xload sink lgate top top sg13_lv_pmos w=40u l=8u ng=4
vil sink 0 0
.nodeset v(ngate)=0.3 v(ncas)=0.48 v(pgate)={vdd-0.45} v(pcas)={vdd-0.55}
.control
set num_threads=1
echo \"temperature supply input_current master_current\" > block.dat
foreach celsius $temperatures
  option temp=\$celsius
  foreach supply $supplies
    alter vsup dc=\$supply
    op
    let input = i(vil)
    let master = v(xref.s2) / v(replica) * 1e-6
    echo \"\$celsius \$supply \$&input \$&master\" >> block.dat
  end
end
.endc
.end
"
}

proc model::trim_block_deck {header netlist temperature supply first last name} {
    return "moibias model bench: the reference and feed at trim codes $first to $last
.include $header
.include $netlist
vsup vdd 0 dc $supply
xref vdd 0 enable pgate pcas ngate ncas reference
xsu vdd 0 enable pgate ngate sleep wake_b hold_b cascode_wake_b startup
xfeed vdd 0 sleep wake_b pgate pcas trim0 trim1 trim2 trim3 trim4 trim5 top lgate vl feed
vtrim trim 0 0
[trim_sweep_sources]
renable vdd enable 1k
xload sink lgate top top sg13_lv_pmos w=40u l=8u ng=4
vil sink 0 0
.nodeset v(ngate)=0.3 v(ncas)=0.48 v(pgate)=[format %.4g [expr {$supply - 0.45}]] v(pcas)=[format %.4g [expr {$supply - 0.55}]]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=$temperature
dc vtrim $first $last 1
let input_current = i(vil)
wrdata $name.dat input_current
.endc
.end
"
}

# the same load for the model and the transistors: a pmos diode on its own supply
set model::load "vload load 0 {vdd}
xload iout iout load load sg13_lv_pmos w=10u l=1u ng=2"

proc model::card {parameters} {
    set values {}
    foreach name {il0 t0 v0 tc1 tc2 sv svt} {
        lappend values "$name=[format %.10g [dict get $parameters $name]]"
    }
    return ".model moibias_fitted moibias [join $values " "]"
}

# the compiled model swept over the codes at the untrimmed word, or over the
# trim codes at full code
proc model::model_deck {header parameters {sweep code}} {
    if {$sweep eq "code"} {
        set title "at codes 0 to 255"
        set sources "vcode code 0 0\n[code_sources]\n[trim_sources]"
        set analysis "dc vcode 0 255 1"
        set record model.dat
    } elseif {$sweep eq "trim"} {
        set title "at code 255, trim codes 0 to 63"
        set sources "vcode code 0 255\n[code_sources]\nvtrim trim 0 0\n[trim_sweep_sources]"
        set analysis "dc vtrim 0 63 1"
        set record trim_model.dat
    } else {
        error "no model sweep over \"$sweep\""
    }
    return "moibias model bench: the Verilog-A model $title
.include $header
vdd vdd 0 {vdd}
ndut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias_fitted
[card $parameters]
$sources
renable vdd enable 1k
$::model::load
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$analysis
let output_current = -vload#branch
wrdata $record output_current
.endc
.end
"
}

# the whole circuit, its code pins and its load, with guesses for the running
# state of the reference and the lines as in the ladder bench
proc model::circuit {header netlist top} {
    return ".include $header
.include $netlist
.include $top
vdd vdd 0 {vdd}
xdut vdd 0 enable c0 c1 c2 c3 c4 c5 c6 c7 trim0 trim1 trim2 trim3 trim4 trim5 iout moibias
vcode code 0 0
[code_sources]
[trim_sources]
renable vdd enable 1k
* replica of r_s on 1 uA, so that the master current reads from v(s2); it
* must follow the reference's r_s
irs 0 replica 1u
xrs replica 0 0 rppd w=1u l=181u b=0
$::model::load
.nodeset v(xdut.ngate)=0.3 v(xdut.ncas)=0.48 v(xdut.pgate)={vdd-0.45} v(xdut.pcas)={vdd-0.55}
.nodeset v(xdut.out_line)={0.11*vdd} v(xdut.dump_line)={0.11*vdd}"
}

proc model::transistor_deck {header netlist top first last name step} {
    return "moibias model bench: the transistors at codes $first to $last
[circuit $header $netlist $top]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vload#branch xdut.xref.s2 replica xdut.out_line xdut.dump_line xdut.vl
* a point that Newton misses is taken afresh by gmin stepping, 100
* iterations a step, gmin cut by 10 a step
option noopiter itl1=100 gminfactor=10
* ngspice's transient fallback cut to 20 ns: a point where gmin and source
* stepping fail then stops far off, and its lines stray, so it is taken again
optran 0 1 1 0.4n 20n 0
dc vcode $first $last $step
let output_current = -vload#branch
let master_current = v(xdut.xref.s2) / v(replica) * 1e-6
let out_line = v(xdut.out_line)
let dump_line = v(xdut.dump_line)
let vl = v(xdut.vl)
wrdata $name.dat output_current master_current out_line dump_line vl
.endc
.end
"
}

# whole codes of a sweep table, each column as a list by code
proc model::whole_codes {table names {count 256} {key code}} {
    set codes [measure::column $table $key]
    set result [dict create $key {}]
    foreach name $names {
        dict set result $name {}
    }
    set index 0
    foreach code $codes {
        if {abs($code - round($code)) < 1e-3} {
            dict lappend result $key [expr {round($code)}]
            foreach name $names {
                dict lappend result $name [lindex [measure::column $table $name] $index]
            }
        }
        incr index
    }
    measure::check_codes [dict get $result $key] $count
    return $result
}

# ngspice's wrdata names the sweep column after the swept source's node
proc model::read_sweep {path {key code}} {
    set table [measure::read_table $path]
    foreach name [list v($key) $key v-sweep] {
        if {[dict exists $table $name]} {
            dict set table $key [dict get $table $name]
            return $table
        }
    }
    error "$path has no $key column (have [dict keys $table])"
}

# the transistors' record of a run folder: the sweeps at whole codes, with
# the codes that were taken again in place of their sweep points
set model::columns {output_current master_current out_line dump_line vl}

proc model::transistor_table {folder} {
    set decks {}
    foreach {first last} $::model::chunks {
        lappend decks transistors_$first.sp
    }
    set table [whole_codes [join_sweeps $folder $decks] $::model::columns]
    set asked [retake_codes $folder]
    if {$asked eq {}} {
        return $table
    }
    set path [file join $folder retake.dat]
    set again [measure::read_table $path]
    set taken {}
    foreach code [measure::column $again code] {
        if {abs($code - round($code)) > 1e-3} {
            error "$path: code $code is not a whole code"
        }
        lappend taken [expr {round($code)}]
    }
    if {$taken ne $asked} {
        error "$path holds codes [list $taken], retake.sp asked for [list $asked]"
    }
    set codes [dict get $table code]
    set row 0
    foreach code $taken {
        set index [lsearch -exact $codes $code]
        if {$index < 0} {
            error "$path: code $code is not in the sweeps"
        }
        foreach name $::model::columns {
            dict set table $name [lreplace [dict get $table $name] $index $index \
                [lindex [measure::column $again $name] $row]]
        }
        incr row
    }
    return $table
}

# the codes that retake.sp asked for, none without a retake
proc model::retake_codes {folder} {
    set deck [file join $folder retake.sp]
    set record [file join $folder retake.dat]
    if {![file exists $deck]} {
        if {[file exists $record]} {
            error "$record without the retake.sp that wrote it"
        }
        return {}
    }
    if {![file exists $record]} {
        error "$deck left no retake.dat"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set codes {}
    foreach {line code} [regexp -all -inline -line {^alter vcode dc=(\S+)$} $text] {
        if {![string is integer -strict $code]} {
            error "$deck: code $code is not a whole code"
        }
        lappend codes $code
    }
    if {$codes eq {}} {
        error "$deck asks for no code"
    }
    return $codes
}

# codes whose lines stray from their place at code 1 by more than the allowance
proc model::stray_lines {codes currents outs dumps} {
    lassign $::model::line_tolerance fixed per_ampere
    set index [lsearch -exact $codes 1]
    if {$index < 0} {
        error "no code 1 to hold the lines against"
    }
    set out1 [lindex $outs $index]
    set dump1 [lindex $dumps $index]
    set stray {}
    foreach code $codes current $currents out $outs dump $dumps {
        set deviation [expr {abs($out - $out1) + abs($dump - $dump1)}]
        set allowed [expr {$fixed + $per_ampere * abs($current)}]
        if {$deviation > $allowed} {
            lappend stray $code [format "the lines are %.2f mV off their place at code 1 (allowed %.2f mV)" \
                [expr {$deviation * 1e3}] [expr {$allowed * 1e3}]]
        }
    }
    return $stray
}

proc model::check_lines {codes currents outs dumps} {
    set stray [stray_lines $codes $currents $outs $dumps]
    if {[llength $stray] > 0} {
        error "code [lindex $stray 0]: [lindex $stray 1]"
    }
    return 1
}

# Codes taken again one by one as operating points from scratch, as the
# ladder bench retakes a discarded step: gmin stepping, 400 iterations a step,
# gmin cut by 2 a step.
proc model::retake_deck {header netlist top codes} {
    set lines {}
    foreach code $codes {
        lappend lines "alter vcode dc=$code" "op" \
            "let output_current = -vload#branch" \
            "let master_current = v(xdut.xref.s2) / v(replica) * 1e-6" \
            "let out_line = v(xdut.out_line)" \
            "let dump_line = v(xdut.dump_line)" \
            "let vl = v(xdut.vl)" \
            "echo \"$code \$&output_current \$&master_current \$&out_line \$&dump_line \$&vl\" >> retake.dat"
    }
    set body [join $lines "\n"]
    return "moibias model bench: codes taken again as operating points
[circuit $header $netlist $top]
.control
set num_threads=1
option noopiter itl1=400 gminfactor=2
optran 0 1 1 0.4n 20n 0
echo \"code output_current master_current out_line dump_line vl\" > retake.dat
$body
.endc
.end
"
}

# I_L of each trim code gives the full code 255/256 of it, which the model's
# full-code current must match
proc model::trim_error {trims inputs models} {
    measure::check_codes $trims 64
    if {[llength $inputs] != [llength $trims]} {
        error "trim error: [llength $trims] trim codes and [llength $inputs] input currents"
    }
    set full {}
    foreach current $inputs {
        if {![string is double -strict $current]} {
            error "trim error: not a number: $current"
        }
        lappend full [expr {$current * 255.0 / 256.0}]
    }
    lassign [measure::error_ratio $trims $models $full] ratio worst
    return [list $ratio $worst $full]
}

proc model::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

proc model::main {} {
    lassign [run_settings] header netlist folder temperature supply top

    # 1, 2: block runs and fit, with the sweep step's probe and the trim sweep beside them
    write [file join $folder block.sp] [block_deck $header $netlist]
    lassign $::model::probe first last
    write [file join $folder probe.sp] [transistor_deck $header $netlist $top $first $last probe 0.25]
    set trim_decks {}
    foreach {first last} $::model::trim_chunks {
        set name trim_block_$first
        write [file join $folder $name.sp] [trim_block_deck $header $netlist $temperature $supply $first $last $name]
        lappend trim_decks $name.sp
    }
    set probe_log [lindex [run_side_by_side $folder [list block.sp probe.sp {*}$trim_decks]] 1]
    set probe_steppings [count_restarts $probe_log]
    set step [sweep_step $probe_steppings]
    set block [measure::read_table [file join $folder block.dat]]
    set parameters [measure::fit_input_current [measure::column $block temperature] \
        [measure::column $block supply] [measure::column $block input_current] \
        $::model::t0 $::model::v0]
    set master {}
    foreach t [measure::column $block temperature] v [measure::column $block supply] \
            m [measure::column $block master_current] i [measure::column $block input_current] {
        if {$t == $temperature && $v == $supply} {
            set master $m
            set input $i
        }
    }
    if {$master eq {}} {
        error "the block runs have no reading at the corner's $temperature C, $supply V"
    }

    # 3: the model
    write [file join $folder model.sp] [model_deck $header $parameters]
    run $folder model.sp
    set model [whole_codes [read_sweep [file join $folder model.dat]] output_current]
    write [file join $folder trim_model.sp] [model_deck $header $parameters trim]
    run $folder trim_model.sp
    set trim_model [whole_codes [read_sweep [file join $folder trim_model.dat] trim] output_current 64 trim]
    set trim_block [whole_codes [join_sweeps $folder $trim_decks trim] input_current 64 trim]
    set trims [dict get $trim_block trim]
    if {$trims ne [dict get $trim_model trim]} {
        error "the model and the trim sweep ran different trim codes"
    }
    set untrimmed [lindex [dict get $trim_block input_current] [lsearch -exact $trims $::model::untrimmed]]
    measure::check_agreement "I_L at trim code $::model::untrimmed against the block run" \
        $input $untrimmed $::model::master_match

    # 4: the transistors, in sweeps side by side
    file delete [file join $folder retake.sp] [file join $folder retake.dat]
    set decks {}
    foreach {first last} $::model::chunks {
        set name transistors_$first
        write [file join $folder $name.sp] [transistor_deck $header $netlist $top $first $last $name $step]
        lappend decks $name.sp
    }
    set logs [run_side_by_side $folder $decks]
    set transistors [transistor_table $folder]
    set codes [dict get $transistors code]
    if {$codes ne [dict get $model code]} {
        error "the model and the transistors ran different codes"
    }
    # The lines move with the current in the out line, code / 256 of I_L,
    # which the model gives even where a fault parts the output from it.
    set line_currents [lmap t [dict get $transistors output_current] m [dict get $model output_current] \
        {expr {max(abs($t), abs($m))}}]
    set stray [stray_lines $codes $line_currents [dict get $transistors out_line] [dict get $transistors dump_line]]
    set retaken [dict keys $stray]
    if {[llength $retaken] > 0} {
        if {[llength $retaken] > $::model::most_retakes} {
            error "[llength $retaken] codes with stray lines, more than $::model::most_retakes to take again: [lrange $retaken 0 9]"
        }
        write [file join $folder retake.sp] [retake_deck $header $netlist $top $retaken]
        lappend logs [run $folder retake.sp]
        set transistors [transistor_table $folder]
        set line_currents [lmap t [dict get $transistors output_current] m [dict get $model output_current] \
            {expr {max(abs($t), abs($m))}}]
    }
    check_lines $codes $line_currents [dict get $transistors out_line] [dict get $transistors dump_line]
    set currents [dict get $transistors output_current]
    foreach code $codes current [dict get $transistors master_current] {
        if {abs($current / $master - 1.0) > $::model::master_match} {
            error "code $code: master current [format %.4g $current] A against [format %.4g $master] A in the block run"
        }
    }

    # 5, 6: the comparisons
    lassign [measure::error_ratio $codes [dict get $model output_current] $currents] ratio worst
    set trim_models [dict get $trim_model output_current]
    lassign [trim_error $trims [dict get $trim_block input_current] $trim_models] trim_ratio trim_worst full
    set lines [list "trim transistor_current model_current"]
    foreach trim $trims transistor $full fitted $trim_models {
        lappend lines [format "%d %.10g %.10g" $trim $transistor $fitted]
    }
    write [file join $folder model_trim.dat] "[join $lines \n]\n"
    figure il0_ua [expr {[dict get $parameters il0] * 1e6}]
    figure tc1_ppm [expr {[dict get $parameters tc1] * 1e6}]
    figure tc2_ppm [expr {[dict get $parameters tc2] * 1e6}]
    figure sv_pct [expr {[dict get $parameters sv] * 100}]
    figure svt_ppm [expr {[dict get $parameters svt] * 1e6}]
    figure input_current_ua [expr {[measure::input_current $parameters $temperature $supply] * 1e6}]
    figure full_code_transistor_ua [expr {[lindex $currents end] * 1e6}]
    figure full_code_model_ua [expr {[lindex [dict get $model output_current] end] * 1e6}]
    figure retaken_codes [llength $retaken] %d
    if {[llength $retaken] > 0} {
        puts "note: codes taken again as operating points: [join $retaken {, }]"
    }
    set restarts 0
    set fallbacks 0
    foreach log $logs {
        incr restarts [count_restarts $log]
        incr fallbacks [measure::count_fallbacks $log]
    }
    figure probe_steppings $probe_steppings %d
    figure sweep_step $step %.2f
    figure gmin_restarts $restarts %d
    figure transient_restarts $fallbacks %d
    figure worst_code $worst %d
    figure error_ratio $ratio %.4f
    figure trim_worst_code $trim_worst %d
    figure trim_error_ratio $trim_ratio %.4f
    # INL and DNL judge no row; a circuit whose current does not rise with
    # the code has none, which is said here rather than failing the run
    if {[catch {measure::linearity $codes $currents} result]} {
        puts "note: no INL or DNL: $result"
    } else {
        lassign $result inl inl_code dnl dnl_code
        figure inl_lsb $inl %.4f
        figure inl_code $inl_code %d
        figure dnl_lsb $dnl %.4f
        figure dnl_code $dnl_code %d
    }
}

proc model::count_restarts {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regexp -all -nocase {starting dynamic gmin stepping} $text]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
