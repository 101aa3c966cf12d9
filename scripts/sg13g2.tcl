#!/usr/bin/env tclsh
# sg13g2.tcl -- the study's figures on the second kit, ihp-sg13g2, at its
# typical corner (typ_1p20V_25C), from the drawn cell set of
# tests/cases/sg13g2/cells.txt:
#
#   - the set's Liberty (liberty/cibra_sg13g2_typ_1p20V_25C.lib), each
#     cell's drive and the match of the cells sized to cibra_inv_1's;
#   - the Liberty against fresh transistor runs (cibra verify: 5 % or 2 ps);
#   - its sign-off: OpenSTA and Yosys read it with no warning, Yosys maps
#     inv4 and the 3-bit adder onto it, OpenSTA times them, the two-stage
#     path and its power against ngspice, the adder's sensitised path;
#   - the kit cross-check of the kit's cells (kits/ihp-sg13g2.tcl stdcells
#     crosscheck) from the plain netlist at every corner the kit ships a
#     Liberty for, gated at the statement's 25 %;
#   - with -compare 1, the two kits side by side: the critical charge of
#     INV001 of the x1 Load1 chain (input 0 and 1) with the chain's tpLH and
#     tpHL, and each drawn cell's cell_rise - cell_fall per arc at the
#     middle point of its grid.
#
# Rows are the study's (cibra::figures), named as the sky130A study's with
# sg13g2. before them (the kit cross-check's names carry the kit's cells).
#
#   tclsh scripts/sg13g2.tcl ?-out DIR? ?-rows FILE? ?-report FILE? ?-compare 0|1?
# writes DIR/liberty/cibra_sg13g2_typ_1p20V_25C.lib (DIR: the checkout),
# the rows to FILE (default DIR/reports/figures.tsv, its other rows kept) and a short
# report (default DIR/reports/sg13g2.md); exits 1 when a gated figure fails.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib cibra.tcl]

namespace eval sg13g2 {
    variable kit ihp-sg13g2
    variable prefix sg13g2
}

# Is a figure this script's?  Its prefixes are the second kit's in
# cibra::study::kept.
proc sg13g2::Own {figure} {
    foreach p [dict get $cibra::study::kept scripts/sg13g2.tcl] {
        if {[string match $p* $figure]} { return 1 }
    }
    return 0
}

proc sg13g2::Main {argv} {
    variable kit
    set o [cibra::flags::parse $argv {-out {} -rows {} -report {} -compare 0} {0 0}]
    set out [expr {[dict get $o out] eq "" ? $::cibra::root : [file normalize [dict get $o out]]}]
    set rowsfile [expr {[dict get $o rows] eq "" ? [file join $out reports figures.tsv] : [dict get $o rows]}]
    set mdfile [expr {[dict get $o report] eq "" ? [file join $out reports sg13g2.md] : [dict get $o report]}]
    set corner [cibra::kit::defaultcorner $kit]
    set cells [cibra::study::cells [file join $::cibra::root tests cases sg13g2 cells.txt]]
    set lib [file join $out liberty cibra_sg13g2_$corner.lib]
    cibra::figures::reset
    set rows [Liberty $cells $corner $lib]
    lappend rows {*}[cibra::study::Verifyrows $lib $cells $kit $corner]
    # The sign-off's path report goes to the run folder, not the checkout.
    lappend rows {*}[dict get [cibra::study::Signoff $lib [lindex $cells 0] $kit $corner [file join [cibra::runner::root] sg13g2]] rows]
    set k [Crosscheck $corner]
    foreach r $rows { cibra::figures::add [Name [lindex $r 0]] {*}[lrange $r 1 end] }
    if {[dict get $o compare]} {
        foreach r [concat [Qcrit] [Skew $corner]] { cibra::figures::add [Qname [lindex $r 0]] {*}[lrange $r 1 end] }
    }
    foreach r $k { cibra::figures::add {*}$r }
    # Into the one figures file: its other rows (the main job's, the
    # benchmarks') stay as they are; this script's own (its prefixes, one of
    # the main job's kept ones, cibra::study::kept) are written anew.
    set keep {}
    if {[file exists $rowsfile]} {
        foreach r [cibra::figures::fromfile $rowsfile] {
            if {![Own [lindex $r 0]]} { lappend keep [lindex $r 0] }
        }
    }
    cibra::figures::write $rowsfile $keep
    set tsv [cibra::figures::rows]
    set shown {kit_median. sg13g2.chain sky130A.chain sg13g2.compare sky130A.compare sg13g2.path sg13g2.power.two_stage
        sg13g2.sta.read_liberty sg13g2.yosys.read_liberty sg13g2.yosys.cibra_sg13g2_typ_1p20V_25C.adder3.foreign_cells}
    Markdown $mdfile $corner $shown $tsv [file tail $rowsfile] [Verifytail $rows]
    set failed [cibra::figures::failed]
    puts "wrote $lib, $rowsfile, $mdfile: [llength $tsv] figures, [llength $failed] failed"
    foreach f $failed { puts "FAIL $f" }
    return [expr {[llength $failed] ? 1 : 0}]
}

proc sg13g2::Name {figure} {
    variable prefix
    return $prefix.$figure
}

# This kit's comparison rows under its prefix; the default kit's as they are.
proc sg13g2::Qname {figure} {
    if {[string match chain.* $figure] || [string match compare.* $figure]} { return [Name $figure] }
    return $figure
}

# Each drawn cell's cell_rise - cell_fall per arc at the middle point of
# its grid (the middle input_net_transition and total_output_net_capacitance
# index values), on this kit at CORNER and on the default kit at its
# default corner, from the characterisation's own tables (the default
# kit's set of tests/cases/cells.txt characterised anew; cached runs where
# the study ran).
proc sg13g2::Skew {corner} {
    variable kit
    set rows {}
    set sets [list $kit $corner [file join $::cibra::root tests cases sg13g2 cells.txt] \
        [cibra::kit::default] [cibra::kit::defaultcorner [cibra::kit::default]] {}]
    foreach {k c file} $sets {
        set cells [cibra::study::cells $file]
        set chars [cibra::char::cellset [lmap x $cells {list [dict get $x netlist] [dict get $x cell]}] $k $c]
        foreach ch $chars {
            foreach arc [dict get $ch arcs] {
                set rise [dict get $arc tables cell_rise]
                set mid [expr {[llength $rise] / 2}]
                set d [expr {[lindex $rise $mid $mid] - [lindex [dict get $arc tables cell_fall] $mid $mid]}]
                set f compare.[dict get $ch name].[dict get $arc from]_to_[dict get $arc to].rise_minus_fall
                if {$k ne $kit} { set f $k.$f }
                lappend rows [list $f $d s - report]
            }
        }
    }
    return $rows
}

# The set's Liberty: its cells characterised side by side, each cell's drive
# and match, its area.
proc sg13g2::Liberty {cells corner lib} {
    variable kit
    set chars [cibra::char::cellset [lmap c $cells {list [dict get $c netlist] [dict get $c cell]}] $kit $corner]
    file mkdir [file dirname $lib]
    cibra::liberty::write $lib [file rootname [file tail $lib]] $kit $corner $chars
    set rows [cibra::study::Drive $cells $chars]
    foreach c $chars {
        lappend rows [list area.[dict get $c name] [dict get $c area] um2 - report]
    }
    return $rows
}

# The kit cross-check from the plain netlist at every corner of the kit's
# crosscheck list: the rows of cibra::kitcompare::figures.
proc sg13g2::Crosscheck {corner} {
    variable kit
    set x [cibra::kit::get $kit stdcells crosscheck]
    set r [cibra::kitcompare::crosscheck $kit [dict get $x cells] [dict get $x corners] {} {plain}]
    set rows {}
    dict for {source bymodels} $r {
        dict for {models bycorner} $bymodels {
            dict for {c bycell} $bycorner {
                dict for {cell result} $bycell {
                    lappend rows {*}[cibra::kitcompare::figures $result]
                }
            }
        }
    }
    return $rows
}

# The critical charge of INV001 of the x1 Load1 chain, input 0 and 1, and
# the chain stages' tpLH and tpHL, on this kit and on the default kit, both
# on the same chain of spec qcrit_length stages (the charge at INV001 does
# not depend on the chain's length past it: sky130A's is 53.11 fC on 16
# stages and on the study's 250).  Rows named chain.load1.x1.inI.lenN.*,
# the default kit's with its name before them.
proc sg13g2::Qcrit {} {
    variable kit
    set rows {}
    set len [cibra::spec::get qcrit_length]
    set cases [file join $::cibra::root tests cases]
    foreach k [list $kit [cibra::kit::default]] dir [list [file join $cases sg13g2] $cases] {
        foreach input {0 1} {
            set o [dict create kit $k corner {} kind load1 odd-cell {} length $len input $input \
                tb [cibra::spec::get tau_beta_1]]
            set s [cibra::rounds::setup $dir cibra_inv_1 $o]
            set r [lindex [cibra::rounds::studies [list $s] qcrit] 0]
            set q [dict get $r qcrit INV001]
            set p chain.load1.x1.in$input.len$len
            if {$k ne $kit} { set p $k.$p }
            lappend rows [list $p.qcrit.INV001.q [dict get $q q] C - report] \
                [list $p.qcrit.INV001.i0 [dict get $q i0] A - report] \
                [list $p.qcrit.INV001.batch_upsets_at_q_x1.02 [dict get $q agree up upset] count 1 eq] \
                [list $p.qcrit.INV001.batch_upsets_at_q_x0.98 [dict get $q agree dn upset] count 0 eq]
            # A stage in the chain's middle: its tpLH, tpHL and their difference.
            set t [dict get $r r1 tps [expr {$len / 2}]]
            lappend rows [list $p.tplh [dict get $t tplh] s - report] [list $p.tphl [dict get $t tphl] s - report] \
                [list $p.tplh_minus_tphl [expr {[dict get $t tplh] - [dict get $t tphl]}] s - report]
        }
    }
    return $rows
}

# The verify figures' worst per Liberty entry type, as a share of its
# limit, for the report.
proc sg13g2::Verifytail {rows} {
    set worst [dict create]
    foreach r $rows {
        lassign $r figure value unit limit kind
        if {![regexp {^(verify|internal_power)\.} $figure] || ![string is double -strict $limit] || $limit <= 0} continue
        set entry [lindex [split $figure .] end]
        set share [expr {$value / $limit}]
        if {![dict exists $worst $entry] || $share > [lindex [dict get $worst $entry] 0]} {
            dict set worst $entry [list $share $figure]
        }
    }
    set L [list "Verify against fresh transistor runs, the worst figure of each entry type as a share of its limit (5 % or 2 ps; internal power 5 % or 2 fJ; capacitance and leakage 5 %):" "" \
        "| entry | worst share of limit | figure |" "|---|---|---|"]
    foreach entry [lsort [dict keys $worst]] {
        lassign [dict get $worst $entry] share figure
        lappend L "| $entry | [format %.3g $share] | sg13g2.$figure |"
    }
    return [join $L \n]
}

# The short report: the rows whose figure starts with one of the prefixes
# shown, then the verify summary.
proc sg13g2::Markdown {file corner shown tsv rowsname tail} {
    set L [list "# The second kit: ihp-sg13g2" "" [Intro $corner] "" "| figure | value | unit | limit | verdict |" "|---|---|---|---|---|"]
    foreach r $tsv {
        foreach p $shown {
            if {[string match $p* [lindex $r 0]]} { lappend L "| [join $r { | }] |"; break }
        }
    }
    lappend L "" "Made by `tclsh scripts/sg13g2.tcl -compare 1`; every figure (the verify, drive and sign-off rows too) is in $rowsname." "" $tail
    file mkdir [file dirname $file]
    cibra::deck::spit $file [join $L \n]\n
}

proc sg13g2::Intro {corner} {
    return "The drawn cell set of tests/cases/sg13g2/cells.txt on ihp-sg13g2 at $corner (kits/ihp-sg13g2.tcl): its Liberty (liberty/cibra_sg13g2_$corner.lib), verified against fresh transistor runs and signed off in OpenSTA and Yosys; the kit cross-check of the kit's own cells from their plain netlist at every corner the kit ships a Liberty for (kit_median.plain.lv.CELL.CORNER.TABLE: the signed median of the relative error, + ours slower, gated at 25 %); the two kits side by side: the critical charge of INV001 of the x1 Load1 chain (spec qcrit_length stages) with the chain's tpLH and tpHL, and each drawn cell's cell_rise - cell_fall at the middle of its grid."
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sg13g2::Main $argv} rc opts]} {
        puts stderr $rc
        exit [cibra::report::exitcode [dict get $opts -errorcode]]
    }
    exit $rc
}
