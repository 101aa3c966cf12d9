# kit.test -- the kit cross-check from layout (issue 2, item 5): Magic
# extraction of sky130_fd_sc_hd__inv_1, the LVS-like check, the layout's
# area, and the median error of our Liberty against the kit's shipped tables
# (25% plain, 10% extracted), with the gate's just-inside / just-past cases.
source [file join [file dirname [info script]] common.tcl]

set ::kt_cell sky130_fd_sc_hd__inv_1
set ::kt_kit sky130A
set ::kt_corner tt_025C_1v80

# ---- pure Tcl: numbers, area, the gate -------------------------------------------

test kit-number-1 {SPICE numbers with suffixes, as the kit and Magic write them} -body {
    lmap t {650000u 1e+06u 0.65 0.01774f 2.52 1meg 3p} {cibra::deck::number $t}
} -match tolerance -result {{0.65 1.0 0.65 1.774e-17 2.52 1e6 3e-12} 1e-12}

test kit-number-2 {a word that is no number} -body {
    cibra_error {cibra::deck::number w=1}
} -result {BADNETLIST {BADNETLIST: "w=1" is not a SPICE number}}

test kit-area-1 {area from FIXED_BBOX: 276 x 544 half-lambda units of 0.005 um} -body {
    cibra::layout::Area "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring FIXED_BBOX 0 0 276 544\n<< end >>\n" 0.01
} -match tolerance -result {{3.7536} 1e-12}

test kit-area-2 {area from the boundary layer where FIXED_BBOX is absent} -body {
    cibra::layout::Area "magscale 1 2\n<< boundary >>\nrect 0 0 100 544\nrect 100 0 276 544\n<< end >>\n" 0.01
} -match tolerance -result {{3.7536} 1e-12}

test kit-area-3 {a layout with neither FIXED_BBOX nor boundary} -body {
    cibra_error {cibra::layout::Area "magscale 1 2\n<< end >>\n" 0.01 x.mag}
} -result {BADLAYOUT {BADLAYOUT: x.mag has neither a FIXED_BBOX property nor a boundary}}

test kit-area-4 {the kit cell's area from its layout, as the kit's LEF SIZE 1.38 x 2.72} -body {
    cibra::layout::area $::kt_kit $::kt_cell
} -match tolerance -result {{3.7536} 1e-9}

test kit-median-1 {median: odd and even counts} -body {
    list [cibra::kitcompare::median {3 1 2}] [cibra::kitcompare::median {4 1 3 2}]
} -result {2 2.5}

# A synthetic kit table of the project's own numbers: f = a + b x + c y + d x y
# is bilinear, so the kit table interpolates it exactly at any point inside.
proc ::kit_f {x y} { expr {0.02 + 0.5 * $x + 3.0 * $y + 2.0 * $x * $y} }
proc ::kit_table {i1 i2 scale} {
    set rows {}
    foreach x $i1 {
        set r {}
        foreach y $i2 { lappend r [expr {[::kit_f $x $y] * $scale}] }
        lappend rows $r
    }
    return [dict create index_1 $i1 index_2 $i2 values $rows]
}
set ::kit_i1 {0.01 0.03 0.1 0.3 1.0 1.5}
set ::kit_i2 {0.0005 0.002 0.008 0.03 0.1 0.19}
# Our points differ from the kit's index values (interpolation needed).
set ::our_i1 {0.01 0.02 0.05 0.12 0.28 0.65 1.5}
set ::our_i2 {0.0005 0.0013 0.0036 0.0095 0.025 0.068 0.18}

test kit-errors-1 {errors at our points, the kit table interpolated there} -body {
    set e [cibra::kitcompare::errors [kit_table $::our_i1 $::our_i2 1.1] [kit_table $::kit_i1 $::kit_i2 1.0]]
    set s [cibra::kitcompare::summary $e]
    list [llength $e] {*}[lmap k {n median signed worst} {dict get $s $k}]
} -match tolerance -result {{49 49 0.1 0.1 0.1} 1e-12}

test kit-errors-2 {unit conversion: our table in ps and fF against the kit's ns and pF} -body {
    set ktab [kit_table $::kit_i1 $::kit_i2 1.0]
    set krows {}
    foreach x $::our_i1 {
        set r {}
        foreach y $::our_i2 { lappend r [expr {1000.0 * [kit_f $x $y] * 0.9}] }
        lappend krows $r
    }
    set otab [dict create index_1 [lmap x $::our_i1 {expr {$x * 1000}}] \
        index_2 [lmap y $::our_i2 {expr {$y * 1000}}] values $krows]
    dict get [cibra::kitcompare::summary [cibra::kitcompare::errors $otab $ktab 1e-3 1e-3 1e3]] signed
} -match tolerance -result {{-0.1} 1e-9}

test kit-errors-3 {the median, not the worst point, is gated: 24 points at 80%, 25 at 9%} -body {
    set e [concat [lrepeat 24 0.8] [lrepeat 25 -0.09]]
    set m [dict create cell_rise [dict get [cibra::kitcompare::summary $e] median]]
    list [dict get [cibra::kitcompare::summary $e] worst] [cibra::kitcompare::gate $m [cibra::spec::get kit_median_extracted]]
} -result {0.8 ok}

# The gate, for each kind (plain 25%, extracted 10%), each table type and
# each side (ours too large, ours too small): just inside passes, just past
# fails with TOLERANCE naming the table.
proc ::kit_gate_case {limit quantity rel} {
    set e [cibra::kitcompare::errors [kit_table $::our_i1 $::our_i2 [expr {1 + $rel}]] [kit_table $::kit_i1 $::kit_i2 1.0]]
    set medians [dict create]
    foreach q {cell_rise cell_fall rise_transition fall_transition} {
        dict set medians $q [expr {$q eq $quantity ? [dict get [cibra::kitcompare::summary $e] median] : 0.0}]
    }
    cibra::kitcompare::gate $medians $limit
}
set kt_n 0
foreach kt_kind {plain extracted} {
    set kt_limit [cibra::spec::get kit_median_$kt_kind]
    foreach kt_q {cell_rise cell_fall rise_transition fall_transition} {
        foreach {kt_side kt_sign} {high 1 low -1} {
            incr kt_n
            test kit-gate-$kt_n.in "$kt_kind $kt_q, ours $kt_side, just inside the limit: passes" -body {
                kit_gate_case $kt_limit $kt_q [expr {$kt_sign * $kt_limit * (1 - 1e-6)}]
            } -result ok
            test kit-gate-$kt_n.past "$kt_kind $kt_q, ours $kt_side, just past the limit: TOLERANCE" -body {
                cibra_error {kit_gate_case $kt_limit $kt_q [expr {$kt_sign * $kt_limit * (1 + 1e-6)}]}
            } -result [list TOLERANCE [format "TOLERANCE: kit cross-check: median relative error over %.8g: %s %.8g" $kt_limit $kt_q [expr {$kt_limit * (1 + 1e-6)}]]]
        }
    }
}
unset kt_n kt_kind kt_limit kt_q kt_side kt_sign

test kit-gate-verdicts {verdicts beside the medians} -body {
    cibra::kitcompare::verdicts {cell_rise 0.1 cell_fall 0.100001} 0.1
} -result {cell_rise pass cell_fall fail}

test kit-figures {figure rows of a result: gated medians, reported signed medians and pin errors, named by the kit cell} -body {
    cibra::kitcompare::figures {cell k_inv medians {cell_rise 0.2 cell_fall 0.05} limit 0.25
        tables {cell_rise {signed -0.2} cell_fall {signed 0.05}}
        pins {A {rise_capacitance {ours 2.1 kit 2.0 error 0.05}}}} plain
} -result {{kit_median.plain.k_inv.cell_rise 0.2 ratio 0.25 max} {kit_median.plain.k_inv.cell_fall 0.05 ratio 0.25 max} {kit_signed.plain.k_inv.cell_rise -0.2 ratio - report} {kit_signed.plain.k_inv.cell_fall 0.05 ratio - report} {kit_pin_error.plain.k_inv.a.rise_capacitance 0.05 ratio - report}}

test kit-gate-nan {a median that is no number is no pass} -body {
    cibra_error {cibra::kitcompare::gate {cell_rise nan} 0.1}
} -result {BADVALUE {BADVALUE: kit cross-check: median of cell_rise is "nan", not a number}}

# ---- unknown kit --------------------------------------------------------------

test kit-nokit-1 {extraction from an unknown kit} -body {
    cibra_error {cibra::layout::extract nokit $::kt_cell}
} -result {NOKIT {NOKIT: nokit: nokit}}

test kit-nokit-2 {comparison against an unknown kit} -body {
    cibra_error {cibra::kitcompare::compare x.lib $::kt_cell nokit $::kt_corner}
} -result {NOKIT {NOKIT: nokit: nokit}}

test kit-nokit-3 {the cross-check of an unknown kit} -body {
    cibra_error {cibra::kitcompare::crosscheck nokit [list $::kt_cell] $::kt_corner}
} -result {NOKIT {NOKIT: nokit: nokit}}

test kit-nocell {a cell the kit has no layout of} -body {
    lindex [cibra_error {cibra::layout::extract $::kt_kit sky130_fd_sc_hd__nosuch_1}] 0
} -result NOCELL

# ---- Magic extraction ---------------------------------------------------------


test kit-extract-1 {Magic extracts the kit cell: the kit's pins, its two devices} -body {
    set ::kt_pex [cibra::layout::extract $::kt_kit $::kt_cell]
    set c [cibra::layout::contents $::kt_pex $::kt_cell]
    list [dict get $c pins] [lmap d [dict get $c devices] {list [dict get $d model] [dict get $d w] [dict get $d l]}]
} -result {{A VGND VNB VPB VPWR Y} {{sky130_fd_pr__nfet_01v8 0.65 0.15} {sky130_fd_pr__pfet_01v8_hvt 1.0 0.15}}}

test kit-extract-2 {device areas and perimeters on every device} -body {
    set out {}
    foreach line [split [dict get [cibra::deck::subckt $::kt_pex $::kt_cell] text] \n] {
        if {[string match X* $line]} {
            lappend out [llength [regexp -all -inline {\m(?:ad|as|pd|ps)=[0-9.]+} $line]]
        }
    }
    set out
} -result {4 4}

test kit-extract-3 {parasitic capacitances: present, nonzero, total within a factor 2 of the 1.56 fF measured (the 100x pitfall fails)} -body {
    set c [cibra::layout::contents $::kt_pex $::kt_cell]
    set caps [dict get $c caps]
    set zero [llength [lmap x $caps {if {[dict get $x value] > 0} continue; set x}]]
    list [expr {[llength $caps] > 0}] $zero [expr {[dict get $c ctotal] > 0.8e-15 && [dict get $c ctotal] < 3.1e-15}]
} -result {1 0 1}

test kit-extract-4 {the LVS-like check passes on the extracted netlist} -body {
    dict get [cibra::layout::check $::kt_pex [cibra::kit::cellnetlist $::kt_kit] $::kt_cell] count
} -result 2

test kit-extract-5 {a second extraction is a cache hit in the same run folder} -body {
    set log [file join [file dirname $::kt_pex] magic.out]
    set before [file mtime $log]
    set again [cibra::layout::extract $::kt_kit $::kt_cell]
    list [expr {$again eq $::kt_pex}] [expr {[file mtime $log] == $before}] \
        [string match [cibra::runner::root]/extract_$::kt_cell-* [file dirname $again]]
} -result {1 1 1}

# Doctored copies of the extracted netlist (written by the project's own
# extraction, in the tcltest tmpdir).
proc ::kit_doctor {name map {drop {}}} {
    set fh [open $::kt_pex]; set text [read $fh]; close $fh
    set lines {}
    foreach line [split $text \n] {
        if {$drop ne "" && [string match $drop $line]} continue
        lappend lines $line
    }
    set file [makeFile [string map $map [join $lines \n]] $name]
    return $file
}

test kit-defect-1 {planted defect: a device missing} -body {
    set f [kit_doctor missing.spice {} {X1 *}]
    cibra_error {cibra::layout::check $f [cibra::kit::cellnetlist $::kt_kit] $::kt_cell}
} -result [list BADNETLIST "BADNETLIST: [file join [::tcltest::temporaryDirectory] missing.spice]: sky130_fd_sc_hd__inv_1 has 1 devices, the kit netlist 2"]

test kit-defect-2 {planted defect: the NMOS width changed} -body {
    set f [kit_doctor width.spice {w=0.65 w=0.42}]
    cibra_error {cibra::layout::check $f [cibra::kit::cellnetlist $::kt_kit] $::kt_cell}
} -result [list BADNETLIST "BADNETLIST: [file join [::tcltest::temporaryDirectory] width.spice]: sky130_fd_sc_hd__inv_1 device {sky130_fd_pr__nfet_01v8 0.4200 0.1500 g=A sd=VGND,Y b=VNB} differs from the kit netlist's {sky130_fd_pr__nfet_01v8 0.6500 0.1500 g=A sd=VGND,Y b=VNB}"]

test kit-defect-3 {planted defect: a pin missing} -body {
    set f [kit_doctor pins.spice {{A VGND VNB VPB VPWR Y} {A VGND VNB VPWR Y}}]
    cibra_error {cibra::layout::check $f [cibra::kit::cellnetlist $::kt_kit] $::kt_cell}
} -result [list BADNETLIST "BADNETLIST: [file join [::tcltest::temporaryDirectory] pins.spice]: sky130_fd_sc_hd__inv_1 has pins {A VGND VNB VPWR Y}, the kit netlist {A VGND VNB VPB VPWR Y}"]

test kit-defect-4 {planted defect: the PMOS gate on the output} -body {
    set f [kit_doctor gate.spice {{X1 Y A VPWR} {X1 Y Y VPWR}}]
    lindex [cibra_error {cibra::layout::check $f [cibra::kit::cellnetlist $::kt_kit] $::kt_cell}] 0
} -result BADNETLIST

# ---- the cross-check, for real ------------------------------------------------
# The kit's cross-check cells (kits/sky130A.tcl) characterised from the
# plain netlist and from the extracted one through cibra::char::cellset and
# cibra::liberty::write, then compared cell by cell.

set ::kt_cells [cibra::kit::get $::kt_kit stdcells crosscheck]

# The cross-check runs once; every kit-cross test asks for it (nothing is
# skipped: a failed cross-check fails each of them).
proc ::kt_cross {} {
    if {![info exists ::kt_cross]} {
        set ::kt_cross [cibra::kitcompare::crosscheck $::kt_kit $::kt_cells $::kt_corner]
    }
    return $::kt_cross
}

test kit-cross-1 {the cross-check runs both sources on the kit's inv_1, nand2_1 and nor2_1} -body {
    foreach s {plain extracted} {
        dict for {cell d} [dict get [kt_cross] $s] {
            puts [format "kit cross-check %-9s %-24s medians: %s" $s $cell \
                [join [lmap {q m} [dict get $d medians] {format "%s %.4f" $q $m}] ", "]]
        }
    }
    list [lsort [dict keys [kt_cross]]] [dict keys [dict get [kt_cross] plain]] [dict keys [dict get [kt_cross] extracted]]
} -result {{extracted plain} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}}

test kit-cross-2 {each Liberty is ours: area from the layout, function and sense from simulation} -body {
    lmap s {plain extracted} {
        set lib [cibra::liberty::read [dict get [kt_cross] $s sky130_fd_sc_hd__inv_1 lib]]
        lmap cell [cibra::liberty::children $lib cell] {
            set y [lindex [cibra::liberty::children $cell pin] end]
            list [lindex [dict get $cell args] 0] [cibra::liberty::attr $cell area] [cibra::liberty::attr $y function] \
                [lsort -unique [lmap t [cibra::liberty::children $y timing] {cibra::liberty::attr $t timing_sense}]]
        }
    }
} -result [lrepeat 2 {{sky130_fd_sc_hd__inv_1 3.7536000 (!A) negative_unate} {sky130_fd_sc_hd__nand2_1 3.7536000 {(!A) | (!B)} negative_unate} {sky130_fd_sc_hd__nor2_1 3.7536000 (!A&!B) negative_unate}}]

test kit-cross-3 {every table type scored at all of our points: 49 per arc} -body {
    lmap s {plain extracted} {
        lmap cell $::kt_cells {
            lmap {q t} [dict get [kt_cross] $s $cell tables] {dict get $t n}
        }
    }
} -result [lrepeat 2 {{49 49 49 49} {98 98 98 98} {98 98 98 98}}]

test kit-cross-plain {plain netlist: median error per cell and table type at most kit_median_plain (25%)} -body {
    lmap cell $::kt_cells {
        cibra::kitcompare::gate [dict get [kt_cross] plain $cell medians] [cibra::spec::get kit_median_plain]
    }
} -result {ok ok ok}

test kit-cross-extracted {extracted netlist: each median at most kit_median_extracted (10%), or its figure stands in the unmet list} -body {
    # A miss is never passed: it stands in UNMET.md by figure name, and a
    # listed figure that now passes must leave the list.
    set over {}
    foreach cell $::kt_cells {
        dict for {q m} [dict get [kt_cross] extracted $cell medians] {
            if {$m > [cibra::spec::get kit_median_extracted]} { lappend over kit_median.extracted.$cell.$q }
        }
    }
    set listed [lsearch -all -inline [cibra::study::unmet] kit_median.extracted.*]
    list [llength $over] [expr {[lsort $over] eq [lsort $listed]}]
} -result {6 1}

cleanupTests
