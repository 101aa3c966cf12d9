# liberty.test -- the Liberty writer and reader, verify against transistor
# runs, its gate at each limit, and the planted faults, each caught by a
# value out of tolerance on its arc (exit 1), never by a simulator error.
source [file join [file dirname [info script]] common.tcl]

set ::sample [file join $::cibra::root liberty cibra_tt_025C_1v80.lib]
set ::inv $::cases/cibra_inv_1.sp
set ::setcells [cibra::study::cells]

# Verify rows as "cell arc entry verdict", sorted, from the CLI's output.
proc ::verdicts {out} {
    set rows {}
    foreach line [split $out \n] {
        if {[llength $line] == 7 && [lindex $line 6] in {PASS FAIL}} {
            lappend rows "[lindex $line 0] [lindex $line 1] [lindex $line 2] [lindex $line 6]"
        }
    }
    return [lsort $rows]
}

# The sample's text cut to the header and one cell, with strings of that
# cell's group replaced (a planted fault); written to NAME.lib.  A fault
# planted in one cell is verified on that cell alone.
proc ::planted {name cell map} {
    set fh [open $::sample]; set text [read $fh]; close $fh
    set start [string first "    cell (\"" $text]
    set head [string range $text 0 [expr {$start - 1}]]
    set from [string first "    cell (\"$cell\")" $text]
    if {$from < 0} { error "no cell $cell in the sample" }
    set to [string first "\n    cell (\"" $text [expr {$from + 1}]]
    if {$to < 0} { set to [string last "\n\}" $text] }
    set body [string range $text $from $to]
    set new [string map $map $body]
    if {$map ne "" && $new eq $body} { error "planted fault $name changed nothing" }
    set f [makeFile {} $name.lib]
    set fh [open $f w]; puts -nonewline $fh "$head$new\}\n"; close $fh
    return $f
}

# A folder of the set's netlists with one cell's text changed by regsub.
proc ::netdir {name cell re sub} {
    set dir [makeDirectory $name]
    foreach c $::setcells {
        set fh [open [dict get $c netlist]]; set text [read $fh]; close $fh
        if {[dict get $c cell] eq $cell} {
            set new [regsub $re $text $sub]
            if {$new eq $text} { error "netlist fault $name changed nothing" }
            set text $new
        }
        set fh [open [file join $dir [dict get $c cell].sp] w]; puts -nonewline $fh $text; close $fh
    }
    return $dir
}

test gate-1 {relative limb: just inside and just past, above and below} -body {
    lmap lib {104.9e-12 105.1e-12 95.1e-12 94.9e-12} {lindex [cibra::verify::gate 100e-12 $lib] 0}
} -result {PASS FAIL PASS FAIL}

test gate-2 {absolute limb (2 ps) where 5% is smaller: inside and past, both sides} -body {
    lmap lib {11.9e-12 12.1e-12 8.1e-12 7.9e-12} {lindex [cibra::verify::gate 10e-12 $lib] 0}
} -result {PASS FAIL PASS FAIL}

test interp-1 {bilinear interpolation at and between index values} -body {
    set t {index_1 {1 2} index_2 {10 20} values {{1 2} {3 4}}}
    lmap p {{1 10} {2 20} {1.5 15} {1 15} {3 10}} {cibra::liberty::interp $t {*}$p}
} -result {1.0 4.0 2.5 1.5 5.0}

test points-1 {verify points lie strictly between index values} -body {
    lassign [cibra::char::grid 156e-6 1.8] i1 i2
    set pts [cibra::verify::points $i1 $i2]
    set bad 0
    foreach p $pts {
        lassign $p s l
        if {$s in $i1 || $l in $i2} { incr bad }
    }
    list [expr {[llength $pts] >= [cibra::spec::get verify_points]}] $bad
} -result {1 0}

test grid-1 {each cell's load index follows its drive: idrive x max_transition / VDD, two digits; span load_span} -body {
    set out {}
    foreach {i vdd} {156.634e-6 1.8 958.6e-6 1.8 156.634e-6 0.9} {
        set l [cibra::char::loads $i $vdd]
        lappend out [lindex $l end] [expr {[lindex $l end] / [lindex $l 0]}] [llength $l]
    }
    set out
} -match tolerance -result {{4.4e-14 100 7 2.7e-13 100 7 8.7e-14 100 7} 1e-9}

test function-1 {Liberty functions evaluate as the cell does} -body {
    list [cibra::verify::evalfunction {(!A)} {A 1}] \
        [cibra::verify::evalfunction {(!A) | (!B)} {A 1 B 1}] \
        [cibra::verify::evalfunction {(!A&!B)} {A 0 B 0}] \
        [cibra::verify::evalfunction {(A1&!A)} {A 0 A1 1}]
} -result {0 0 1 1}

test reader-1 {the sample holds the six drawn cells, each arc with its four 7 x 7 tables} -body {
    set lib [cibra::liberty::read $::sample]
    set templates [cibra::liberty::templates $lib]
    set out {}
    foreach cell [cibra::liberty::children $lib cell] {
        set arcs {}
        foreach arc [cibra::liberty::arcs $cell $templates] {
            lappend arcs [list [dict get $arc from] [dict get $arc to] [dict get $arc sense] \
                [lsort [dict keys [dict get $arc tables]]] \
                [llength [dict get $arc tables cell_rise values]] [llength [lindex [dict get $arc tables cell_rise values] 0]]]
        }
        lappend out [lindex [dict get $cell args] 0] $arcs
    }
    set out
} -result {cibra_inv_1 {{A Y negative_unate {cell_fall cell_rise fall_transition rise_transition} 7 7}} cibra_inv_1p2 {{A Y negative_unate {cell_fall cell_rise fall_transition rise_transition} 7 7}} cibra_inv_2 {{A Y negative_unate {cell_fall cell_rise fall_transition rise_transition} 7 7}} cibra_inv_6 {{A Y negative_unate {cell_fall cell_rise fall_transition rise_transition} 7 7}} cibra_nand2_1 {{A Y negative_unate {cell_fall cell_rise fall_transition rise_transition} 7 7} {B Y negative_unate {cell_fall cell_rise fall_transition rise_transition} 7 7}} cibra_nor2_1 {{A Y negative_unate {cell_fall cell_rise fall_transition rise_transition} 7 7} {B Y negative_unate {cell_fall cell_rise fall_transition rise_transition} 7 7}}}

test reader-2 {functions, leakage per input state with its when, and the load index six times larger for the x6 inverter} -body {
    set lib [cibra::liberty::read $::sample]
    set templates [cibra::liberty::templates $lib]
    set out {}
    foreach cell [cibra::liberty::children $lib cell] {
        set name [lindex [dict get $cell args] 0]
        set y [lindex [lmap p [cibra::liberty::children $cell pin] {expr {[cibra::liberty::attr $p direction] eq "output" ? $p : [continue]}}] 0]
        set whens [lsort [lmap g [cibra::liberty::children $cell leakage_power] {cibra::liberty::attr $g when}]]
        set tbl [dict get [lindex [cibra::liberty::arcs $cell $templates] 0] tables cell_rise]
        dict set cmax $name [lindex [dict get $tbl index_2] end]
        lappend out $name [cibra::liberty::attr $y function] $whens
    }
    lappend out [expr {round([dict get $cmax cibra_inv_6] / [dict get $cmax cibra_inv_1])}]
} -result {cibra_inv_1 (!A) {!A A} cibra_inv_1p2 (!A) {!A A} cibra_inv_2 (!A) {!A A} cibra_inv_6 (!A) {!A A} cibra_nand2_1 {(!A) | (!B)} {!A&!B !A&B A&!B A&B} cibra_nor2_1 (!A&!B) {!A&!B !A&B A&!B A&B} 6}

test cells-1 {the drawn cells: one file each, the subcircuit named as the Liberty cell, the widths of spec/spec.tcl} -body {
    set out {}
    foreach c $::setcells {
        set sub [cibra::deck::cell sky130A [dict get $c netlist] [dict get $c cell]]
        lappend out [dict get $sub name] [lsort -real [lmap d [cibra::deck::devices $sub] {dict get $d w}]]
    }
    set out
} -result [list cibra_inv_1 {0.42 0.84} cibra_inv_2 {0.84 1.68} cibra_inv_6 {2.52 5.04} cibra_inv_1p2 {0.504 1.008} \
    cibra_nand2_1 {0.68 0.68 0.84 0.84} cibra_nor2_1 {0.42 0.42 1.83 1.83}]

test cells-2 {the netlists' widths are the spec's: three NMOS widths, PMOS twice, the 1.2x inverter, the NAND2 and NOR2 stacks} -body {
    set r [cibra::spec::get pmos_ratio]
    lassign [cibra::spec::get inv_nmos_w] w1 w2 w6
    set f [cibra::spec::get inv_wide_factor]
    set want [dict create cibra_inv_1 [list $w1 [expr {$w1 * $r}]] cibra_inv_2 [list $w2 [expr {$w2 * $r}]] \
        cibra_inv_6 [list $w6 [expr {$w6 * $r}]] cibra_inv_1p2 [list [expr {$w1 * $f}] [expr {$w1 * $r * $f}]] \
        cibra_nand2_1 [list [cibra::spec::get nand2_nmos_w] [cibra::spec::get nand2_nmos_w] [expr {$w1 * $r}] [expr {$w1 * $r}]] \
        cibra_nor2_1 [list $w1 $w1 [cibra::spec::get nor2_pmos_w] [cibra::spec::get nor2_pmos_w]]]
    set bad {}
    foreach c $::setcells {
        set sub [cibra::deck::cell sky130A [dict get $c netlist] [dict get $c cell]]
        set got [lsort -real [lmap d [cibra::deck::devices $sub] {dict get $d w}]]
        if {![::tolerance_match [list [lsort -real [dict get $want [dict get $c cell]]] 1e-9] $got]} {
            lappend bad [dict get $c cell] $got
        }
    }
    set bad
} -result {}

test session-1 {the NAND2's whole characterisation is two ngspice sessions: the DC points and one sweep of every arc, edge, grid point and pin} -setup {
    set ::env(CIBRA_RUNS) [makeDirectory runs-session]
} -body {
    set before [cibra::runner::stats]
    set c [cibra::char::characterise $::cases/cibra_nand2_1.sp cibra_nand2_1 sky130A tt_025C_1v80]
    set after [cibra::runner::stats]
    set dirs [lsort [glob -tails -directory $::env(CIBRA_RUNS) *]]
    set control [cibra::deck::slurp [file join $::env(CIBRA_RUNS) [lindex $dirs 1] control.sp]]
    list [expr {[dict get $after runs] + [dict get $after cached] - [dict get $before runs] - [dict get $before cached]}] \
        [lmap d $dirs {regsub {\-[0-9a-f]+$} $d {}}] \
        [regexp -all -line {^\s*tran } $control] [regexp -all {meas tran cell_rise__A_to_Y} $control] \
        [regexp -all {meas tran cell_rise__B_to_Y} $control] [regexp -all {meas tran qin_rise__[AB]__} $control] \
        [llength [dict get $c arcs]] [lsort [dict keys [dict get $c pins]]]
} -cleanup {
    unset ::env(CIBRA_RUNS)
} -result {2 {dc_cibra_nand2_1 sweep_cibra_nand2_1} 4 1 1 2 2 {A B}}

test drive-1 {each cell's drive (DC session) equals a standalone deck's: the transistors alone, no cell deck, a fresh run} -body {
    # Gate at VDD (|Vgs| = VDD), drain forced to the far rail (|Vds| = VDD).
    set deck [join [list "* standalone drive of the cells' conducting networks" \
        [cibra::kit::modellines sky130A tt] ".temp 25" "VDD vdd 0 1.8" \
        "XN1 dn1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" "VN1 vdd dn1 0" \
        "XP1 dp1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15" "VP1 dp1 0 0" \
        "XN2a dn2 vdd m2 0 sky130_fd_pr__nfet_01v8 w=0.68 l=0.15" "XN2b m2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.68 l=0.15" "VN2 vdd dn2 0" \
        "XP2a dp2 0 m3 vdd sky130_fd_pr__pfet_01v8 w=1.83 l=0.15" "XP2b m3 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.83 l=0.15" "VP2 dp2 0 0" \
        ".end"] \n]\n
    set names {drive__N1__c0 drive__P1__c0 drive__N2__c0 drive__P2__c0}
    set control [cibra::control::script [join [list op \
        "let drive__N1__c0 = abs(i(vn1))" "print drive__N1__c0" "let drive__P1__c0 = abs(i(vp1))" "print drive__P1__c0" \
        "let drive__N2__c0 = abs(i(vn2))" "print drive__N2__c0" "let drive__P2__c0 = abs(i(vp2))" "print drive__P2__c0"] \n]]
    lassign [cibra::runner::run drive_standalone $deck $control {purpose drive-check}] dir text
    set ref [cibra::measure::collect $dir $text $names]
    set inv [dict get [cibra::char::truth $::cases/cibra_inv_1.sp cibra_inv_1 sky130A tt_025C_1v80] drive Y]
    set nand [dict get [cibra::char::truth $::cases/cibra_nand2_1.sp cibra_nand2_1 sky130A tt_025C_1v80] drive Y]
    set nor [dict get [cibra::char::truth $::cases/cibra_nor2_1.sp cibra_nor2_1 sky130A tt_025C_1v80] drive Y]
    set r {apply {{a b} {expr {$a / $b}}}}
    list [{*}$r [dict get $inv pull_down] [dict get $ref drive__N1__c0]] [{*}$r [dict get $inv pull_up] [dict get $ref drive__P1__c0]] \
        [{*}$r [dict get $nand pull_down] [dict get $ref drive__N2__c0]] [{*}$r [dict get $nor pull_up] [dict get $ref drive__P2__c0]] \
        [{*}$r [dict get $nand pull_up] [dict get $ref drive__P1__c0]] [{*}$r [dict get $nor pull_down] [dict get $ref drive__N1__c0]]
} -match tolerance -result {{1 1 1 1 1 1} 0.001}

test fresh-1 {the committed sample is what a fresh characterisation of the set writes} -body {
    set f [makeFile {} fresh.lib]
    cibra::liberty::write $f cibra_tt_025C_1v80 sky130A tt_025C_1v80 \
        [cibra::char::cellset [lmap c $::setcells {list [dict get $c netlist] [dict get $c cell]}] sky130A tt_025C_1v80]
    set fh [open $f]; set a [read $fh]; close $fh
    set fh [open $::sample]; set b [read $fh]; close $fh
    string equal $a $b
} -result 1

test verify-1 {the sample agrees with transistor runs on every entry of every cell} -body {
    lassign [cibra_cli verify $::sample -netlist $::cases] code out
    set rows [verdicts $out]
    set expect {}
    foreach c $::setcells {
        set cell [dict get $c cell]
        set pins [expr {[string match *2_1 $cell] ? {A B} : {A}}]
        lappend expect "$cell VPWR cell_leakage_power PASS" "$cell VPWR leakage_power PASS" "$cell Y function PASS"
        foreach p $pins {
            lappend expect "$cell $p fall_capacitance PASS" "$cell $p rise_capacitance PASS"
            foreach q {cell_fall cell_rise fall_transition rise_transition timing_sense} { lappend expect "$cell ${p}_to_Y $q PASS" }
        }
    }
    list $code [expr {$rows eq [lsort $expect] ? "all entries PASS" : $rows}]
} -result {0 {all entries PASS}}

# ---- the four planted faults, on the inverter and on the NAND2 -----------------

# Does a table pair differ by more than the tolerance at the verify points?
proc ::differ {cell from qa qb} {
    set lib [cibra::liberty::read $::sample]
    foreach c [cibra::liberty::children $lib cell] {
        if {[lindex [dict get $c args] 0] ne $cell} continue
        foreach arc [cibra::liberty::arcs $c [cibra::liberty::templates $lib]] {
            if {[dict get $arc from] ne $from} continue
            set ta [dict get $arc tables $qa]; set tb [dict get $arc tables $qb]
            set n 0
            foreach p [cibra::verify::points [dict get $ta index_1] [dict get $ta index_2]] {
                set a [expr {[cibra::liberty::interp $ta {*}$p] * 1e-9}]
                set b [expr {[cibra::liberty::interp $tb {*}$p] * 1e-9}]
                if {[lindex [cibra::verify::gate $a $b] 0] eq "FAIL"} { incr n }
            }
            return $n
        }
    }
    error "no arc $from of $cell"
}

foreach {cell arc} {cibra_inv_1 A cibra_nand2_1 A} {
    test fault-1-$cell "rise and fall swapped on $cell, where they differ: caught on ${arc}_to_Y cell_rise and cell_fall, nothing else" -body {
        set bad [planted swap_$cell $cell {cell_rise ( cell_fall ( cell_fall ( cell_rise (}]
        lassign [cibra_cli verify $bad -netlist $::cases] code out
        set fails [lsearch -all -inline [verdicts $out] *FAIL]
        list [expr {[differ $cell $arc cell_rise cell_fall] > 0}] $code \
            [expr {"$cell ${arc}_to_Y cell_fall FAIL" in $fails && "$cell ${arc}_to_Y cell_rise FAIL" in $fails}] \
            [lsearch -all -inline -not -regexp $fails { cell_(rise|fall) FAIL$}]
    } -result {1 1 1 {}}

    test fault-2-$cell "the $cell arc written positive_unate: caught on timing_sense" -body {
        set bad [planted sense_$cell $cell {negative_unate positive_unate}]
        lassign [cibra_cli verify $bad -netlist $::cases] code out
        list $code [lsearch -all -inline [verdicts $out] "$cell A_to_Y *FAIL"]
    } -result [list 1 [list "$cell A_to_Y timing_sense FAIL"]]

    test fault-4-$cell "a rise_capacitance of $cell off by 1000 (pf read as ff) is caught" -body {
        set lib [cibra::liberty::read $::sample]
        foreach c [cibra::liberty::children $lib cell] {
            if {[lindex [dict get $c args] 0] eq $cell} { set pin [lindex [cibra::liberty::children $c pin] 0] }
        }
        set v [cibra::liberty::attr $pin rise_capacitance]
        set bad [planted unit_$cell $cell [list "rise_capacitance : $v;" "rise_capacitance : [format %.7f [expr {$v * 1000}]];"]]
        lassign [cibra_cli verify $bad -netlist $::cases] code out
        list $code [lsearch -all -inline [verdicts $out] *FAIL]
    } -result [list 1 [list "$cell A rise_capacitance FAIL"]]
}

test fault-3-cibra_inv_1 {NMOS length doubled in the inverter: caught on the arc's cell_fall, not by a simulator error} -body {
    set dir [netdir longn_inv cibra_inv_1 {(XMN [^\n]*) l=0.15} {\1 l=0.30}]
    lassign [cibra_cli verify [planted inv_alone cibra_inv_1 {}] -netlist $dir] code out
    list $code [expr {"cibra_inv_1 A_to_Y cell_fall FAIL" in [verdicts $out]}] [regexp {MEASFAIL|RUNFAIL} $out]
} -result {1 1 0}

test fault-3-cibra_nand2_1 {one NAND2 transistor's length doubled (A's NMOS): caught on that arc's cell_fall, not by a simulator error} -body {
    set dir [netdir longn_nand cibra_nand2_1 {(XMNA [^\n]*) l=0.15} {\1 l=0.30}]
    lassign [cibra_cli verify [planted nand_alone cibra_nand2_1 {}] -netlist $dir] code out
    list $code [expr {"cibra_nand2_1 A_to_Y cell_fall FAIL" in [verdicts $out]}] [regexp {MEASFAIL|RUNFAIL} $out]
} -result {1 1 0}

test fault-5 {leakage twice too large (a state's, the cell's), and two states' leakage swapped: each caught on its entry} -body {
    set lib [cibra::liberty::read $::sample]
    foreach c [cibra::liberty::children $lib cell] {
        if {[lindex [dict get $c args] 0] eq "cibra_nand2_1"} {
            set g [lmap x [cibra::liberty::children $c leakage_power] {list [cibra::liberty::attr $x when] [cibra::liberty::attr $x value]}]
            set cl [cibra::liberty::attr $c cell_leakage_power]
        }
    }
    lassign [lindex $g 0] w0 v0
    lassign [lindex $g end] w1 v1
    set twice [planted leak2 cibra_nand2_1 [list "when : \"$w1\"; value : $v1;" "when : \"$w1\"; value : [expr {2 * $v1}];"]]
    set swap [planted leaksw cibra_nand2_1 [list "when : \"$w0\"; value : $v0;" "when : \"$w0\"; value : $v1;" \
        "when : \"$w1\"; value : $v1;" "when : \"$w1\"; value : $v0;"]]
    set mean [planted leakcell cibra_nand2_1 [list "cell_leakage_power : $cl;" "cell_leakage_power : [expr {2 * $cl}];"]]
    lmap f [list $twice $swap $mean] {
        lassign [cibra_cli verify $f -netlist $::cases] code out
        list $code [lsearch -all -inline [verdicts $out] *FAIL]
    }
} -result {{1 {{cibra_nand2_1 VPWR leakage_power FAIL}}} {1 {{cibra_nand2_1 VPWR leakage_power FAIL}}} {1 {{cibra_nand2_1 VPWR cell_leakage_power FAIL}}}}

test verify-bad-1 {a Liberty with no cell is bad input} -body {
    set f [makeFile "library (\"empty\") \{\n    time_unit : \"1ns\";\n\}\n" empty.lib]
    lrange [cibra_cli verify $f -netlist $::cases] 0 1
} -result [list 2 "BADLIB: [file join [temporaryDirectory] empty.lib] holds no cell: nothing to verify"]

cleanupTests
