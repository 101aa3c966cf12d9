# dff.test -- the flip-flop cibra_dff_1: its netlist, its function at
# transistor level, its Liberty (ff, rising_edge, setup_rising, hold_rising,
# min_pulse_width) against fresh runs and bisections, and the planted
# faults, each caught by a value.
source [file join [file dirname [info script]] common.tcl]

set ::dff_lib [file join $::cibra::root liberty cibra_dff_tt_025C_1v80.lib]
set ::dff_net [file join $::cases cibra_dff_1.sp]

# Verify rows as "cell arc entry verdict", sorted, from the CLI's output.
proc ::dff_verdicts {out} {
    set rows {}
    foreach line [split $out \n] {
        if {[llength $line] == 8 && [lindex $line 7] in {PASS FAIL}} {
            lappend rows "[lindex $line 0] [lindex $line 1] [lindex $line 2] [lindex $line 7]"
        }
    }
    return [lsort $rows]
}

# The committed Liberty with strings replaced (a planted fault), written
# to NAME.lib.
proc ::dff_planted {name map} {
    set fh [open $::dff_lib]; set text [read $fh]; close $fh
    set new [string map $map $text]
    if {$new eq $text} { error "planted fault $name changed nothing" }
    set f [makeFile {} $name.lib]
    set fh [open $f w]; puts -nonewline $fh $new; close $fh
    return $f
}

test dff-cell-1 {the drawn flip-flop: pins CLK D Q and the kit's supplies; every transistor cibra_inv_1's (spec dff_stages), 24 of them} -body {
    set sub [cibra::deck::cell sky130A $::dff_net cibra_dff_1]
    lassign [cibra::spec::get dff_stages] wn wp
    set ok 0
    foreach d [cibra::deck::devices $sub] {
        set w [expr {[string match *nfet* [dict get $d model]] ? $wn : $wp}]
        if {abs([dict get $d w] - $w) < 1e-9 && abs([dict get $d l] - [cibra::spec::get nmos_l]) < 1e-9} { incr ok }
    }
    list [dict get $sub roles] $ok [llength [cibra::deck::devices $sub]] [cibra::seq::sequential sky130A $sub]
} -result {{inputs {CLK D} outputs Q supplies {VGND VNB VPB VPWR}} 24 24 1}

# One run: CLK rises at 1, 3, 5 and 7 ns; D is 1 at the first edge, 0 at
# the second and third, 1 at the fourth, and moves between edges while
# CLK is high (2.5 ns: master closed) and low (4.5 ns: master open, slave
# closed).  Q is read before and after every edge.
test dff-function-1 {Q takes D at each rising edge of CLK and holds between them, whatever D does} -setup {
    runs_into [makeDirectory runs-dff-function]
} -body {
    set sub [cibra::deck::cell sky130A $::dff_net cibra_dff_1]
    set deck [cibra::deck::celldeck sky130A tt_025C_1v80 $sub seqfunction]
    set ns 1e-9
    set r 20e-12
    set clk [list {0 0 0}]
    foreach t {1 3 5 7} {
        lappend clk [list [expr {$t * $ns - $r / 2}] 0 0] [list [expr {$t * $ns + $r / 2}] 0 1] \
            [list [expr {($t + 1) * $ns - $r / 2}] 0 1] [list [expr {($t + 1) * $ns + $r / 2}] 0 0]
    }
    set d [list {0 0 1}]
    foreach {t v} {1.5 0 2.5 1 2.7 0 4.4 1 4.6 0 5.5 1} {
        lappend d [list [expr {$t * $ns}] 0 [expr {1 - $v}]] [list [expr {$t * $ns + $r}] 0 $v]
    }
    set lines [concat [cibra::seqcontrol::Pwl v_in_clk $clk 1.8 x] [cibra::seqcontrol::Pwl v_in_d $d 1.8 x] \
        [list "tran 1e-12 9e-9 0 5e-12"]]
    set names {}
    foreach t {1.4 2.9 3.4 4.9 5.4 6.9 7.4 8.9} {
        set n [cibra::measure::name qlevel Q t[string map {. _} $t]]
        lappend lines "meas tran $n find v(out_q) at=[expr {$t * $ns}]"
        lappend names $n
    }
    lassign [cibra::runner::run dff_function $deck [cibra::control::script [join $lines \n]] {}] dir text
    set v [cibra::measure::collect $dir $text $names]
    lmap n $names {expr {[dict get $v $n] > 1.62 ? 1 : [dict get $v $n] < 0.18 ? 0 : "mid"}}
} -cleanup {
    runs_back
} -result {1 1 0 0 0 0 1 1}

test dff-lib-1 {the committed Liberty: the ff group, CLK a clock, Q's rising_edge arc, D's setup_rising and hold_rising, CLK's min_pulse_width; hold of D rising back after the clock negative at the fast ramps, its sign kept} -body {
    set lib [cibra::liberty::library $::dff_lib]
    set c [cibra::liberty::cellgroup $lib cibra_dff_1 $::dff_lib]
    set ff [lindex [cibra::liberty::children $c ff] 0]
    set types {}
    foreach p [cibra::liberty::children $c pin] {
        foreach t [cibra::liberty::children $p timing] {
            lappend types [lindex [dict get $p args] 0]:[cibra::liberty::attr $t timing_type]
        }
    }
    set d [cibra::liberty::pin $c D]
    set hold [lindex [lmap t [cibra::liberty::children $d timing] {
        expr {[cibra::liberty::attr $t timing_type] eq "hold_rising" ? $t : [continue]}}] 0]
    set tbl [cibra::liberty::table [lindex [cibra::liberty::children $hold rise_constraint] 0] [cibra::liberty::templates $lib]]
    list [dict get $ff args] [cibra::liberty::attr $ff next_state] [cibra::liberty::attr $ff clocked_on] \
        [cibra::liberty::attr [cibra::liberty::pin $c CLK] clock] [cibra::liberty::attr [cibra::liberty::pin $c Q] function] \
        [lsort $types] [expr {[lindex [dict get $tbl values] 0 0] < 0}]
} -result {{IQ IQN} D CLK true IQ {CLK:min_pulse_width D:hold_rising D:setup_rising Q:rising_edge} 1}

test dff-verify-1 {the committed Liberty agrees with fresh runs on every entry: clock-to-Q, each setup and hold table by fresh bisections, min_pulse_width, pins, leakage, function} -setup {
    runs_into [makeDirectory runs-dff]
} -body {
    lassign [cibra_cli verify $::dff_lib -netlist $::cases] code out
    set expect {}
    foreach q {cell_fall cell_rise fall_transition rise_transition} { lappend expect "cibra_dff_1 CLK_to_Q $q PASS" }
    foreach t {setup_rising hold_rising} {
        foreach e {rise fall} { lappend expect "cibra_dff_1 D $t.${e}_constraint PASS" }
    }
    foreach e {rise fall} {
        lappend expect "cibra_dff_1 CLK min_pulse_width.${e}_constraint PASS"
        foreach p {CLK D} { lappend expect "cibra_dff_1 $p ${e}_capacitance PASS" }
    }
    lappend expect "cibra_dff_1 Q function PASS" "cibra_dff_1 VPWR leakage_power PASS" "cibra_dff_1 VPWR cell_leakage_power PASS"
    set rows [dff_verdicts $out]
    list $code [expr {$rows eq [lsort $expect] ? "all entries PASS" : $out}]
} -cleanup {
    runs_back
} -result {0 {all entries PASS}}

# The faults reuse dff-verify-1's runs (the verify runs do not depend on the
# tables' values).
test dff-fault-1 {setup and hold tables swapped: caught on every setup and hold table, nothing else} -setup {
    runs_into [makeDirectory runs-dff]
} -body {
    set bad [dff_planted swap_setup_hold {{timing_type : "setup_rising";} {timing_type : "hold_rising";} {timing_type : "hold_rising";} {timing_type : "setup_rising";}}]
    lassign [cibra_cli verify $bad -netlist $::cases] code out
    list $code [lsearch -all -inline [dff_verdicts $out] *FAIL]
} -cleanup {
    runs_back
} -result {1 {{cibra_dff_1 D hold_rising.fall_constraint FAIL} {cibra_dff_1 D hold_rising.rise_constraint FAIL} {cibra_dff_1 D setup_rising.fall_constraint FAIL} {cibra_dff_1 D setup_rising.rise_constraint FAIL}}}

test dff-fault-2 {rise and fall constraints swapped (setup and hold): caught on each, nothing else} -setup {
    runs_into [makeDirectory runs-dff]
} -body {
    set bad [dff_planted swap_rise_fall {{rise_constraint ("cibra_constraint_7x7} {fall_constraint ("cibra_constraint_7x7} {fall_constraint ("cibra_constraint_7x7} {rise_constraint ("cibra_constraint_7x7}}]
    lassign [cibra_cli verify $bad -netlist $::cases] code out
    list $code [lsearch -all -inline [dff_verdicts $out] *FAIL]
} -cleanup {
    runs_back
} -result {1 {{cibra_dff_1 D hold_rising.fall_constraint FAIL} {cibra_dff_1 D hold_rising.rise_constraint FAIL} {cibra_dff_1 D setup_rising.fall_constraint FAIL} {cibra_dff_1 D setup_rising.rise_constraint FAIL}}}

test dff-fault-3 {Q's arc written falling_edge: caught on cell_rise and cell_fall by value (timed from the falling edge that follows), not by a simulator error; the transitions are Q's own either way} -setup {
    runs_into [makeDirectory runs-dff]
} -body {
    set bad [dff_planted falling {{timing_type : "rising_edge";} {timing_type : "falling_edge";}}]
    lassign [cibra_cli verify $bad -netlist $::cases] code out
    list $code [lsearch -all -inline [dff_verdicts $out] *FAIL] [regexp {MEASFAIL|RUNFAIL} $out]
} -cleanup {
    runs_back
} -result {1 {{cibra_dff_1 CLK_to_Q cell_fall FAIL} {cibra_dff_1 CLK_to_Q cell_rise FAIL}} 0}

test dff-fault-4 {the ff's next_state written !D: caught on Q's function} -setup {
    runs_into [makeDirectory runs-dff]
} -body {
    set bad [dff_planted next {{next_state : "D";} {next_state : "!D";}}]
    lassign [cibra_cli verify $bad -netlist $::cases] code out
    list $code [lsearch -all -inline [dff_verdicts $out] *FAIL]
} -cleanup {
    runs_back
} -result {1 {{cibra_dff_1 Q function FAIL}}}

test dff-gate-1 {the setup and hold gate is 2 ps alone: just inside and just past, both sides, at a large and a negative value} -body {
    set a [cibra::spec::get tol_abs]
    lmap {sim lib} [list 100e-12 [expr {100e-12 + 0.99 * $a}] 100e-12 [expr {100e-12 + 1.01 * $a}] \
        -30e-12 [expr {-30e-12 - 0.99 * $a}] -30e-12 [expr {-30e-12 - 1.01 * $a}]] {
        lindex [cibra::verify::gate $sim $lib 0 $a] 0
    }
} -result {PASS FAIL PASS FAIL}

test dff-bisect-1 {a bisection's result: its upper end; an upper end that fails or a lower end that passes is BRACKET, a bracket just wider than the step NOCONV} -body {
    set step [cibra::spec::get dff_bisect_step]
    proc ::dff_v {hi lo a b} {
        set v {}
        foreach {q x} [list hi_ok $hi lo_ok $lo bisect_lo $a bisect_hi $b settled_cq 1e-10] {
            dict set v [cibra::measure::name $q setup_rising_rise c0_d0] $x
        }
        return $v
    }
    list [expr {[cibra::seq::result [dff_v 1 0 10e-12 [expr {10e-12 + 0.99 * $step}]] setup_rising_rise c0_d0 dir] == 10e-12 + 0.99 * $step}] \
        [lindex [cibra_error {cibra::seq::result [dff_v 0 0 10e-12 10.1e-12] setup_rising_rise c0_d0 dir}] 0] \
        [lindex [cibra_error {cibra::seq::result [dff_v 1 1 10e-12 10.1e-12] setup_rising_rise c0_d0 dir}] 0] \
        [lindex [cibra_error {cibra::seq::result [dff_v 1 0 10e-12 [expr {10e-12 + 1.01 * $step}]] setup_rising_rise c0_d0 dir}] 0]
} -cleanup {
    rename ::dff_v {}
} -result {1 BRACKET BRACKET NOCONV}

# The registered adder on the cell set's Liberty and the flip-flop's.
proc ::dff_signoff {dfflib} {
    set libs [list [file join $::cibra::root liberty cibra_tt_025C_1v80.lib] $dfflib]
    set mapped [cibra::yosys::map $libs [file join $::cases adder3_reg.v] adder3_reg]
    set v [cibra::verilog::netlist $mapped adder3_reg]
    set spice [lmap c [lsort -unique [lmap i [dict get $v instances] {lindex $i 1}]] {file join $::cases $c.sp}]
    set sides {ra[0] 0 ra[1] 1 ra[2] 0 rb[0] 1 rb[1] 0 rb[2] 0}
    return [list $v [cibra::regpath::check $libs $spice $mapped adder3_reg clk rc {s[2]} $sides cibra_dff_1]]
}

test dff-signoff-1 {OpenSTA reads the flip-flop's Liberty with no warning; Yosys maps the registered adder onto it and the set's (11 registers, no cell left); the path from cin's register through the carry to s[2]'s register in OpenSTA within 10 % of transistor level, both edges; setup and hold slack reported} -setup {
    runs_into [makeDirectory runs-dff-signoff]
} -body {
    cibra::sta::readcheck $::dff_lib
    lassign [dff_signoff $::dff_lib] v r
    list [dict size [cibra::regpath::registers $v cibra_dff_1]] [dict get $r rise verdict] [dict get $r fall verdict] \
        [expr {[dict get $r slack max] > 0}] [string is double -strict [dict get $r slack min]]
} -cleanup {
    runs_back
} -result {11 PASS PASS 1 1}

test dff-signoff-2 {the flip-flop's clock-to-Q (cell_rise, cell_fall) planted at twice its value: the register-to-register path fails its 10 % on both edges} -setup {
    runs_into [makeDirectory runs-dff-signoff]
} -body {
    set fh [open $::dff_lib]; set text [read $fh]; close $fh
    set out {}
    set scale 0
    foreach line [split $text \n] {
        if {[regexp {^\s+cell_(rise|fall) \(} $line]} { set scale 1 }
        if {$scale && [regexp {^\s+\}} $line]} { set scale 0 }
        if {$scale && ([string match *values* $line] || [regexp {^\s+"} $line])} {
            set line [regsub -all {[-0-9.]+(?=[,"])} $line {[expr {2 * &}]}]
            set line [subst -novariables -nobackslashes $line]
        }
        lappend out $line
    }
    set bad [makeFile [join $out \n] dff_slow.lib]
    lassign [dff_signoff $bad] v r
    list [dict get $r rise verdict] [dict get $r fall verdict]
} -cleanup {
    runs_back
} -result {FAIL FAIL}

test dff-kit-1 {the kit comparison of a constraint table: at the kit's index points inside ours, relative to the magnitude of the kit's value (a negative hold); a point outside our index is not scored} -body {
    set ours {index_1 {0.01 0.5} index_2 {0.01 0.5} values {{0.1 0.2} {-0.05 0.3}}}
    set kit {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5} values {{0.08 0.2 9} {-0.1 0.15 9} {9 9 9}}}
    lmap e [cibra::kitseq::Cerrors $ours $kit 1.0 1.0] {format %.4f $e}
} -result {0.2500 0.0000 0.5000 1.0000}

# The flip-flop's leakage per state is a transient's (no DC point holds a
# latch's state): the method on a cell whose states a DC point does hold.
test dff-leak-1 {the state runs' leakage (mean supply current over the second half of a dff_leak_hold rest after an edge, Gear's rule) equals the DC point's on cibra_inv_1, input high and low, within 1 %} -setup {
    runs_into [makeDirectory runs-dff-leak]
} -body {
    set sub [cibra::deck::cell sky130A [file join $::cases cibra_inv_1.sp] cibra_inv_1]
    set deck [cibra::deck::celldeck sky130A tt_025C_1v80 $sub seqleak]
    set hold [cibra::spec::get dff_leak_hold]
    set t1 [expr {1e-10 + 20e-12 + $hold}]
    set lines [list "option method=gear"]
    set names {}
    foreach level {1 0} {
        set tran [cibra::measure::name leak VDD u$level]
        set dc [cibra::measure::name idd VDD u$level]
        set from [expr {1 - $level}]
        lappend lines "destroy all" {*}[cibra::seqcontrol::Pwl v_in_a [list [list 0 0 $from] [list 1e-10 0 $from] [list 1.2e-10 0 $level]] 1.8 x]
        lappend lines "tran 1e-12 [expr {$t1 * 1.01}] 0 [expr {$hold / 100}]" \
            "meas tran $tran avg i(vdd) from=[expr {$t1 - $hold / 2}] to=$t1" \
            "alter v_in_a dc = [expr {1.8 * $level}]" "op" "let $dc = i(vdd)" "print $dc"
        lappend names $tran $dc
    }
    lassign [cibra::runner::run dff_leak $deck [cibra::control::script [join $lines \n]] {}] dir text
    set v [cibra::measure::collect $dir $text $names]
    lmap level {1 0} {
        set a [dict get $v [cibra::measure::name leak VDD u$level]]
        set b [dict get $v [cibra::measure::name idd VDD u$level]]
        expr {abs($a - $b) <= 0.01 * abs($b) ? "equal" : "$a against $b"}
    }
} -cleanup {
    runs_back
} -result {equal equal}

cleanupTests
