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
#   - with -qcrit 1, the critical charge of INV001 of the x1 Load1 chain
#     (input 0 and 1) and each cell's tpLH - tpHL.
#
# Rows are the study's (cibra::figures), named as the sky130A study's with
# sg13g2. before them (the kit cross-check's names carry the kit's cells).
#
#   tclsh scripts/sg13g2.tcl ?-out DIR? ?-rows FILE? ?-report FILE? ?-qcrit 0|1?
# writes DIR/liberty/cibra_sg13g2_typ_1p20V_25C.lib (DIR: the checkout),
# the rows to FILE (default DIR/reports/sg13g2_figures.tsv) and a short
# report (default DIR/reports/sg13g2.md); exits 1 when a gated figure fails.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib cibra.tcl]

namespace eval sg13g2 {
    variable kit ihp-sg13g2
    variable prefix sg13g2
}

proc sg13g2::Main {argv} {
    variable kit
    set o [cibra::flags::parse $argv {-out {} -rows {} -report {} -qcrit 0} {0 0}]
    set out [expr {[dict get $o out] eq "" ? $::cibra::root : [file normalize [dict get $o out]]}]
    set rowsfile [expr {[dict get $o rows] eq "" ? [file join $out reports sg13g2_figures.tsv] : [dict get $o rows]}]
    set mdfile [expr {[dict get $o report] eq "" ? [file join $out reports sg13g2.md] : [dict get $o report]}]
    set corner [cibra::kit::defaultcorner $kit]
    set cells [cibra::study::cells [file join $::cibra::root tests cases sg13g2 cells.txt]]
    set lib [file join $out liberty cibra_sg13g2_$corner.lib]
    cibra::figures::reset
    set rows [Liberty $cells $corner $lib]
    lappend rows {*}[cibra::study::Verifyrows $lib $cells $kit $corner]
    lappend rows {*}[dict get [cibra::study::Signoff $lib [lindex $cells 0] $kit $corner [file join $out sg13g2]] rows]
    set k [Crosscheck $corner]
    if {[dict get $o qcrit]} { lappend rows {*}[Qcrit $cells $corner] }
    foreach r $rows { cibra::figures::add [Name [lindex $r 0]] {*}[lrange $r 1 end] }
    foreach r $k { cibra::figures::add {*}$r }
    cibra::figures::write $rowsfile
    set tsv [cibra::figures::rows]
    cibra::figures::markdown $mdfile "The second kit: ihp-sg13g2" [Intro $corner] {sg13g2. kit_} $tsv {`tclsh scripts/sg13g2.tcl`}
    set failed [cibra::figures::failed]
    puts "wrote $lib, $rowsfile, $mdfile: [llength $tsv] figures, [llength $failed] failed"
    foreach f $failed { puts "FAIL $f" }
    return [expr {[llength $failed] ? 1 : 0}]
}

proc sg13g2::Name {figure} {
    variable prefix
    return $prefix.$figure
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

proc sg13g2::Intro {corner} {
    return "The drawn cell set of tests/cases/sg13g2/cells.txt on ihp-sg13g2 at $corner (kits/ihp-sg13g2.tcl): its Liberty, verified against fresh transistor runs and signed off in OpenSTA and Yosys, and the kit cross-check of the kit's own cells from their plain netlist at every corner the kit ships a Liberty for (kit_median.plain.lv.CELL.CORNER.TABLE, gated at 25 %)."
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sg13g2::Main $argv} rc opts]} {
        puts stderr $rc
        exit [cibra::report::exitcode [dict get $opts -errorcode]]
    }
    exit $rc
}
