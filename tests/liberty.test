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
        if {[llength $line] == 8 && [lindex $line 7] in {PASS FAIL}} {
            lappend rows "[lindex $line 0] [lindex $line 1] [lindex $line 2] [lindex $line 7]"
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
    lmap p {{1 10} {2 20} {1.5 15} {1 15} {3 10}} {cibra::liberty::bilinear $t {*}$p}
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
    list [cibra::logic::value [cibra::logic::parse {(!A)}] {A 1}] \
        [cibra::logic::value [cibra::logic::parse {(!A) | (!B)}] {A 1 B 1}] \
        [cibra::logic::value [cibra::logic::parse {(!A&!B)}] {A 0 B 0}] \
        [cibra::logic::value [cibra::logic::parse {(A1&!A)}] {A 0 A1 1}]
} -result {0 0 1 1}

test reader-1 {the sample holds the seven drawn cells, each arc with its four 7 x 7 timing tables and its two internal power tables} -body {
    set lib [cibra::liberty::library $::sample]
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
} -result {cibra_buf_1 {{A X positive_unate {cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 7 7}} cibra_inv_1 {{A Y negative_unate {cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 7 7}} cibra_inv_1p2 {{A Y negative_unate {cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 7 7}} cibra_inv_2 {{A Y negative_unate {cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 7 7}} cibra_inv_6 {{A Y negative_unate {cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 7 7}} cibra_nand2_1 {{A Y negative_unate {cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 7 7} {B Y negative_unate {cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 7 7}} cibra_nor2_1 {{A Y negative_unate {cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 7 7} {B Y negative_unate {cell_fall cell_rise fall_power fall_transition rise_power rise_transition} 7 7}}}

test reader-2 {functions, leakage per input state with its when, and the load index six times larger for the x6 inverter} -body {
    set lib [cibra::liberty::library $::sample]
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
} -result {cibra_buf_1 (A) {!A A} cibra_inv_1 (!A) {!A A} cibra_inv_1p2 (!A) {!A A} cibra_inv_2 (!A) {!A A} cibra_inv_6 (!A) {!A A} cibra_nand2_1 {(!A) | (!B)} {!A&!B !A&B A&!B A&B} cibra_nor2_1 (!A&!B) {!A&!B !A&B A&!B A&B} 6}

# A copy of the sample, its first LINES lines and then TAIL, as NAME.lib.
proc ::cutsample {name lines {tail {}}} {
    set fh [open $::sample]; set text [read $fh]; close $fh
    set f [makeFile {} $name.lib]
    set fh [open $f w]
    puts -nonewline $fh "[join [lrange [split $text \n] 0 [expr {$lines - 1}]] \n]\n$tail"
    close $fh
    return $f
}

test reader-cache-1 {a file loaded twice is parsed once; rewritten (same size, or same mtime and another size) it is read again, its new text} -body {
    set f [makeFile {} cache.lib]
    file copy -force $::sample $f
    set old [expr {[clock seconds] - 60}]
    file mtime $f $old
    set out [list [dict get [cibra::liberty::library $f] args]]
    cibra::liberty::library $f
    lappend out [dict get [cibra::liberty::reads $f] load]
    set fh [open $::sample]; set text [read $fh]; close $fh
    set fh [open $f w]; puts -nonewline $fh [string map {cibra_tt_025C_1v80\") cibra_tt_025C_1v8x\")} $text]; close $fh
    lappend out [file size $f] [dict get [cibra::liberty::library $f] args] [dict get [cibra::liberty::reads $f] load]
    set fh [open $f w]; puts -nonewline $fh "/* rewritten */\n$text"; close $fh
    file mtime $f $old
    lappend out [dict get [cibra::liberty::library $f] args]
    cibra::liberty::library $f
    lappend out [dict get [cibra::liberty::reads $f] load]
} -result [list cibra_tt_025C_1v80 1 [file size $::sample] cibra_tt_025C_1v8x 2 cibra_tt_025C_1v80 3]

test reader-cache-2 {the kit's shipped Liberty is scanned for its cells once and its header read once a process: more cells and headers read nothing again} -body {
    set shipped [cibra::kit::shippedlib sky130A tt_025C_1v80]
    cibra::liberty::cell $shipped sky130_fd_sc_hd__inv_1
    cibra::liberty::kitheader sky130A tt_025C_1v80
    set before [cibra::liberty::reads $shipped]
    foreach k {1 2} {
        foreach cell {inv_1 inv_2 inv_4 buf_1 nand2_1 nor2_1} {
            cibra::liberty::cell $shipped sky130_fd_sc_hd__$cell
        }
        cibra::liberty::kitheader sky130A tt_025C_1v80
        cibra::liberty::header $shipped
    }
    list [dict get $before index] [dict get $before header] [expr {[cibra::liberty::reads $shipped] eq $before}]
} -result {1 1 1}

test reader-header-1 {the shipped header: the library group's simple attributes and capacitive_load_unit, the values kit::header's line reading gave (not the attributes of its groups: operating_conditions' voltage, wire_load's slope ...); kit::header reads it} -body {
    set shipped [cibra::kit::shippedlib sky130A tt_025C_1v80]
    set h [cibra::liberty::header $shipped]
    list [expr {[cibra::liberty::kitheader sky130A tt_025C_1v80] eq $h}] [lsort -stride 2 $h]
} -result {1 {bus_naming_style {%s[%d]} capacitive_load_unit {1.0 pf} current_unit 1mA\
    default_arc_mode worst_edges default_cell_leakage_power 0.0000000000\
    default_constraint_arc_mode worst default_fanout_load 1.0000000000\
    default_inout_pin_cap 0.0000000000 default_input_pin_cap 0.0000000000\
    default_leakage_power_density 0.0000000000 default_max_transition 1.5000000000\
    default_operating_conditions tt_025C_1v80 default_output_pin_cap 0.0000000000\
    default_wire_load Small default_wire_load_mode top delay_model table_lookup driver_model ramp\
    in_place_swap_mode match_footprint input_threshold_pct_fall 50.000000000\
    input_threshold_pct_rise 50.000000000 leakage_power_unit 1nW min_pulse_width_mode max\
    nom_process 1.0000000000 nom_temperature 25.000000000 nom_voltage 1.8000000000\
    output_threshold_pct_fall 50.000000000 output_threshold_pct_rise 50.000000000\
    pulling_resistance_unit 1kohm revision 1.0000000000 simulation true\
    slew_derate_from_library 1.0000000000 slew_lower_threshold_pct_fall 20.000000000\
    slew_lower_threshold_pct_rise 20.000000000 slew_upper_threshold_pct_fall 80.00000000\
    slew_upper_threshold_pct_rise 80.00000000 switching_power_split_model true time_unit 1ns\
    voltage_unit 1V}}

test reader-cell-1 {one cell group of a file: the kit's inv_1 (area, pins, its arc's 7 x 7 tables), the sample's NAND2 as the whole file's parse has it, an unknown cell} -body {
    set g [cibra::liberty::cell [cibra::kit::shippedlib sky130A tt_025C_1v80] sky130_fd_sc_hd__inv_1]
    set arcs [cibra::liberty::arcs $g]
    set t [dict get [lindex $arcs 0] tables cell_rise]
    list [dict get $g type] [dict get $g args] [cibra::liberty::attr $g area] \
        [lmap p [cibra::liberty::children $g pin] {lindex [dict get $p args] 0}] [llength $arcs] \
        [llength [dict get $t index_1]] [llength [dict get $t index_2]] [lindex [dict get $t values] 0 0] \
        [expr {[cibra::liberty::cell $::sample cibra_nand2_1] eq [cibra::liberty::cellgroup [cibra::liberty::library $::sample] cibra_nand2_1 $::sample]}] \
        [cibra_error {cibra::liberty::cell $::sample cibra_xor2_1}]
} -result [list cell sky130_fd_sc_hd__inv_1 3.7536000000 {A Y} 1 7 7 0.0203433 1 [list NOCELL "NOCELL: no cell cibra_xor2_1 in $::sample"]]

test reader-units-1 {unit scales to SI: the kit header's and the sample's (ns, pF, nW, pF x V^2), a 10 ps and fF header} -body {
    concat [dict values [cibra::liberty::units [cibra::liberty::kitheader sky130A]]] \
        [dict values [cibra::liberty::libunits [cibra::liberty::library $::sample] $::sample]] \
        [dict values [cibra::liberty::units {time_unit 10ps capacitive_load_unit {1 ff}}]]
} -match tolerance -result {{1e-9 1e-12 1e-9 1e-12 1e-9 1e-12 1e-9 1e-12 1e-11 1e-15} 1e-12}

test reader-units-2 {the scales a header gives (power and energy where it has leakage_power_unit and voltage_unit); a unit not understood, a library without time_unit} -body {
    set f [makeFile "library (\"nounit\") \{\n    capacitive_load_unit (1, \"pf\");\n\}\n" nounit.lib]
    list [dict keys [cibra::liberty::units [cibra::liberty::kitheader sky130A]]] \
        [dict keys [cibra::liberty::units {time_unit 1ns capacitive_load_unit {1 pf}}]] \
        [cibra_error {cibra::liberty::units {time_unit 1fs capacitive_load_unit {1 pf}}}] \
        [cibra_error {cibra::liberty::libunits [cibra::liberty::library $f] $f}]
} -result [list {time cap power energy} {time cap} {BADLIB {BADLIB: time_unit "1fs" not understood}} \
    [list BADLIB "BADLIB: [file join [temporaryDirectory] nounit.lib] has no time_unit or capacitive_load_unit"]]

test reader-pin-1 {a pin group of a cell by name; none for a name the cell has no pin of} -body {
    set g [cibra::liberty::cellgroup [cibra::liberty::library $::sample] cibra_nand2_1 $::sample]
    list [cibra::liberty::attr [cibra::liberty::pin $g B] direction] [cibra::liberty::attr [cibra::liberty::pin $g Y] function] \
        [cibra::liberty::pin $g Q]
} -result {input {(!A) | (!B)} {}}

test reader-truncated-1 {a file cut off is BADLIB naming it and the line of what is left open, at once: inside a template group (load and header), inside a ( ... ) list, inside a cell's table (cell, its lines counted in the file)} -body {
    set a [cutsample cut72 72]
    set b [cutsample cut72list 72 "        index_2 (\"0.0008600, 0.0018"]
    set c [cutsample cut133 133]
    list [cibra_error {cibra::liberty::library $a}] [cibra_error {cibra::liberty::header $a}] \
        [cibra_error {cibra::liberty::library $b}] [cibra_error {cibra::liberty::cell $c cibra_buf_1}]
} -result [list \
    [list BADLIB "BADLIB: Liberty [file join [temporaryDirectory] cut72.lib] line 69: unclosed group lu_table_template (cibra_7x7_0317fa)"] \
    [list BADLIB "BADLIB: Liberty [file join [temporaryDirectory] cut72.lib] line 3: unclosed group library (cibra_tt_025C_1v80)"] \
    [list BADLIB "BADLIB: Liberty [file join [temporaryDirectory] cut72list.lib] line 73: unclosed ( in index_2"] \
    [list BADLIB "BADLIB: Liberty [file join [temporaryDirectory] cut133.lib] line 133: unclosed ( in values"]]

test cells-1 {the drawn cells: one file each, the subcircuit named as the Liberty cell, the widths of spec/spec.tcl} -body {
    set out {}
    foreach c $::setcells {
        set sub [cibra::deck::cell sky130A [dict get $c netlist] [dict get $c cell]]
        lappend out [dict get $sub name] [lsort -real [lmap d [cibra::deck::devices $sub] {dict get $d w}]]
    }
    set out
} -result [list cibra_inv_1 {0.42 0.84} cibra_inv_2 {0.84 1.68} cibra_inv_6 {2.52 5.04} cibra_inv_1p2 {0.504 1.008} \
    cibra_nand2_1 {0.68 0.68 0.84 0.84} cibra_nor2_1 {0.42 0.42 1.83 1.83} cibra_buf_1 {0.42 0.42 0.84 0.84}]

test cells-2 {the netlists' widths are the spec's: three NMOS widths, PMOS twice, the 1.2x inverter, the NAND2 and NOR2 stacks, the buffer's two x1 stages} -body {
    set r [cibra::spec::get pmos_ratio]
    lassign [cibra::spec::get inv_nmos_w] w1 w2 w6
    set f [cibra::spec::get inv_wide_factor]
    set want [dict create cibra_inv_1 [list $w1 [expr {$w1 * $r}]] cibra_inv_2 [list $w2 [expr {$w2 * $r}]] \
        cibra_inv_6 [list $w6 [expr {$w6 * $r}]] cibra_inv_1p2 [list [expr {$w1 * $f}] [expr {$w1 * $r * $f}]] \
        cibra_nand2_1 [list [cibra::spec::get nand2_nmos_w] [cibra::spec::get nand2_nmos_w] [expr {$w1 * $r}] [expr {$w1 * $r}]] \
        cibra_nor2_1 [list $w1 $w1 [cibra::spec::get nor2_pmos_w] [cibra::spec::get nor2_pmos_w]]]
    foreach x [cibra::spec::get buf_stages] {
        dict lappend want cibra_buf_1 [expr {$w1 * $x}] [expr {$w1 * $x * $r}]
    }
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

test session-1 {the NAND2's whole characterisation is two ngspice sessions: the DC points and one sweep of every arc, edge, grid point and pin, internal power with them (each input pin's alone at 7 slews)} -setup {
    runs_into [makeDirectory runs-session]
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
        [regexp -all {meas tran supply_charge_rise__A_to_Y} $control] [regexp -all {meas tran supply_charge_fall__[AB]__s[0-6] } $control] \
        [llength [dict get $c arcs]] [lsort [dict keys [dict get $c pins]]]
} -cleanup {
    runs_back
} -result {2 {dc_cibra_nand2_1 sweep_cibra_nand2_1} 18 1 1 2 1 14 2 {A B}}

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

test verify-1 {the sample agrees with transistor runs on every entry of every cell, internal power among them} -body {
    lassign [cibra_cli verify $::sample -netlist $::cases] code out
    set rows [verdicts $out]
    set expect {}
    foreach c $::setcells {
        set cell [dict get $c cell]
        set pins [expr {[string match *2_1 $cell] ? {A B} : {A}}]
        set out [expr {[string match *buf* $cell] ? "X" : "Y"}]
        lappend expect "$cell VPWR cell_leakage_power PASS" "$cell VPWR leakage_power PASS" "$cell $out function PASS"
        foreach p $pins {
            lappend expect "$cell $p fall_capacitance PASS" "$cell $p rise_capacitance PASS"
            # A NAND2's or NOR2's input switches without the output when the
            # other input holds it: its own internal power.
            if {[llength $pins] == 2} { lappend expect "$cell $p fall_power PASS" "$cell $p rise_power PASS" }
            foreach q {cell_fall cell_rise fall_transition rise_transition timing_sense fall_power rise_power} {
                lappend expect "$cell ${p}_to_$out $q PASS"
            }
        }
    }
    list $code [expr {$rows eq [lsort $expect] ? "all entries PASS" : $rows}]
} -result {0 {all entries PASS}}

# ---- the four planted faults, on the inverter and on the NAND2 -----------------

# Does a table pair differ by more than the tolerance at the verify points?
proc ::differ {cell from qa qb} {
    set lib [cibra::liberty::library $::sample]
    foreach c [cibra::liberty::children $lib cell] {
        if {[lindex [dict get $c args] 0] ne $cell} continue
        foreach arc [cibra::liberty::arcs $c [cibra::liberty::templates $lib]] {
            if {[dict get $arc from] ne $from} continue
            set ta [dict get $arc tables $qa]; set tb [dict get $arc tables $qb]
            set n 0
            foreach p [cibra::verify::points [dict get $ta index_1] [dict get $ta index_2]] {
                set a [expr {[cibra::liberty::bilinear $ta {*}$p] * 1e-9}]
                set b [expr {[cibra::liberty::bilinear $tb {*}$p] * 1e-9}]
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
        set lib [cibra::liberty::library $::sample]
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
    set lib [cibra::liberty::library $::sample]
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

# ---- area, input pins' quiet states, internal power -----------------------------

test area-1 {the area rule gives the kit's own cells their shipped area and their layout's, from their plain netlists} -body {
    set kit sky130A
    set shipped [cibra::kit::shippedlib $kit tt_025C_1v80]
    set bad {}
    foreach c {inv_1 inv_2 inv_4 inv_8 buf_1 buf_2 buf_4 nand2_1 nand2_2 nor2_1 nor2_2} {
        set cell sky130_fd_sc_hd__$c
        set rule [dict get [cibra::area::rule $kit [cibra::deck::subckt [cibra::kit::cellnetlist $kit] $cell]] area]
        set ship [cibra::liberty::attr [cibra::liberty::cell $shipped $cell] area]
        set layout [cibra::layout::area $kit $cell]
        if {abs($rule - $ship) > 1e-6 || abs($rule - $layout) > 1e-6} { lappend bad "$c rule $rule shipped $ship layout $layout" }
    }
    set bad
} -result {}

test area-2 {the area rule fails where it should: one finger too many, a finger a hair wider, a cell below the narrowest} -body {
    set text ".subckt t A VGND VNB VPB VPWR Y\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=WP l=0.15\n.ends"
    lmap wp {1.0 1.01 2.0 2.01 3.01} {
        set sub [dict create name t file t.sp text [string map [list WP $wp] $text]]
        dict get [cibra::area::rule sky130A $sub] sites
    }
} -result {3 3 3 4 5}

test area-3 {every drawn cell's area in the sample is the rule's: the x1 inverter and the buffer 3 sites, the NAND2 and NOR2 5 (their 0.68 um NMOS and 1.83 um PMOS stacks are folded)} -body {
    set lib [cibra::liberty::library $::sample]
    set out {}
    foreach c $::setcells {
        set g [cibra::liberty::cellgroup $lib [dict get $c cell] $::sample]
        set rule [cibra::area::rule sky130A [cibra::deck::cell sky130A [dict get $c netlist] [dict get $c cell]]]
        lappend out [dict get $c cell] [dict get $rule sites] [expr {abs([cibra::liberty::attr $g area] - [dict get $rule area]) < 1e-6}]
    }
    set out
} -result {cibra_inv_1 3 1 cibra_inv_2 3 1 cibra_inv_6 7 1 cibra_inv_1p2 3 1 cibra_nand2_1 5 1 cibra_nor2_1 5 1 cibra_buf_1 3 1}

test quiet-1 {an input's quiet state: where it switches without the output (NAND2: the other input low; NOR2: high; inverter and buffer: none)} -body {
    set tables {
        inv {inputs A outputs Y table {0 {Y 1} 1 {Y 0}}}
        buf {inputs A outputs X table {0 {X 0} 1 {X 1}}}
        nand {inputs {A B} outputs Y table {0 {Y 1} 1 {Y 1} 2 {Y 1} 3 {Y 0}}}
        nor {inputs {A B} outputs Y table {0 {Y 1} 1 {Y 0} 2 {Y 0} 3 {Y 0}}}
    }
    dict map {k t} $tables { cibra::logic::quiet [dict get $t table] [dict get $t inputs] [dict get $t outputs] }
} -result {inv {} buf {} nand {A {B 0} B {A 0}} nor {A {B 1} B {A 1}}}

test power-gate-1 {the internal power gate: 5 % or 2 fJ, each limb just inside and just past, both sides} -body {
    set abs [cibra::spec::get power_abs]
    list {*}[lmap lib {104.9e-15 105.1e-15 95.1e-15 94.9e-15} {lindex [cibra::verify::gate 100e-15 $lib 0.05 $abs] 0}] \
        {*}[lmap lib {3.9e-15 4.1e-15 -0.1e-15 0.1e-15} {lindex [cibra::verify::gate 2e-15 $lib 0.05 $abs] 0}]
} -result {PASS FAIL PASS FAIL PASS FAIL FAIL PASS}

# The energy of one output edge of cibra_inv_1 by an independent deck: the
# two transistors alone (no cell deck, no control generator), a PWL input,
# the supply's energy integrated as v x i, less C x VDD^2 / 2.
proc ::standalone_energy {slew load} {
    set vdd 1.8
    set h [cibra::liberty::kitheader sky130A tt_025C_1v80]
    set ramp [expr {$slew * [dict get $h slew_derate_from_library] / (([dict get $h slew_upper_threshold_pct_rise] - [dict get $h slew_lower_threshold_pct_rise]) / 100.0)}]
    set t1 2e-9; set t2 [expr {$t1 + $ramp}]; set t3 4e-9; set t4 [expr {$t3 + $ramp}]
    set deck [join [list "* standalone internal energy of cibra_inv_1" [cibra::kit::modellines sky130A tt] ".temp 25" \
        "VDD vdd 0 $vdd" "VIN a 0 pwl(0 0 $t1 0 $t2 $vdd $t3 $vdd $t4 0)" \
        "XN y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" "XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15" \
        "CL y 0 $load" ".end"] \n]\n
    set names {efall__Y__e0 erise__Y__e0}
    set control [cibra::control::script [join [list "tran 1e-12 6e-9 0 1e-12" "let psupply = -v(vdd) * i(vdd)" \
        "meas tran efall__Y__e0 integ psupply from=$t1 to=$t3" \
        "meas tran erise__Y__e0 integ psupply from=$t3 to=6e-9"] \n]]
    lassign [cibra::runner::run energy_standalone $deck $control {purpose energy-check}] dir text
    set e [cibra::measure::collect $dir $text $names]
    set half [expr {$load * $vdd * $vdd / 2}]
    return [list [expr {[dict get $e erise__Y__e0] - $half}] [expr {[dict get $e efall__Y__e0] - $half}]]
}

test internal-1 {cibra_inv_1's rise_power and fall_power at a point between index values against a standalone deck (v x i of the transistors alone): within 5 % or 2 fJ, rise and fall not swapped} -body {
    set lib [cibra::liberty::library $::sample]
    set g [cibra::liberty::cellgroup $lib cibra_inv_1 $::sample]
    set arc [lindex [cibra::liberty::arcs $g [cibra::liberty::templates $lib]] 0]
    set t [dict get $arc tables rise_power]
    set slew [expr {sqrt([lindex [dict get $t index_1] 2] * [lindex [dict get $t index_1] 3])}]
    set load [expr {sqrt([lindex [dict get $t index_2] 4] * [lindex [dict get $t index_2] 5])}]
    lassign [standalone_energy [expr {$slew * 1e-9}] [expr {$load * 1e-12}]] rise fall
    set out {}
    foreach q {rise_power fall_power} sim [list $rise $fall] {
        set libv [expr {[cibra::liberty::bilinear [dict get $arc tables $q] $slew $load] * 1e-12}]
        lappend out $q [lindex [cibra::verify::gate $sim $libv 0.05 [cibra::spec::get power_abs]] 0]
    }
    # Swapped, they fail.
    foreach q {rise_power fall_power} sim [list $fall $rise] {
        set libv [expr {[cibra::liberty::bilinear [dict get $arc tables $q] $slew $load] * 1e-12}]
        lappend out $q [lindex [cibra::verify::gate $sim $libv 0.05 [cibra::spec::get power_abs]] 0]
    }
    set out
} -result {rise_power PASS fall_power PASS rise_power FAIL fall_power FAIL}

# A copy of one cell of the sample with every number in the values of the
# first group QUANTITY (...) inside the group GROUP scaled by factor.
proc ::scaled {name cell group quantity factor} {
    set fh [open $::sample]; set text [read $fh]; close $fh
    set from [string first "    cell (\"$cell\")" $text]
    set g [string first $group $text $from]
    set q [string first "$quantity (" $text $g]
    set v [string first "values (" $text $q]
    set end [string first ");" $text $v]
    set vals [string range $text $v $end]
    set new [regsub -all {\-?[0-9]+\.[0-9]+} $vals {[format %.7f [expr {\0 * $factor}]]}]
    set new [subst -novariables -nobackslashes $new]
    return [planted $name $cell [list $vals $new]]
}

test fault-6 {internal power faults, each caught on its entry: rise_power and fall_power swapped on an arc, an arc's rise_power twice, an input pin's rise_power of the wrong sign, an input pin's off by 1000} -body {
    set faults [list \
        [planted pswap_inv cibra_inv_1 {rise_power ( fall_power ( fall_power ( rise_power (}] \
        [scaled ptwice_inv cibra_inv_1 "internal_power" rise_power 2] \
        [scaled pinswap_nand cibra_nand2_1 {pin ("A")} rise_power -1] \
        [scaled pin1000_nand cibra_nand2_1 {pin ("B")} fall_power 1000]]
    lmap f $faults {
        lassign [cibra_cli verify $f -netlist $::cases] code out
        list $code [lsearch -all -inline [verdicts $out] *FAIL]
    }
} -result {{1 {{cibra_inv_1 A_to_Y fall_power FAIL} {cibra_inv_1 A_to_Y rise_power FAIL}}} {1 {{cibra_inv_1 A_to_Y rise_power FAIL}}} {1 {{cibra_nand2_1 A rise_power FAIL}}} {1 {{cibra_nand2_1 B fall_power FAIL}}}}

# A copy of one cell of the sample without the group that opens with the
# last HEAD before MARK inside it (braces counted to its end).
proc ::cut {name cell head mark} {
    set fh [open $::sample]; set text [read $fh]; close $fh
    set from [string first "    cell (\"$cell\")" $text]
    set m [string first $mark $text $from]
    set g [string last $head $text $m]
    set depth 0
    for {set j [string first "\{" $text $g]} {$j < [string length $text]} {incr j} {
        set ch [string index $text $j]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
    }
    return [planted $name $cell [list [string range $text $g $j] ""]]
}

test fault-7 {what the netlist has and the Liberty lacks fails: an arc (B's timing group cut), an input's internal power, the leakage} -body {
    set ind "\n                "
    set faults [list \
        [cut noarc_nand cibra_nand2_1 "timing () \{" "related_pin : \"B\";${ind}timing_sense"] \
        [planted nopin_nand cibra_nand2_1 [list "internal_power () \{${ind}when : \"!B\";" "cibra_unread () \{${ind}when : \"!B\";"]] \
        [planted noleak_inv cibra_inv_1 {{leakage_power ()} {cibra_unread ()} cell_leakage_power cibra_unread}]]
    lmap f $faults {
        lassign [cibra_cli verify $f -netlist $::cases] code out
        list $code [lsearch -all -inline [verdicts $out] *FAIL]
    }
} -result {{1 {{cibra_nand2_1 B_to_Y timing FAIL}}} {1 {{cibra_nand2_1 A internal_power FAIL}}} {1 {{cibra_inv_1 cell cell_leakage_power FAIL} {cibra_inv_1 cell leakage_power FAIL}}}}

test verify-bad-1 {a Liberty with no cell is bad input} -body {
    set f [makeFile "library (\"empty\") \{\n    time_unit : \"1ns\";\n\}\n" empty.lib]
    lrange [cibra_cli verify $f -netlist $::cases] 0 1
} -result [list 2 "BADLIB: [file join [temporaryDirectory] empty.lib] holds no cell: nothing to verify"]

cleanupTests
