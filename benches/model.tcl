#!/usr/bin/env tclsh
# The model bench: fits model/moibias.va at the run's corner from runs of the
# reference and the feed, then compares the compiled model with the whole
# transistor circuit at all 256 codes.
#
#   1. block.sp: the reference, start-up and feed, loaded by one ladder unit
#      as in the supply bench, at -40, 27 and 85 C and at 1.08, 1.2 and
#      1.32 V, each an operating point; I_L is the current into the load.
#   2. measure::fit_input_current gives il0, tc1, tc2, sv and svt.
#   3. model.sp: the compiled model with those parameters, codes 0 to 255.
#   4. transistors_N.sp: the whole circuit at codes 0 to 255, as eight DC
#      sweeps of 32 codes run side by side. Each starts from the running state
#      at its first code and carries each solution to the next code. Between
#      whole codes the changing bits ramp in four steps, or the sweep takes
#      whole codes where a probe run beside step 1 (probe.sp, codes 32 to 35
#      ramped) restarted more than once. Where Newton fails from the previous point, ngspice starts
#      that point afresh by gmin stepping; these restarts take most of the
#      time: at tt mostly where four or more bits change at once (7 to 8,
#      15 to 16, ...), at slow at most codes.
#   5. error_ratio: the largest |I_model - I_transistor| / max(3 % of
#      I_transistor, 1 nA), with its code; and the transistors' end-point INL
#      and DNL in steps (LSB).
#
# Guards against a state that stopped short, as in the ladder bench: at every
# code the lines must stay within 3 mV plus 1.5 mV per uA of out-line current
# (the larger of the model's and the transistors' output) of their place at
# code 1, and the master current within 1 % of the block run's
# at the corner's temperature and supply.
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
proc model::join_sweeps {folder decks} {
    set joined {}
    foreach deck $decks {
        set table [read_sweep [file join $folder [file rootname $deck].dat]]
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

proc model::block_deck {header netlist} {
    set temperatures $::model::temperatures
    set supplies $::model::supplies
    return "moibias model bench: the reference and feed over temperature and supply
.include $header
.include $netlist
vsup vdd 0 dc {vdd}
xref vdd 0 pgate pcas ngate ncas reference
xsu vdd 0 pgate ngate startup
xfeed vdd 0 pgate pcas top lgate vl feed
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
    let master = v(xref.s2) / @n.xref.xrs.nr1\[r_dc\]
    echo \"\$celsius \$supply \$&input \$&master\" >> block.dat
  end
end
.endc
.end
"
}

# the same load for the model and the transistors: a pmos diode on its own supply
set model::load "vload load 0 {vdd}
xload iout iout load load sg13_lv_pmos w=10u l=1u ng=2"

proc model::model_deck {header parameters} {
    set values {}
    foreach name {il0 t0 v0 tc1 tc2 sv svt} {
        lappend values "$name=[format %.10g [dict get $parameters $name]]"
    }
    return "moibias model bench: the Verilog-A model at codes 0 to 255
.include $header
vdd vdd 0 {vdd}
ndut vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 iout moibias_fitted
.model moibias_fitted moibias [join $values " "]
vcode code 0 0
[code_sources]
$::model::load
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
let output_current = -vload#branch
wrdata model.dat output_current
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
xdut vdd 0 c0 c1 c2 c3 c4 c5 c6 c7 iout moibias
vcode code 0 0
[code_sources]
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
save vload#branch xdut.xref.s2 xdut.out_line xdut.dump_line xdut.vl
* a point that Newton misses is taken afresh by gmin stepping, 100
* iterations a step, gmin cut by 10 a step
option noopiter itl1=100 gminfactor=10
dc vcode $first $last $step
let output_current = -vload#branch
let master_current = v(xdut.xref.s2) / @n.xdut.xref.xrs.nr1\[r_dc\]
let out_line = v(xdut.out_line)
let dump_line = v(xdut.dump_line)
let vl = v(xdut.vl)
wrdata $name.dat output_current master_current out_line dump_line vl
.endc
.end
"
}

# whole codes of a sweep table, each column as a list by code
proc model::whole_codes {table names {count 256}} {
    set codes [measure::column $table code]
    set result [dict create code {}]
    foreach name $names {
        dict set result $name {}
    }
    set index 0
    foreach code $codes {
        if {abs($code - round($code)) < 1e-3} {
            dict lappend result code [expr {round($code)}]
            foreach name $names {
                dict lappend result $name [lindex [measure::column $table $name] $index]
            }
        }
        incr index
    }
    measure::check_codes [dict get $result code] $count
    return $result
}

# ngspice's wrdata names the sweep column after the swept source's node
proc model::read_sweep {path} {
    set table [measure::read_table $path]
    foreach name {v(code) code v-sweep} {
        if {[dict exists $table $name]} {
            dict set table code [dict get $table $name]
            return $table
        }
    }
    error "$path has no code column (have [dict keys $table])"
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
            "let master_current = v(xdut.xref.s2) / @n.xdut.xref.xrs.nr1\[r_dc\]" \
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
echo \"code output_current master_current out_line dump_line vl\" > retake.dat
$body
.endc
.end
"
}

proc model::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

proc model::main {} {
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [setting SIGNOFF_DIR]
    set temperature [setting SIGNOFF_TEMP]
    set supply [setting SIGNOFF_VDD]
    set top [file normalize spice/moibias.sp]
    if {![file readable $top]} {
        error "no top cell $top"
    }

    # 1, 2: block runs and fit, with the sweep step's probe beside them
    write [file join $folder block.sp] [block_deck $header $netlist]
    lassign $::model::probe first last
    write [file join $folder probe.sp] [transistor_deck $header $netlist $top $first $last probe 0.25]
    set probe_log [lindex [run_side_by_side $folder {block.sp probe.sp}] 1]
    set probe_steppings [count_restarts $probe_log]
    set step [sweep_step $probe_steppings]
    set block [measure::read_table [file join $folder block.dat]]
    set parameters [measure::fit_input_current [measure::column $block temperature] \
        [measure::column $block supply] [measure::column $block input_current] \
        $::model::t0 $::model::v0]
    set master {}
    foreach t [measure::column $block temperature] v [measure::column $block supply] \
            m [measure::column $block master_current] {
        if {$t == $temperature && $v == $supply} {
            set master $m
        }
    }
    if {$master eq {}} {
        error "the block runs have no reading at the corner's $temperature C, $supply V"
    }

    # 3: the model
    write [file join $folder model.sp] [model_deck $header $parameters]
    run $folder model.sp
    set model [whole_codes [read_sweep [file join $folder model.dat]] output_current]

    # 4: the transistors, in sweeps side by side
    set decks {}
    foreach {first last} $::model::chunks {
        set name transistors_$first
        write [file join $folder $name.sp] [transistor_deck $header $netlist $top $first $last $name $step]
        lappend decks $name.sp
    }
    set logs [run_side_by_side $folder $decks]
    set transistors [whole_codes [join_sweeps $folder $decks] \
        {output_current master_current out_line dump_line vl}]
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
        set again [measure::read_table [file join $folder retake.dat]]
        foreach code [measure::column $again code] {
            set index [lsearch -exact $codes [expr {round($code)}]]
            set row [lsearch -exact [measure::column $again code] $code]
            foreach name {output_current master_current out_line dump_line vl} {
                dict set transistors $name [lreplace [dict get $transistors $name] $index $index \
                    [lindex [measure::column $again $name] $row]]
            }
        }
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

    # 5: the comparison
    lassign [measure::error_ratio $codes [dict get $model output_current] $currents] ratio worst
    figure il0_ua [expr {[dict get $parameters il0] * 1e6}]
    figure tc1_ppm [expr {[dict get $parameters tc1] * 1e6}]
    figure tc2_ppm [expr {[dict get $parameters tc2] * 1e6}]
    figure sv_pct [expr {[dict get $parameters sv] * 100}]
    figure svt_ppm [expr {[dict get $parameters svt] * 1e6}]
    figure input_current_ua [expr {[measure::input_current $parameters $temperature $supply] * 1e6}]
    figure full_code_transistor_ua [expr {[lindex $currents end] * 1e6}]
    figure full_code_model_ua [expr {[lindex [dict get $model output_current] end] * 1e6}]
    figure retaken_codes [llength $retaken] %d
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
