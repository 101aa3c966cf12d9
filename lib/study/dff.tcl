# dff.tcl -- the main job's flip-flop step: the drawn flip-flop
# (tests/cases/cibra_dff_1.sp) characterised into its own Liberty
# (liberty/cibra_dff_CORNER.lib), verified against fresh runs and
# bisections, signed off with the cell set's Liberty on the registered
# adder (tests/cases/adder3_reg.v: Yosys dfflibmap and abc, OpenSTA's setup
# and hold slack at dff_clock_period, the register-to-register path against
# transistor level), and the kit's own flip-flop (kits/KIT.tcl stdcells
# flipflop) from its plain netlist characterised by the same code and compared with its
# shipped tables.  The flip-flop stays out of the cell set's Liberty: its
# sweep is one session of 224 bisections (827 s of ngspice analysis at
# the default corner, measured; the set's seven cells' sweeps take a fraction of
# that), which the set's Liberty at each lower supply would repeat, and the
# supply sweep's DC points, noise margins and grids are the combinational
# cells' (no DC point holds a latch's state).

# The prefixes of the figures the step writes (a study run with -flipflop
# no writes none of them).
proc cibra::study::dffprefixes {} {
    return {dff. verify.cibra_dff_1. sta.read_liberty.cibra_dff_ yosys.read_liberty.cibra_dff_
        drive.cibra_dff_1. yosys.adder3_reg. sta.adder3_reg. path.adder3_reg. kit.dfxtp_1.}
}

# The flip-flop of the step and the kit's: {netlist cell}.
proc cibra::study::Dffcells {kit} {
    return [list [file join $::cibra::root tests cases cibra_dff_1.sp] cibra_dff_1 \
        [cibra::layout::netlist $kit [cibra::kit::get $kit stdcells flipflop] plain] [cibra::kit::get $kit stdcells flipflop]]
}

# The step: rows and files (the flip-flop's Liberty), and for the report
# the values, the kit comparison and the sign-off.  SETLIB is the cell
# set's Liberty (the adder's logic).
proc cibra::study::Dff {setlib kit corner out} {
    Step "the flip-flop: characterise, verify, sign off on the registered adder, the kit's dfxtp_1 against its shipped tables"
    lassign [Dffcells $kit] net cell knet kcell
    set chars [cibra::seq::cellsets [list [list $net $cell $kit $corner {}] [list $knet $kcell $kit $corner {}]]]
    lassign $chars c kc
    set lib [file join $out liberty cibra_dff_${corner}.lib]
    file mkdir [file dirname $lib]
    cibra::liberty::write $lib cibra_dff_$corner $kit $corner [list $c]
    set rows [Dffverify $lib $net $kit $corner]
    lappend rows {*}[Readcheck $lib]
    lappend rows {*}[Dffvalues $c]
    set s [Dffsignoff $setlib $lib $kit $corner]
    lappend rows {*}[dict get $s rows]
    # The kit's flip-flop: its Liberty beside the kit cross-check's.
    set dir [file join [cibra::runner::root] kitcheck]
    file mkdir $dir
    set klib [file join $dir cibra_plain_[cibra::kit::modelset $kit]_dff_$corner.lib]
    dict set kc area [cibra::layout::area $kit $kcell]
    cibra::liberty::write $klib cibra_plain_dff_$corner $kit $corner [list $kc]
    set k [cibra::kitseq::compare $klib $kcell $kit $corner [cibra::spec::get kit_median_plain]]
    lappend rows {*}[cibra::kitseq::figures $k]
    return [dict create rows $rows files [list $lib] cell $c kit $k signoff $s]
}

# Verify the flip-flop's Liberty: every verify row (verify.CELL.ARC.ENTRY)
# and the step's own figures: dff.clk_to_q.<rise|fall> (the verify error of
# cell_rise, cell_fall), dff.setup.<rise|fall> and dff.hold.<rise|fall>
# (the worst re-bisection error), dff.min_pulse_width.<high|low>, each
# against its verify limit.
proc cibra::study::Dffverify {lib net kit corner} {
    set rows {}
    set named {
        CLK_to_Q.cell_rise dff.clk_to_q.rise CLK_to_Q.cell_fall dff.clk_to_q.fall
        D.setup_rising.rise_constraint dff.setup.rise D.setup_rising.fall_constraint dff.setup.fall
        D.hold_rising.rise_constraint dff.hold.rise D.hold_rising.fall_constraint dff.hold.fall
        CLK.min_pulse_width.rise_constraint dff.min_pulse_width.high
        CLK.min_pulse_width.fall_constraint dff.min_pulse_width.low
    }
    foreach r [cibra::verify::verify $lib $net $kit $corner] {
        dict with r {
            lappend rows [list verify.$cell.$arc.$entry $err [cibra::verify::unit $entry] $limit max]
            if {[dict exists $named $arc.$entry]} {
                lappend rows [list [dict get $named $arc.$entry] $err s $limit max]
            }
        }
    }
    return $rows
}

# The flip-flop's values at the fastest ramps, reported: clock-to-Q at the
# smallest load, setup and hold at the constraint index's first point,
# min_pulse_width there; Q's drive.
proc cibra::study::Dffvalues {c} {
    set a [lindex [dict get $c arcs] 0]
    set rows [list [list dff.value.cell_rise [lindex [dict get $a tables cell_rise] 0 0] s - report] \
        [list dff.value.cell_fall [lindex [dict get $a tables cell_fall] 0 0] s - report]]
    foreach k [dict get $c constraints] {
        dict for {q t} [dict get $k tables] {
            set v [expr {[dict get $k type] eq "min_pulse_width" ? [lindex $t 0] : [lindex $t 0 0]}]
            lappend rows [list dff.value.[dict get $k type].$q $v s - report]
        }
    }
    dict for {net i} [dict get $c drive Q] { lappend rows [list drive.[dict get $c name].Q.$net $i A - report] }
    return $rows
}

# The registered adder on the cell set's Liberty and the flip-flop's:
# Yosys maps it (no cell left outside them), OpenSTA's worst setup and hold
# slack at dff_clock_period (reported), and the path from cin's register
# through the carry of all three bits to s[2]'s register, the other input
# registers at the SET study's levels (cibra::adder's struck vector), in
# OpenSTA against transistor level (gated at tol_path).
proc cibra::study::Dffsignoff {setlib lib kit corner} {
    set libs [list $setlib $lib]
    set design [file join $::cibra::root tests cases adder3_reg.v]
    set mapped [cibra::yosys::map $libs $design adder3_reg]
    set v [cibra::verilog::netlist $mapped adder3_reg]
    set cells [lsort -unique [lmap i [dict get $v instances] {lindex $i 1}]]
    set spice [lmap c $cells {file join $::cibra::root tests cases $c.sp}]
    set sides {}
    dict for {port level} $cibra::adder::struck {
        if {$port eq "cin"} continue
        regexp {^([a-z]+)([0-9]+)$} $port -> bus bit
        dict set sides "r$bus\[$bit\]" $level
    }
    set r [cibra::regpath::check $libs $spice $mapped adder3_reg clk rc {s[2]} $sides cibra_dff_1 $kit $corner]
    set rows [list [list yosys.adder3_reg.cells [llength [dict get $v instances]] count - report] \
        [list yosys.adder3_reg.registers [dict size [cibra::regpath::registers $v cibra_dff_1]] count 11 eq] \
        [list sta.adder3_reg.setup_slack [dict get $r slack max] s - report] \
        [list sta.adder3_reg.hold_slack [dict get $r slack min] s - report]]
    foreach e {rise fall} {
        lappend rows [list path.adder3_reg.${e}_err [expr {abs([dict get $r $e err])}] ratio [cibra::spec::get tol_path] max] \
            [list path.adder3_reg.${e}_simulated [dict get $r $e simulated] s - report] \
            [list path.adder3_reg.${e}_timed [dict get $r $e timed] s - report]
    }
    return [dict create rows $rows mapped $mapped result $r]
}

# reports/dff.md from the run's figure rows.
proc cibra::study::Dffreport {rows dir} {
    return [cibra::figures::markdown [file join $dir dff.md] "The flip-flop" \
            "The drawn flip-flop cibra_dff_1 (tests/cases/cibra_dff_1.sp, the topology of the kit's dfxtp_1, every transistor cibra_inv_1's) in its own Liberty (liberty/cibra_dff_CORNER.lib): ff (IQ, IQN), Q's rising_edge arc over the clock's slew and Q's load, D's setup_rising and hold_rising and CLK's min_pulse_width by bisection inside one ngspice session (the smallest data-to-clock time, or clock pulse, at which the clock-to-Q stays within [expr {round(100 * [cibra::spec::get dff_pushout])}] % of its settled value), verified against fresh runs and fresh bisections between the index values (dff.*: clock-to-Q [cibra::gate::text tol], setup and hold within [expr {[cibra::spec::get tol_abs] * 1e12}] ps); dff.value.* its values at the fastest ramps. The kit's own flip-flop (dfxtp_1) from its plain netlist, by the same code, against its shipped tables at their index points inside our grid (kit.dfxtp_1.*: median of the relative error's magnitude, gated at [expr {round(100 * [cibra::spec::get kit_median_plain])}] %; a hold's error relative to the magnitude of the kit's value). The registered adder (tests/cases/adder3_reg.v) signed off with it is in liberty.md (sta.adder3_reg.*, path.adder3_reg.*)." \
            {dff. kit.dfxtp_1.} $rows]
}
