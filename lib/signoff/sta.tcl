# sta.tcl -- OpenSTA: reading files, the SDC, timed paths, delay
# calculation, SDF and power.
#
#   readlog FILE ?-libs L -netlist V -top T?  OpenSTA reads FILE (.lib, .spef,
#                       .sdf) -> {warnings {its warning lines} errors {..} dir}
#   readcheck FILE ?..?  the same, judged: a warning STAWARN, an error TOOLFAIL
#   sdcdict ?KIT?  /  sdc SDCDICT     the SDC of timed paths, from the spec
#   pathdelay LIB NETLIST.v TOP SDCDICT ?FROM? ?TO? ?CONSTANTS?  -> arrival
#                       times (s); CONSTANTS: inputs held by set_case_analysis
#   dcalc LIB NETLIST.v TOP INST FROM TO ?SDCDICT?   -> report_dcalc of one arc
#   power LIB NETLIST.v TOP SDCDICT ACTIVITY ?DUTY?  -> report_power (W):
#                       {total internal switching leakage ..}
#   writesdf LIB NETLIST.v TOP FILE ?SDCDICT?   OpenSTA writes the design's SDF
# LIB may be a list of Liberty files wherever OpenSTA reads it.
#
# OpenSTA prints everything to stdout and exits 0 after warnings, so every
# step runs inside the frame of scripts/sta_frame.tcl, which prints each
# step's report text between markers.  Run folders: cibra::tools.

namespace eval cibra::sta {
}

# Run an OpenSTA script body in its frame and judge it: the parsed output
# {results {key -> list of values} steps {name -> text} warnings errors
# text TEXT dir DIR}.  Any error line, a failed step, a non-zero exit, a
# crash or a script that stopped early: TOOLFAIL.  Any warning line of
# OpenSTA's: STAWARN.  what names the work in messages.
proc cibra::sta::Run {tag body files what} {
    set p [Frame $tag $body $files $what]
    Judge $p $what
    return $p
}

# Run an OpenSTA script body in its frame: the parsed output with its
# warnings and errors (OpenSTA's own lines), and dir.  A crash, a non-zero
# exit without an error line, or a script that stopped before its end with
# no error line: TOOLFAIL.  Warnings and errors are returned, not raised.
proc cibra::sta::Frame {tag body files what} {
    set script [cibra::tools::fill sta_frame.tcl [dict create BODY $body]]
    set dir [cibra::tools::folder sta-$tag $script $files]
    cibra::deck::spit [file join $dir run.[pid].tcl] $script
    set r [cibra::tools::runtool $dir sta.out [cibra::tools::tool sta] -no_init -no_splash -exit run.[pid].tcl]
    file rename -force [file join $dir run.[pid].tcl] [file join $dir run.tcl]
    set text [dict get $r text]
    set p [Parse $text]
    set tail [join [lrange [split [string trim $text] \n] end-3 end] " | "]
    if {[dict get $r signal] ne ""} {
        cibra::report::raise TOOLFAIL "sta crashed ([dict get $r signal]) on $what; last lines: $tail"
    }
    set errors [dict get $p errors]
    if {[dict get $r exit] != 0 && ![llength $errors]} {
        cibra::report::raise TOOLFAIL "sta exited [dict get $r exit] on $what; last lines: $tail"
    }
    if {![llength $errors] && ![dict get $p done]} {
        cibra::report::raise TOOLFAIL "sta stopped before the end of its script on $what; last lines: $tail"
    }
    dict set p dir $dir
    return $p
}

# Judge a run's OpenSTA lines (a dict with warnings and errors): any error
# is TOOLFAIL (with the warnings beside it), any warning STAWARN.
proc cibra::sta::Judge {p what} {
    set errors [dict get $p errors]
    set warnings [dict get $p warnings]
    if {[llength $errors]} {
        cibra::report::raise TOOLFAIL "sta failed on $what: [join [concat $errors $warnings] {; }]"
    }
    if {[llength $warnings]} {
        cibra::report::raise STAWARN "sta warned on $what: [join $warnings {; }]"
    }
}

# Parse framed sta output.
proc cibra::sta::Parse {text} {
    set warnings {}
    set errors {}
    set results [dict create]
    set steps [dict create]
    set step {}
    set done 0
    foreach line [split $text \n] {
        if {[regexp {^CIBRA_STEP_BEGIN (\S+)} $line -> step]} {
            dict set steps $step {}
            continue
        }
        if {[regexp {^CIBRA_STEP_END } $line]} { set step {}; continue }
        if {[regexp {^CIBRA_RESULT (\S+) (.*)$} $line -> key value]} {
            dict lappend results $key [lindex $value 0]
            continue
        }
        if {$line eq "CIBRA_STA_DONE"} { set done 1; continue }
        if {[regexp {^CIBRA_ERROR (.*)$} $line -> e]} {
            # The step's own error lines are already listed.
            if {![llength $errors]} { lappend errors $e }
            continue
        }
        if {$step ne ""} { dict append steps $step $line\n }
        if {[regexp {^Warning( \d+)?: } $line]} { lappend warnings [string trim $line] }
        if {[regexp {^Error( \d+)?: } $line]} { lappend errors [string trim $line] }
    }
    return [dict create warnings $warnings errors $errors results $results steps $steps done $done text $text]
}

# The time unit of a run (s), snapped to a power of ten (sta keeps floats).
proc cibra::sta::Unit {p} {
    set u [lindex [dict get $p results time_unit] 0]
    if {![string is double -strict $u] || $u <= 0} {
        cibra::report::raise TOOLFAIL "sta gave no time unit"
    }
    return [expr {pow(10, round(log10($u)))}]
}

# OpenSTA reads FILE with no warning and no error (readlog, judged):
# STAWARN on a warning, TOOLFAIL on an error.  Returns the run folder.
proc cibra::sta::readcheck {file args} {
    set r [readlog $file {*}$args]
    Judge $r "reading $file"
    return [dict get $r dir]
}

# OpenSTA reads FILE; its own lines are returned, not judged: {warnings
# {OpenSTA's warning lines} errors {its error lines} dir DIR}.  The kind
# follows the extension: .lib -> read_liberty; .spef -> read_spef and .sdf
# -> read_sdf, both after reading -libs and -netlist and linking -top.
# A crash or an exit without an error line is TOOLFAIL (Frame).
proc cibra::sta::readlog {file args} {
    set o [cibra::flags::parse $args {-libs {} -netlist {} -top {}} {0 0}]
    set kind [string tolower [string trimleft [file extension $file] .]]
    if {$kind ni {lib spef sdf}} {
        cibra::report::raise BADVALUE "readcheck: $file is neither .lib, .spef nor .sdf"
    }
    if {![file readable $file]} {
        cibra::report::raise NOFILE "$file is not readable"
    }
    set files [list $file {*}[dict get $o libs]]
    if {$kind ne "lib"} {
        foreach k {libs netlist top} {
            if {[dict get $o $k] eq ""} {
                cibra::report::raise USAGE "readcheck of a .$kind file needs -$k"
            }
        }
        lappend files [dict get $o netlist]
    }
    set netlist [dict get $o netlist]
    set body [cibra::tools::fill sta_read.tcl [dict create \
        LIBS [cibra::tools::words [dict get $o libs]] \
        NETLIST [expr {$netlist eq "" ? "{}" : [cibra::tools::word $netlist]}] \
        TOP [list [dict get $o top]] \
        FILE [cibra::tools::word $file] KIND $kind]]
    set p [Frame read_$kind $body $files "reading $file"]
    return [dict create warnings [dict get $p warnings] errors [dict get $p errors] dir [dict get $p dir]]
}

# The SDC values of timed paths: spec sdc_period, sdc_input_transition,
# sdc_load, sdc_derate; units from the kit header (the Liberty's units).
proc cibra::sta::sdcdict {{kit {}}} {
    set kit [cibra::kit::resolve $kit]
    set u [cibra::liberty::units [cibra::liberty::kitheader $kit]]
    return [dict create clock vclk \
        period [cibra::spec::get sdc_period] \
        input_transition [cibra::spec::get sdc_input_transition] \
        load [cibra::spec::get sdc_load] \
        derate [cibra::spec::get sdc_derate] \
        time_unit [dict get $u time] cap_unit [dict get $u cap]]
}

# SDC text of an sdcdict.  Inputs and outputs are timed against a virtual
# clock with zero external delay, so a port's arrival is the path delay
# from the input's threshold crossing.  set_units makes OpenSTA check (and
# warn) that the library's units are the SDC's.  An optional key case (a
# dict port -> 0|1) holds inputs at constants: a set_case_analysis line
# each, so OpenSTA times only the arcs those levels sensitise.
proc cibra::sta::sdc {d} {
    foreach k {clock period input_transition load derate time_unit cap_unit} {
        if {![dict exists $d $k]} {
            cibra::report::raise BADVALUE "SDC dict has no $k"
        }
    }
    set tnames {1e-9 ns 1e-12 ps}
    set cnames {1e-12 pF 1e-15 fF}
    set tu [dict get $d time_unit]
    set cu [dict get $d cap_unit]
    set tn {}; set cn {}
    dict for {v n} $tnames { if {abs($tu / $v - 1) < 1e-6} { set tn $n } }
    dict for {v n} $cnames { if {abs($cu / $v - 1) < 1e-6} { set cn $n } }
    if {$tn eq "" || $cn eq ""} {
        cibra::report::raise BADVALUE "SDC units $tu s and $cu F are not ns/ps and pF/fF"
    }
    set f {apply {{x u} {format %.6g [expr {$x / $u}]}}}
    set clk [dict get $d clock]
    set L {}
    lappend L "# Cibra SDC for timed paths: spec sdc_period, sdc_input_transition, sdc_load, sdc_derate."
    lappend L "set_units -time $tn -capacitance $cn"
    lappend L "create_clock -name $clk -period [{*}$f [dict get $d period] $tu]"
    lappend L "set_input_delay 0 -clock $clk \[all_inputs\]"
    lappend L "set_output_delay 0 -clock $clk \[all_outputs\]"
    lappend L "set_input_transition [{*}$f [dict get $d input_transition] $tu] \[all_inputs\]"
    lappend L "set_load [{*}$f [dict get $d load] $cu] \[all_outputs\]"
    set derate [dict get $d derate]
    if {$derate eq "none"} {
        lappend L "# set_timing_derate: none (spec sdc_derate)"
    } elseif {[string is double -strict $derate] && $derate > 0} {
        lappend L "set_timing_derate -early [format %.6g $derate]"
        lappend L "set_timing_derate -late [format %.6g $derate]"
    } else {
        cibra::report::raise BADVALUE "SDC derate \"$derate\" is neither none nor a positive number"
    }
    if {[dict exists $d case]} {
        foreach {port level} [dict get $d case] {
            if {$level ni {0 1} || ![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $port]} {
                cibra::report::raise BADVALUE "SDC case analysis \"$port\" \"$level\" is not a port name and 0 or 1"
            }
            lappend L "set_case_analysis $level \[get_ports [list $port]\]"
        }
    }
    return [join $L \n]\n
}

# Time a design in OpenSTA: the worst arrival at the output(s) for each
# output edge.  Returns a dict: rise, fall (s, at the output, input delay 0),
# rise_input and fall_input (the input edge each comes from), rise_path and
# fall_path ({startpoint endpoint}), sdc (the SDC file in the run folder),
# report (report_checks text), dir.  CONSTANTS (a dict input -> 0|1) are
# set by set_case_analysis in the SDC (sdc's key case), so the path timed
# is the one those levels sensitise; none: the SDC as without them.
proc cibra::sta::pathdelay {libs netlist top sdcdict {from {}} {to {}} {constants {}}} {
    if {[dict size $constants]} { dict set sdcdict case $constants }
    set sdcfile [sdcfile $top $sdcdict]
    set body [cibra::tools::fill sta_paths.tcl [dict create LIBS [cibra::tools::words $libs] NETLIST [cibra::tools::word $netlist] \
        TOP [list $top] SDC [cibra::tools::word $sdcfile] FROM [list $from] TO [list $to]]]
    set p [Run paths-$top $body [list {*}$libs $netlist $sdcfile] "timing $top"]
    set unit [Unit $p]
    set result [dict create]
    foreach r [expr {[dict exists $p results path] ? [dict get $p results path] : {}}] {
        lassign $r out in arrival start end
        set t [expr {$arrival * $unit}]
        if {![dict exists $result $out] || $t > [dict get $result $out]} {
            dict set result $out $t
            dict set result ${out}_input $in
            dict set result ${out}_path [list $start $end]
        }
    }
    foreach out {rise fall} {
        if {![dict exists $result $out]} {
            cibra::report::raise BADNETLIST "$top: no timed path ending in a $out edge[expr {$from ne "" ? " from $from" : ""}][expr {$to ne "" ? " to $to" : ""}]"
        }
    }
    dict set result sdc $sdcfile
    dict set result report [dict get $p steps report]
    dict set result dir [dict get $p dir]
    return $result
}

# report_dcalc of arc FROM -> TO (pin names) of instance INST in the design
# under the SDC.  Returns a dict: arcs {list of {from_edge to_edge delay
# slew}} (s) and, per output edge, cell_rise/rise_transition and
# cell_fall/fall_transition (the larger where two input edges give one).
proc cibra::sta::dcalc {libs netlist top inst from to {sdcdict {}} {digits 6}} {
    if {$sdcdict eq ""} { set sdcdict [sdcdict] }
    set sdcfile [sdcfile $top $sdcdict]
    set body [cibra::tools::fill sta_dcalc.tcl [dict create LIBS [cibra::tools::words $libs] NETLIST [cibra::tools::word $netlist] \
        TOP [list $top] SDC [cibra::tools::word $sdcfile] FROM [list $inst/$from] TO [list $inst/$to] DIGITS $digits]]
    set p [Run dcalc-$top $body [list {*}$libs $netlist $sdcfile] "report_dcalc $inst/$from -> $inst/$to"]
    return [Arcs [dict get $p steps dcalc] [Unit $p] "report_dcalc $inst/$from -> $inst/$to"]
}

# report_dcalc of several arcs in one run: ARCS a list of {INST FROM TO}.
# Returns a list of Arcs dicts in the order of ARCS.
proc cibra::sta::dcalcs {libs netlist top arcs {sdcdict {}} {digits 6}} {
    if {$sdcdict eq ""} { set sdcdict [sdcdict] }
    set sdcfile [sdcfile $top $sdcdict]
    set pins {}
    foreach a $arcs {
        lassign $a inst from to
        lappend pins $inst/$from $inst/$to
    }
    set body [cibra::tools::fill sta_dcalcs.tcl [dict create LIBS [cibra::tools::words $libs] NETLIST [cibra::tools::word $netlist] \
        TOP [list $top] SDC [cibra::tools::word $sdcfile] ARCS [list $pins] DIGITS $digits]]
    set p [Run dcalcs-$top $body [list {*}$libs $netlist $sdcfile] "report_dcalc of [llength $arcs] arcs of $top"]
    set unit [Unit $p]
    set out {}
    set i 0
    foreach a $arcs {
        lassign $a inst from to
        lappend out [Arcs [dict get $p steps dcalc_$i] $unit "report_dcalc $inst/$from -> $inst/$to"]
        incr i
    }
    return $out
}

# The arcs of one report_dcalc text (time unit UNIT s; WHAT names it in
# messages): a dict arcs {list of {from_edge to_edge delay slew}} (s) and,
# per output edge, cell_rise/rise_transition and cell_fall/fall_transition
# (the larger where two input edges give one).
proc cibra::sta::Arcs {text unit what} {
    set result [dict create arcs {}]
    set arcs {}
    set cur {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$} $line -> a ea b eb]} {
            if {[llength $cur]} { lappend arcs $cur }
            set cur [dict create from_edge [Edge $ea] to_edge [Edge $eb]]
        } elseif {[regexp {^Delay = ([-+0-9.eE]+)\s*$} $line -> v] && [llength $cur]} {
            dict set cur delay [expr {$v * $unit}]
        } elseif {[regexp {^Slew = ([-+0-9.eE]+)\s*$} $line -> v] && [llength $cur]} {
            dict set cur slew [expr {$v * $unit}]
        }
    }
    if {[llength $cur]} { lappend arcs $cur }
    set out {}
    foreach a $arcs {
        if {![dict exists $a delay] || ![dict exists $a slew]} {
            cibra::report::raise TOOLFAIL "$what: arc [dict get $a from_edge] -> [dict get $a to_edge] without Delay or Slew"
        }
        lappend out [list [dict get $a from_edge] [dict get $a to_edge] [dict get $a delay] [dict get $a slew]]
        set e [dict get $a to_edge]
        foreach {q v} [list cell_$e [dict get $a delay] ${e}_transition [dict get $a slew]] {
            if {![dict exists $result $q] || $v > [dict get $result $q]} { dict set result $q $v }
        }
    }
    if {![llength $out]} {
        cibra::report::raise TOOLFAIL "$what printed no arc"
    }
    dict set result arcs $out
    return $result
}

# OpenSTA writes the delays of the design under the SDC as SDF into FILE
# (read back with readcheck FILE -libs .. -netlist .. -top ..).  Returns FILE.
proc cibra::sta::writesdf {libs netlist top file {sdcdict {}}} {
    if {$sdcdict eq ""} { set sdcdict [sdcdict] }
    set sdcfile [sdcfile $top $sdcdict]
    set body [cibra::tools::fill sta_sdf.tcl [dict create LIBS [cibra::tools::words $libs] NETLIST [cibra::tools::word $netlist] \
        TOP [list $top] SDC [cibra::tools::word $sdcfile] OUT [cibra::tools::word $file]]]
    Run sdf-$top $body [list {*}$libs $netlist $sdcfile] "writing SDF of $top"
    if {![file exists $file]} {
        cibra::report::raise TOOLFAIL "sta wrote no SDF $file"
    }
    return $file
}

# OpenSTA's report_power of the design under the SDC, every input port
# toggling ACTIVITY times per period of the SDC's clock, high DUTY of the
# time (set_power_activity -input).  Returns {total internal switching
# leakage} in watts, report (report_power's text), sdc and dir.  Any
# OpenSTA warning is STAWARN (Run).
proc cibra::sta::power {libs netlist top sdcdict activity {duty {}}} {
    set duty [activity power $activity $duty]
    set sdcfile [sdcfile $top $sdcdict]
    set body [cibra::tools::fill sta_power.tcl [dict create LIBS [cibra::tools::words $libs] NETLIST [cibra::tools::word $netlist] \
        TOP [list $top] SDC [cibra::tools::word $sdcfile] ACTIVITY [list $activity] DUTY [list $duty] DIGITS 6]]
    set p [Run power-$top $body [list {*}$libs $netlist $sdcfile] "report_power of $top"]
    set result [Powertotal [dict get $p steps power] "report_power of $top"]
    dict set result report [dict get $p steps power]
    dict set result sdc $sdcfile
    dict set result dir [dict get $p dir]
    return $result
}

# The Total row of report_power's text, in watts (its header must say so):
# {internal switching leakage total}.  The total must be the sum of the
# three within the printed digits.
proc cibra::sta::Powertotal {text what} {
    if {![regexp -line {^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$} $text]} {
        cibra::report::raise TOOLFAIL "$what: no header \"Power (Watts)\" in: [string range $text 0 200]"
    }
    set num {([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)}
    if {![regexp -line "^Total\\s+$num\\s+$num\\s+$num\\s+$num\\s" $text -> internal switching leakage total]} {
        cibra::report::raise TOOLFAIL "$what: no Total row of four powers"
    }
    set sum [expr {$internal + $switching + $leakage}]
    if {abs($sum - $total) > 1e-5 * max(abs($total), 1e-30) + 1e-30} {
        cibra::report::raise TOOLFAIL "$what: Total $total W is not internal + switching + leakage ($sum W)"
    }
    return [dict create total [expr {double($total)}] internal [expr {double($internal)}] \
        switching [expr {double($switching)}] leakage [expr {double($leakage)}]]
}

# The SDC of an sdcdict as a file in its own run folder.
proc cibra::sta::sdcfile {top sdcdict} {
    set text [sdc $sdcdict]
    set dir [cibra::tools::folder sta-sdc-$top $text {}]
    return [cibra::deck::spit [file join $dir cibra.sdc] $text]
}

proc cibra::sta::Edge {mark} {
    return [expr {$mark eq "^" ? "rise" : "fall"}]
}

# Activity and duty of a power run: a positive activity (transitions per
# clock period) and a duty from 0 to 1 (empty: spec power_duty), else
# BADVALUE naming the caller.  Returns the duty.
proc cibra::sta::activity {who activity duty} {
    if {$duty eq ""} { set duty [cibra::spec::get power_duty] }
    if {![string is double -strict $activity] || $activity <= 0} {
        cibra::report::raise BADVALUE "$who: activity \"$activity\" must be a positive number (transitions per clock period)"
    }
    if {![string is double -strict $duty] || $duty < 0 || $duty > 1} {
        cibra::report::raise BADVALUE "$who: duty \"$duty\" must be a number from 0 to 1"
    }
    return $duty
}
