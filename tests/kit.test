# kit.test -- the kit cross-check from layout: Magic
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

test kit-errors-1 {errors at the kit's own index points inside our grid, our table interpolated there: 6 x 5 (the kit's 0.19 lies past our 0.18)} -body {
    set e [cibra::kitcompare::errors [kit_table $::our_i1 $::our_i2 1.1] [kit_table $::kit_i1 $::kit_i2 1.0]]
    set s [cibra::kitcompare::summary $e]
    list [llength $e] {*}[lmap k {n median signed worst} {dict get $s $k}]
} -match tolerance -result {{30 30 0.1 0.1 0.1} 1e-12}

test kit-points-1 {the comparison points: the kit's index values inside our range, its ends included, a hair past them not} -body {
    set ours [dict create index_1 {0.02 0.5} index_2 {0.001 0.05} values {{1 1} {1 1}}]
    set kit [dict create index_1 {0.01 0.0199999 0.02 0.1 0.5 0.5000001 1.5} index_2 {0.0005 0.001 0.05 0.0500001} values {}]
    cibra::kitcompare::points $ours $kit
} -result {{2 3 4} {1 2}}

test kit-points-2 {units: our ps and fF index against the kit's ns and pF} -body {
    set ours [dict create index_1 {20 500} index_2 {1 50} values {{1 1} {1 1}}]
    set kit [dict create index_1 {0.01 0.02 0.5 1.5} index_2 {0.0005 0.001 0.05 0.1} values {}]
    cibra::kitcompare::points $ours $kit 1e-3 1e-3
} -result {{1 2} {1 2}}

test kit-points-3 {no kit point inside our grid: no comparison} -body {
    set ours [dict create index_1 {2 5} index_2 {1 5} values {{1 1} {1 1}}]
    cibra_error {cibra::kitcompare::errors $ours [kit_table $::kit_i1 $::kit_i2 1.0]}
} -result {BADLIB {BADLIB: no index point of the kit's table lies inside our grid}}

test kit-errors-5 {a kit value that is not positive: no relative error; left out and named where asked, else BADLIB} -body {
    set k [kit_table $::kit_i1 $::kit_i2 1.0]
    dict set k values [lreplace [dict get $k values] 4 4 [lreplace [lindex [dict get $k values] 4] 0 0 -0.0056]]
    set drop {}
    set e [cibra::kitcompare::errors [kit_table $::our_i1 $::our_i2 1.1] $k 1.0 1.0 1.0 drop]
    list [llength $e] $drop [cibra_error {cibra::kitcompare::errors [kit_table $::our_i1 $::our_i2 1.1] $k}]
} -result {29 {{1.0 0.0005 -0.0056}} {BADLIB {BADLIB: kit table value -0.0056 at (1.0, 0.0005) is not positive: no relative error}}}

test kit-errors-4 {a swapped table (ours rise against the kit's fall shape) is no pass: errors at the kit's points are the shape's} -body {
    # The kit's rise is f, its fall 0.5 f; ours written with rise and fall
    # swapped gives -50 % on one and +100 % on the other.
    set kr [kit_table $::kit_i1 $::kit_i2 1.0]
    set kf [kit_table $::kit_i1 $::kit_i2 0.5]
    list [dict get [cibra::kitcompare::summary [cibra::kitcompare::errors [kit_table $::our_i1 $::our_i2 0.5] $kr]] signed] \
        [dict get [cibra::kitcompare::summary [cibra::kitcompare::errors [kit_table $::our_i1 $::our_i2 1.0] $kf]] signed]
} -match tolerance -result {{-0.5 1.0} 1e-12}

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
} -result {0.8 PASS}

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
# The same with the signed median, gated on either side.
proc ::kit_signed_case {limit quantity rel} {
    set e [cibra::kitcompare::errors [kit_table $::our_i1 $::our_i2 [expr {1 + $rel}]] [kit_table $::kit_i1 $::kit_i2 1.0]]
    set signed [dict create]
    foreach q {cell_rise cell_fall rise_transition fall_transition} {
        dict set signed $q [expr {$q eq $quantity ? [dict get [cibra::kitcompare::summary $e] signed] : 0.0}]
    }
    cibra::kitcompare::gate $signed $limit "signed median relative error"
}
set kt_n 0
foreach kt_kind {plain extracted} {
    set kt_limit [cibra::spec::get kit_median_$kt_kind]
    foreach kt_q {cell_rise cell_fall rise_transition fall_transition} {
        foreach {kt_side kt_sign} {high 1 low -1} {
            incr kt_n
            test kit-gate-$kt_n.in "$kt_kind $kt_q, ours $kt_side, just inside the limit: passes" -body {
                kit_gate_case $kt_limit $kt_q [expr {$kt_sign * $kt_limit * (1 - 1e-6)}]
            } -result PASS
            test kit-gate-$kt_n.past "$kt_kind $kt_q, ours $kt_side, just past the limit: TOLERANCE" -body {
                cibra_error {kit_gate_case $kt_limit $kt_q [expr {$kt_sign * $kt_limit * (1 + 1e-6)}]}
            } -result [list TOLERANCE [format "TOLERANCE: kit cross-check: median relative error over %.8g: %s %.8g" $kt_limit $kt_q [expr {$kt_limit * (1 + 1e-6)}]]]
            test kit-gate-$kt_n.signed.in "$kt_kind $kt_q signed median, ours $kt_side, just inside the limit: passes" -body {
                kit_signed_case $kt_limit $kt_q [expr {$kt_sign * $kt_limit * (1 - 1e-6)}]
            } -result PASS
            test kit-gate-$kt_n.signed.past "$kt_kind $kt_q signed median, ours $kt_side, just past the limit: TOLERANCE" -body {
                cibra_error {kit_signed_case $kt_limit $kt_q [expr {$kt_sign * $kt_limit * (1 + 1e-6)}]}
            } -result [list TOLERANCE [format "TOLERANCE: kit cross-check: signed median relative error over %.8g: %s %.8g" $kt_limit $kt_q [expr {$kt_sign * $kt_limit * (1 + 1e-6)}]]]
        }
    }
}
unset kt_n kt_kind kt_limit kt_q kt_side kt_sign

test kit-gate-verdicts {verdicts beside the medians, on either side} -body {
    cibra::kitcompare::verdicts {cell_rise 0.1 cell_fall 0.100001 rise_transition -0.1 fall_transition -0.100001} 0.1
} -result {cell_rise PASS cell_fall FAIL rise_transition PASS fall_transition FAIL}

test kit-figures-1 {figure rows of a gated result: signed median (abs gate) and median |e| (max gate) per table, pin errors reported; named SOURCE.MODELS.CELL.CORNER, sorted} -body {
    cibra::kitcompare::figures {cell k_inv corner tt_025C_1v80 source plain models combined gated 1 limit 0.25
        medians {cell_rise 0.2 cell_fall 0.05} signed {cell_rise -0.2 cell_fall 0.04}
        pins {A {rise_capacitance {ours 2.1 kit 2.0 error 0.05}}}}
} -result {{kit_median.plain.combined.k_inv.tt_025C_1v80.cell_fall 0.04 ratio 0.25 abs} {kit_median_abs.plain.combined.k_inv.tt_025C_1v80.cell_fall 0.05 ratio 0.25 max} {kit_median.plain.combined.k_inv.tt_025C_1v80.cell_rise -0.2 ratio 0.25 abs} {kit_median_abs.plain.combined.k_inv.tt_025C_1v80.cell_rise 0.2 ratio 0.25 max} {kit_pin_error.plain.combined.k_inv.tt_025C_1v80.a.rise_capacitance 0.05 ratio - report}}

test kit-figures-2 {a library other than the client's is reported, not gated} -body {
    cibra::kitcompare::figures {cell k_inv corner ss_n40C_1v60 source extracted models percorner gated 0 limit 0.1
        medians {cell_rise 0.2} signed {cell_rise 0.2} pins {}}
} -result {{kit_median.extracted.percorner.k_inv.ss_n40C_1v60.cell_rise 0.2 ratio - report} {kit_median_abs.extracted.percorner.k_inv.ss_n40C_1v60.cell_rise 0.2 ratio - report}}

test kit-figures-3 {a result without its source is refused} -body {
    cibra_error {cibra::kitcompare::figures {cell k_inv corner c limit 0.1 models m gated 1}}
} -result {BADVALUE {BADVALUE: kit cross-check result has no source}}

test kit-gate-nan {a median that is no number is no pass} -body {
    cibra_error {cibra::kitcompare::gate {cell_rise nan} 0.1}
} -result {BADVALUE {BADVALUE: kit cross-check: median relative error of cell_rise: value "nan" is not a number, so it cannot be judged (abs)}}

# ---- the reduced-supply corners' gate ------------------------------------------

# A planted cross-check result at the kit's reduced-supply corners (source
# -> models -> corner -> cell -> compare result, as crosscheck gives it):
# one cell, the client's library, every table just inside the limit of
# SOURCE on SIDE (+1 ours slower, -1 faster) but cell_fall at FAILING just
# past it.
proc ::kit_reduced_case {source side failing} {
    set limit [cibra::spec::get kit_median_$source]
    set r [dict create]
    foreach c [dict get [cibra::kit::get sky130A stdcells crosscheck] reduced] {
        set signed [dict create]
        foreach q {cell_rise cell_fall rise_transition fall_transition} {
            dict set signed $q [expr {$side * $limit * ($c eq $failing && $q eq "cell_fall" ? 1 + 1e-6 : 1 - 1e-6)}]
        }
        set medians [dict map {q m} $signed {expr {abs($m)}}]
        dict set r $source combined $c k_inv [dict create cell k_inv kit sky130A corner $c source $source \
            models combined gated 1 limit $limit signed $signed medians $medians pins {} \
            verdicts [cibra::kitcompare::verdicts $medians $limit] signed_verdicts [cibra::kitcompare::verdicts $signed $limit]]
    }
    return $r
}

# The figures of a planted result judged (cibra::figures::add): the failed
# ones; and the corners the kit report's reduced section says miss.
proc ::kit_reduced_judge {r} {
    cibra::figures::reset
    dict for {s a} $r { dict for {m b} $a { dict for {c d} $b { dict for {cell res} $d {
        foreach row [cibra::kitcompare::figures $res] { cibra::figures::add {*}$row }
    } } } }
    set failed [cibra::figures::failed]
    cibra::figures::reset
    set text [cibra::kitreport::reduced $r {} [dict get [cibra::kit::get sky130A stdcells crosscheck] reduced]]
    set missing [lmap {-> c n} [regexp -all -inline {\*\*([A-Za-z0-9_]+)\*\*: ([0-9]+) of} $text] {expr {$n ? $c : [continue]}}]
    list $failed $missing [regexp -all -line {\| FAIL \|$} $text]
}

set kr_n 0
foreach {kr_source kr_side kr_corner} {extracted 1 ss_n40C_1v28 extracted -1 ff_n40C_1v76 plain 1 ff_n40C_1v56 plain -1 ss_n40C_1v44} {
    incr kr_n
    test kit-reduced-gate-$kr_n "the reduced-supply corners, $kr_source, ours [expr {$kr_side > 0 ? "slower" : "faster"}]: cell_fall just past the limit at $kr_corner alone fails, every other corner and table just inside passes" -body {
        kit_reduced_judge [kit_reduced_case $kr_source $kr_side $kr_corner]
    } -result [list [list kit_median.$kr_source.combined.k_inv.$kr_corner.cell_fall kit_median_abs.$kr_source.combined.k_inv.$kr_corner.cell_fall] [list $kr_corner] 1]
}
unset kr_n kr_source kr_side kr_corner

test kit-reduced-sample-1 {the CI sample of the reduced-supply corners: the kit's crosscheck sample, each of its corners, cells and libraries one of the full study's; one that is not is BADSPEC} -setup {
    set ::cibra::study::sample 1
} -body {
    set x [cibra::kit::get sky130A stdcells crosscheck]
    list [cibra::study::Kitreduced sky130A $x [dict get $x reduced] {combined percorner}] \
        [cibra_error {cibra::study::Kitreduced sky130A $x {ss_n40C_1v35} {combined percorner}}]
} -cleanup {
    set ::cibra::study::sample 0
} -result {{corners ss_n40C_1v28 cells sky130_fd_sc_hd__inv_1 models combined sources extracted} {BADSPEC {BADSPEC: kit sky130A: the crosscheck sample's corners names ss_n40C_1v28, which is not one of ss_n40C_1v35}}}

# The sweep's retry (cibra::char::Sweeps) with the session planned,
# run and collected by stand-ins: a cell whose session misses a measure
# until its settling time is NEED times longer.  Returns each cell's
# stretch as collected, or the error.
proc ::kit_retry_case {needs} {
    rename ::cibra::char::SweepJob ::kit_retry_job
    rename ::cibra::char::SweepCollect ::kit_retry_collect
    rename ::cibra::runner::batch ::kit_retry_batch
    proc ::cibra::char::SweepJob {t kit corner header ref stretch} { dict create job [list $t $stretch] }
    proc ::cibra::runner::batch {jobs} { lmap j $jobs {list dir $j} }
    proc ::cibra::char::SweepCollect {p dir job header} {
        lassign $job need stretch
        if {$stretch < $need} { cibra::report::raise MEASFAIL "measure m failed at stretch $stretch" }
        return $stretch
    }
    set specs [lmap n $needs {list net c sky130A tt_025C_1v80 {}}]
    set rc [catch {cibra::char::Sweeps $specs [lmap n $needs {list $n {}}]} out opts]
    rename ::cibra::char::SweepJob {}
    rename ::cibra::char::SweepCollect {}
    rename ::cibra::runner::batch {}
    rename ::kit_retry_job ::cibra::char::SweepJob
    rename ::kit_retry_collect ::cibra::char::SweepCollect
    rename ::kit_retry_batch ::cibra::runner::batch
    return [expr {$rc ? [list [lindex [dict get $opts -errorcode] 1] $out] : $out}]
}

test kit-sweep-retry-1 {a sweep session that misses a measure is run again with its settling time twice as long, the others collected as they are; after sweep_retries more runs (8 times as long) a miss is MEASFAIL} -body {
    list [kit_retry_case {1 4 2 8}] [kit_retry_case {1 16}] [cibra::spec::get sweep_retries]
} -result {{1 4 2 8} {MEASFAIL {MEASFAIL: measure m failed at stretch 8}} 3}

# ---- unknown kit --------------------------------------------------------------

test kit-nokit-1 {extraction from an unknown kit} -body {
    cibra_error {cibra::layout::extract nokit $::kt_cell}
} -result {NOKIT {NOKIT: nokit: nokit}}

test kit-nokit-2 {comparison against an unknown kit} -body {
    cibra_error {cibra::kitcompare::compare x.lib $::kt_cell nokit $::kt_corner}
} -result {NOKIT {NOKIT: nokit: nokit}}

test kit-nokit-3 {the cross-check of an unknown kit} -body {
    cibra_error {cibra::kitcompare::crosscheck nokit [list $::kt_cell] [list $::kt_corner]}
} -result {NOKIT {NOKIT: nokit: nokit}}

test kit-nokit-4 {kitcheck of an unknown kit: exit 2} -body {
    cibra_cli kitcheck $::kt_cell --kit nokit
} -result {2 {nokit: nokit
NOKIT: nokit: nokit}}

test kit-models-1 {a model library the kit does not have is bad input, before any run} -body {
    list [cibra_error {cibra::kitcompare::crosscheck $::kt_kit [list $::kt_cell] [list $::kt_corner] {} plain nosuch}] \
        [cibra_cli kitcheck $::kt_cell --models nosuch]
} -result {{BADVALUE {BADVALUE: kit sky130A has no model library "nosuch" (it has combined, percorner)}} {2 {BADVALUE: kit sky130A has no model library "nosuch" (it has combined, percorner)}}}

test kit-models-2 {the model library in use: the kit's default, another inside withmodels, the default again after, also after an error} -body {
    set a [cibra::kit::modellines $::kt_kit ss]
    set b [cibra::kit::withmodels $::kt_kit percorner {cibra::kit::modellines $::kt_kit ss}]
    catch {cibra::kit::withmodels $::kt_kit percorner {error boom}}
    list [file tail [file dirname [lindex $a 1]]] [file tail [file dirname [lindex $b 1]]] [expr {[cibra::kit::modellines $::kt_kit ss] eq $a}] [lindex $b 2]
} -result {combined ngspice 1 ss}

test kit-kitcheck-bad {kitcheck: a netlist source that is neither plain nor extracted, a bad corner: exit 2} -body {
    list [cibra_cli kitcheck $::kt_cell --netlist drawn] [lindex [cibra_cli kitcheck $::kt_cell --corner tt_025C_9v99] 0]
} -result {{2 {BADVALUE: --netlist must be plain or extracted, got "drawn"}} 2}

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

# ---- layout stress terms (SA/SB) on every card --------------------------------
# Distances read by hand off the kit's .mag files (rect x0 y0 x1 y1) in
# half-lambda units of 0.005 um (magscale 1 2, lambda 0.01 um).  A finger's
# OD is its polarity's diffusion, diffusion contacts and gates together.

set ::kt_magic [cibra::layout::extract $::kt_kit $::kt_cell {} magic]

# A file of the extraction folder of CELL (mag, ext, pex.spice).
proc ::kt_in {cell ext} {
    file join [file dirname [cibra::layout::extract $::kt_kit $cell {} magic]] $cell.$ext
}

# A doctored copy of FILE, text mapped by MAP, in the tcltest tmpdir.
proc ::kt_copy {file name map} {
    makeFile [string map $map [cibra::deck::slurp $file]] $name
}

# The per-finger values of a cell, sorted by y then x, flat:
# {y x sa sb ...} in um (x y: the gate's lower left corner).
proc ::kt_fingers {cell} {
    set rows [lmap d [cibra::layout::stress $::kt_kit $cell] {
        list [dict get $d y] [dict get $d x] [dict get $d sa] [dict get $d sb]
    }]
    concat {*}[lsort -real -index 0 [lsort -real -index 1 $rows]]
}

# measure on the files of CELL's extraction folder, or doctored copies.
proc ::kt_measure {cell {netlist {}} {mag {}} {ext {}}} {
    foreach {v e} {netlist pex.spice mag mag ext ext} {
        if {[set $v] eq ""} { set $v [kt_in $cell $e] }
    }
    cibra::stress::measure $netlist $cell $mag $ext [cibra::mag::lambda $::kt_kit] [cibra::kit::get $::kt_kit magic od]
}

test kit-extract-sa-1 {inv_1: each card carries sa=0.26 sb=0.26 (um)} -body {
    # ndiff x = 68..202 (rects 68 47 120 63 ... 150 47 202 63), scnmos
    # 120 47 150 177: SA = 120 - 68 = 52 units = 0.26 um, SB = 202 - 150
    # = 52 = 0.26 um; pdiff 68..202 around scpmoshvt 120 297 150 497 alike.
    lmap d [cibra::deck::devices [cibra::deck::subckt $::kt_pex $::kt_cell]] {
        list [dict get $d name] [dict get $d model] [dict get $d params sa] [dict get $d params sb]
    }
} -result {{X0 sky130_fd_pr__nfet_01v8 0.26 0.26} {X1 sky130_fd_pr__pfet_01v8_hvt 0.26 0.26}}

test kit-extract-sa-2 {the stressed netlist is Magic's, line for line, with " sa=.. sb=.." added to each card} -body {
    set m [split [dict get [cibra::deck::subckt $::kt_magic $::kt_cell] text] \n]
    set s [split [dict get [cibra::deck::subckt $::kt_pex $::kt_cell] text] \n]
    set added {}
    foreach a $m b $s {
        if {$a eq $b} continue
        lappend added [expr {[string first $a $b] == 0}] [string range $b [string length $a] end]
    }
    list [llength $m] [llength $s] $added
} -result {19 19 {1 { sa=0.26 sb=0.26} 1 { sa=0.26 sb=0.26}}}

test kit-extract-sa-3 {Magic's own netlist on request, the stressed one by default, in the same folder} -body {
    list [file tail $::kt_magic] [file tail $::kt_pex] [expr {[file dirname $::kt_magic] eq [file dirname $::kt_pex]}] \
        [regexp {sa=} [cibra::deck::slurp $::kt_magic]] [file tail [cibra::layout::netlist $::kt_kit $::kt_cell magic]]
} -result {sky130_fd_sc_hd__inv_1.pex.spice sky130_fd_sc_hd__inv_1.stress.spice 1 0 sky130_fd_sc_hd__inv_1.pex.spice}

test kit-extract-sa-4 {the stress pass is made afresh: a stale stressed netlist in the cached folder is replaced} -body {
    cibra::deck::spit $::kt_pex "* stale\n"
    set again [cibra::layout::extract $::kt_kit $::kt_cell]
    list [expr {$again eq $::kt_pex}] [llength [regexp -all -inline {sa=0.26 sb=0.26} [cibra::deck::slurp $again]]]
} -result {1 2}

test kit-extract-sa-5 {inv_4: every finger, n and p, its own SA and SB} -body {
    # ndiff runs x = 37..423 (rect 37 47 89 59 to rect 371 47 423 60, the
    # holes between filled by ndiffc, e.g. 45 59 79 93), pdiff the same
    # x = 37..423 (37 297 89 315 to 371 485 423 497); scnmos gates at
    # x = 89, 173, 257, 341 (y 47..177), scpmoshvt at the same x (y
    # 297..497), each 30 wide.  SA = x - 37, SB = 423 - (x + 30):
    #   x =  89: SA =  52 = 0.26 um, SB = 304 = 1.52 um
    #   x = 173: SA = 136 = 0.68 um, SB = 220 = 1.10 um
    #   x = 257: SA = 220 = 1.10 um, SB = 136 = 0.68 um
    #   x = 341: SA = 304 = 1.52 um, SB =  52 = 0.26 um
    # Rows {y x sa sb} in um: y 47 = 0.235 (n), 297 = 1.485 (p).
    kt_fingers sky130_fd_sc_hd__inv_4
} -match tolerance -result {{
    0.235 0.445 0.26 1.52  0.235 0.865 0.68 1.10  0.235 1.285 1.10 0.68  0.235 1.705 1.52 0.26
    1.485 0.445 0.26 1.52  1.485 0.865 0.68 1.10  1.485 1.285 1.10 0.68  1.485 1.705 1.52 0.26} 1e-9}

test kit-extract-sa-6 {nand2_1: the stacked A and B fingers each get their own values, reaching across the other gate} -body {
    # ndiff and pdiff x = 31..249; gate B at x = 83, gate A at 167 (scnmos
    # y 47..177, scpmoshvt y 297..497), 30 wide.  B: SA = 83 - 31 = 52 =
    # 0.26 um, SB = 249 - 113 = 136 = 0.68 um; A: SA = 167 - 31 = 136 =
    # 0.68 um, SB = 249 - 197 = 52 = 0.26 um.  Sorted by model, then gate:
    # nfet A, nfet B, pfet A, pfet B; {sa sb} each.
    set rows [lmap d [cibra::layout::stress $::kt_kit sky130_fd_sc_hd__nand2_1] {
        list [dict get $d model] [dict get $d gate] [dict get $d sa] [dict get $d sb]
    }]
    concat {*}[lmap r [lsort -index 0 [lsort -index 1 $rows]] {lrange $r 2 3}]
} -match tolerance -result {{0.68 0.26 0.26 0.68 0.68 0.26 0.26 0.68} 1e-9}

test kit-extract-sa-7 {nor2_1: n and p diffusions of different lengths} -body {
    # ndiff x = 27..245, scnmos B at 79, A at 163: B 52/136 = 0.26/0.68,
    # A 136/52 = 0.68/0.26 um.  pdiff x = 27..233, scpmoshvt B at 79, A
    # at 151: B 52/124 = 0.26/0.62, A 124/52 = 0.62/0.26 um.  Rows {y x sa
    # sb} in um.
    kt_fingers sky130_fd_sc_hd__nor2_1
} -match tolerance -result {{0.235 0.395 0.26 0.68  0.235 0.815 0.68 0.26  1.485 0.395 0.26 0.62  1.485 0.755 0.62 0.26} 1e-9}

test kit-extract-sa-8 {irregular OD: BSIM4's rule over slices of the width} -body {
    # A gate 100..130 x 0..100 (L = 30, W = 100); OD to its left from
    # x = 50 for y 0..50 and from x = 30 for y 50..100, to its right up to
    # 180: slices sa = 50 and 70, sb = 50.  1/(SA + 15) = 0.5/65 + 0.5/85:
    # SA = 2 * 65 * 85 / 150 - 15 = 58.6667 units; SB = 50.
    set rects [dict create g {{100 0 130 100}} d {{50 0 100 50} {30 50 100 100} {130 0 180 100}}]
    set f [cibra::stress::Finger $rects {n {gates g diffusion d}} 100 0 30 test]
    lmap k {sa sb x y} {dict get $f $k}
} -match tolerance -result {{58.666666667 50 100 0} 1e-9}

# Idsat of the inv_1 card NAME of NETLIST alone, nets renamed d g s b, at
# tt and 25 C, |Vgs| = |Vds| = 1.8 V (source and bulk at VS, gate and drain
# at 1.8 - VS), MAP applied to the card.  In A.
proc ::kt_idsatjob {netlist name vs {map {}}} {
    foreach line [split [dict get [cibra::deck::subckt $netlist $::kt_cell] text] \n] {
        if {[lindex $line 0] eq $name} { set card "XD d g s b [string map $map [join [lrange $line 5 end]]]" }
    }
    set v [expr {1.8 - $vs}]
    set deck "* Idsat of $name of $::kt_cell\n.lib [cibra::kit::path $::kt_kit libs.tech/combined/sky130.lib.spice] tt\n.temp 25\n$card\nVD d 0 $v\nVG g 0 $v\nVS s 0 $vs\nVB b 0 $vs\n.end\n"
    return [list kit-idsat $deck [cibra::control::script "op\nprint i(vs)"] {}]
}
proc ::kt_idsat {args} {
    lassign [cibra::runner::run {*}[kt_idsatjob {*}$args]] dir out
    if {![regexp -line {^i\(vs\)\s*=\s*(\S+)} $out -> i]} { error "no i(vs) in $dir" }
    return [expr {abs($i)}]
}

test kit-extract-sa-9 {the stress terms move Idsat as measured: pfet 133.7 -> 155.2 uA, nfet 296.2 -> 278.5 uA} -body {
    # The four sessions side by side, then each read.
    cibra::runner::batch [lmap {n name vs} [list $::kt_magic X1 1.8 $::kt_pex X1 1.8 $::kt_magic X0 0 $::kt_pex X0 0] {kt_idsatjob $n $name $vs}]
    list [kt_idsat $::kt_magic X1 1.8] [kt_idsat $::kt_pex X1 1.8] [kt_idsat $::kt_magic X0 0] [kt_idsat $::kt_pex X0 0]
} -match tolerance -result {{133.7e-6 155.2e-6 296.2e-6 278.5e-6} 0.01}

test kit-extract-sa-10 {sa/sb are in um: ngspice applies .option scale=1u to them (written in m, the pfet gives 255.8 uA)} -body {
    kt_idsat $::kt_pex X1 1.8 {sa=0.26 sa=0.26e-6 sb=0.26 sb=0.26e-6}
} -match tolerance -result {{255.8e-6} 0.01}

test kit-extract-sa-err-1 {a card that matches no device of the .ext} -body {
    set f [kt_copy $::kt_magic noext.spice {{VNB sky130_fd_pr__nfet_01v8 ad=0.169} {VNB sky130_fd_pr__nfet_01v8 ad=0.2}}]
    cibra_error {kt_measure $::kt_cell $f}
} -result [list BADLAYOUT "BADLAYOUT: [file join [::tcltest::temporaryDirectory] noext.spice]: card X0 of sky130_fd_sc_hd__inv_1 (sky130_fd_pr__nfet_01v8 gate A w=0.65 l=0.15, Y ad=0.2 pd=1.82, VGND as=0.169 ps=1.82) matches no device of [kt_in $::kt_cell ext]"]

test kit-extract-sa-11 {cards alike in all Magic writes are interchangeable: inv_4 with its ndiff run on past the right end, the two outer fingers (X2 and X6 alike) each get one of their differing SA/SB} -body {
    # An ndiff rect 423 47 463 177 moves the OD's right end from 423 to
    # 463: the finger at 341 gets SA = 1.52, SB = 463 - 371 = 92 units =
    # 0.46 um, its mirror at 89 SA = 0.26, SB = 463 - 119 = 344 = 1.72 um;
    # cards X2 and X6 match both, and take one each.
    set f [kt_copy [kt_in sky130_fd_sc_hd__inv_4 mag] longdiff.mag {"<< ndiff >>\n" "<< ndiff >>\nrect 423 47 463 177\n"}]
    set v [kt_measure sky130_fd_sc_hd__inv_4 {} $f]
    concat {*}[lsort -real -index 0 [lmap d $v {expr {[dict get $d name] in {X2 X6} ? [list [dict get $d sa] [dict get $d sb]] : [continue]}}]]
} -match tolerance -result {{0.26 1.72 1.52 0.46} 1e-9}

test kit-extract-sa-err-3 {a gate that is no rectangle: inv_1's scnmos with a notch added} -body {
    set f [kt_copy [kt_in $::kt_cell mag] notch.mag {"<< scnmos >>\n" "<< scnmos >>\nrect 150 47 160 60\n"}]
    cibra_error {kt_measure $::kt_cell {} $f}
} -result [list BADLAYOUT "BADLAYOUT: [kt_in $::kt_cell ext]: device sky130_fd_pr__nfet_01v8 at (120 47): its gate (2 tiles of scnmos) is not a rectangle"]

# ---- the cross-check, for real ------------------------------------------------
# The kit's cross-check cells at its cross-check corners (kits/sky130A.tcl)
# characterised from the plain netlist and from the extracted one (with
# the layout's stress terms) with each of the kit's model libraries,
# through cibra::char::cellsets and cibra::liberty::write, then compared
# cell by cell: the study's own matrix, so the study's runs are cache hits.

set ::kt_x [cibra::kit::get $::kt_kit stdcells crosscheck]
set ::kt_cells [dict get $::kt_x cells]
set ::kt_corners [dict get $::kt_x corners]
set ::kt_models [cibra::kit::modelsets $::kt_kit]

# The cross-check runs once; every kit-cross test asks for it (nothing is
# skipped: a failed cross-check fails each of them).
proc ::kt_cross {} {
    if {![info exists ::kt_cross]} {
        set ::kt_cross [cibra::kitcompare::crosscheck $::kt_kit $::kt_cells $::kt_corners {} {plain extracted} $::kt_models]
    }
    return $::kt_cross
}

# Every compare result of the cross-check: a flat list of them.
proc ::kt_results {} {
    set out {}
    dict for {s a} [kt_cross] { dict for {m b} $a { dict for {c d} $b { dict for {cell r} $d { lappend out $r } } } }
    return $out
}

test kit-cross-1 {the cross-check runs both sources with both model libraries at the three corners on the six cells} -body {
    foreach r [kt_results] {
        puts [format "kit cross-check %-9s %-9s %-13s %-24s signed: %s" [dict get $r source] [dict get $r models] \
            [dict get $r corner] [dict get $r cell] [join [lmap {q m} [dict get $r signed] {format "%s %+.4f" $q $m}] ", "]]
    }
    list [lsort [dict keys [kt_cross]]] [lsort [dict keys [dict get [kt_cross] plain]]] \
        [lsort [dict keys [dict get [kt_cross] extracted combined]]] [dict keys [dict get [kt_cross] extracted percorner ss_n40C_1v60]] \
        [llength [kt_results]]
} -result {{extracted plain} {combined percorner} {ff_n40C_1v95 ss_n40C_1v60 tt_025C_1v80} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1} 72}

test kit-cross-2 {each Liberty is ours: one per source, library and corner, its corner's conditions, area from the layout, function and sense from simulation} -body {
    set out {}
    foreach s {plain extracted} {
        foreach m $::kt_models {
            foreach corner $::kt_corners {
                set file [dict get [kt_cross] $s $m $corner sky130_fd_sc_hd__inv_1 lib]
                set lib [cibra::liberty::library $file]
                set c [cibra::kit::corner $corner $::kt_kit]
                set cells [lmap cell [cibra::liberty::children $lib cell] {
                    set y [lindex [cibra::liberty::children $cell pin] end]
                    list [lindex [dict get $cell args] 0] [cibra::liberty::attr $cell area] [cibra::liberty::attr $y function] \
                        [lsort -unique [lmap t [cibra::liberty::children $y timing] {cibra::liberty::attr $t timing_sense}]]
                }]
                lappend out [list [file tail $file] [expr {[cibra::liberty::attr $lib nom_voltage] == [dict get $c vdd]}] \
                    [expr {[cibra::liberty::attr $lib nom_temperature] == [dict get $c temp]}] $cells]
            }
        }
    }
    lsort -unique [lmap o $out {lrange $o 1 end}]
} -result {{1 1 {{sky130_fd_sc_hd__buf_1 3.7536000 (A) positive_unate} {sky130_fd_sc_hd__inv_1 3.7536000 (!A) negative_unate} {sky130_fd_sc_hd__inv_2 3.7536000 (!A) negative_unate} {sky130_fd_sc_hd__inv_4 6.2560000 (!A) negative_unate} {sky130_fd_sc_hd__nand2_1 3.7536000 {(!A) | (!B)} negative_unate} {sky130_fd_sc_hd__nor2_1 3.7536000 (!A&!B) negative_unate}}}}

test kit-cross-3 {each table type scored at the shipped index points inside our grid: the same points for all four types, at least 3 x 3 per arc (our load range spans 100x, the shipped index steps at most 3.5x)} -body {
    set bad {}
    foreach r [kt_results] {
        set arcs [expr {[string match *nand2* [dict get $r cell]] || [string match *nor2* [dict get $r cell]] ? 2 : 1}]
        set p [dict get $r points cell_rise]
        set n [expr {[llength [dict get $p index_1]] * [llength [dict get $p index_2]]}]
        foreach q {cell_fall rise_transition fall_transition} {
            if {[dict get $r points $q] ne $p} { lappend bad "[dict get $r cell] $q points" }
        }
        foreach q {cell_rise cell_fall rise_transition fall_transition} {
            if {[dict get $r tables $q n] != $arcs * $n - [llength [dict get $r dropped $q]]} { lappend bad "[dict get $r cell] $q n" }
        }
        if {[llength [dict get $p index_1]] < 3 || [llength [dict get $p index_2]] < 3} { lappend bad "[dict get $r cell] few points" }
    }
    set bad
} -result {}

test kit-cross-gated {the client's library: every gated median within its bound (25 % plain, 10 % extracted), or its figure stands in the unmet list; the per-corner library is reported, not gated} -body {
    # A miss is never passed: it stands in UNMET.md by figure name, and a
    # listed figure that now passes must leave the list.
    set over {}
    set kinds {}
    foreach r [kt_results] {
        foreach row [cibra::kitcompare::figures $r] {
            lassign $row f v u limit kind
            if {![string match kit_median* $f]} continue
            lappend kinds [dict get $r models]:$kind
            if {$kind ne "report" && abs($v) > $limit} { lappend over $f }
        }
    }
    # The listed figures of these corners (the reduced-supply corners' are
    # the study's: kit-reduced-* below).
    set listed [lmap f [lsearch -all -inline [cibra::unmet::figures] kit_median*] {
        expr {[lindex [split $f .] end-1] in $::kt_corners ? $f : [continue]}
    }]
    list [lsort -unique $kinds] [expr {[lsort $over] eq [lsort $listed] ? "same" : "over: $over; listed: $listed"}]
} -result {{combined:abs combined:max percorner:report} same}

test kit-cross-kitcheck {kitcheck prints the comparison and exits 1 past the bound, naming the tables; within it, exit 0} -body {
    set out {}
    foreach {source} {extracted plain} {
        set r [dict get [kt_cross] $source combined tt_025C_1v80 sky130_fd_sc_hd__inv_1]
        set fails [expr {[catch {cibra::kitcompare::judge $r}] ? 1 : 0}]
        lassign [cibra_cli kitcheck sky130_fd_sc_hd__inv_1 --corner tt_025C_1v80 --netlist $source] code text
        lappend out [expr {$code == $fails}] [regexp -line {^table +points +signed_median} $text] \
            [regexp {kitcheck sky130_fd_sc_hd__inv_1 at tt_025C_1v80: } $text] \
            [expr {$fails ? [regexp -line {^TOLERANCE: kit cross-check: } $text] : 1}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test kit-cross-verify {independent simulation: the plain Liberty at ss_n40C_1v60 re-simulated between its index values, every entry type of every cell within verify's limits} -body {
    set lib [dict get [kt_cross] plain combined ss_n40C_1v60 sky130_fd_sc_hd__inv_1 lib]
    set bad {}
    set n 0
    foreach r [cibra::verify::verify $lib [cibra::kit::cellnetlist $::kt_kit] $::kt_kit ss_n40C_1v60] {
        incr n
        if {[dict get $r verdict] ne "PASS"} { lappend bad "[dict get $r cell] [dict get $r arc] [dict get $r entry] [dict get $r err] [dict get $r limit]" }
    }
    list [expr {$n > 0}] $bad
} -result {1 {}}

test kit-cross-verify-2 {independent simulation: the extracted Liberty at tt_025C_1v80 (the client's models) re-simulated on the stressed netlists between its index values, every entry type of every cell within verify's limits} -body {
    set dir [makeDirectory kt-extracted]
    foreach cell $::kt_cells {
        file copy -force [dict get [kt_cross] extracted combined tt_025C_1v80 $cell netlist] $dir
    }
    set lib [dict get [kt_cross] extracted combined tt_025C_1v80 sky130_fd_sc_hd__inv_1 lib]
    set bad {}
    set n 0
    foreach r [cibra::verify::verify $lib $dir $::kt_kit tt_025C_1v80] {
        incr n
        if {[dict get $r verdict] ne "PASS"} { lappend bad "[dict get $r cell] [dict get $r arc] [dict get $r entry] [dict get $r err] [dict get $r limit]" }
    }
    list [expr {$n > 0}] $bad
} -result {1 {}}

test kit-drive-1 {Idsat of the extracted inv_1's transistors with and without their stress terms: the nfet weaker and the pfet stronger with them, by the issue's measured amounts (-6 %, +16 % at tt, combined)} -body {
    set rows [cibra::kitdrive::idsat $::kt_kit [dict get $::kt_x drive] $::kt_corners $::kt_models]
    set f [dict create]
    foreach row [cibra::kitdrive::figures $rows] { dict set f [lindex $row 0] [lindex $row 1] }
    set n [expr {[dict get $f kit_drive.combined.nfet.tt_025C_1v80.stress.idsat] / [dict get $f kit_drive.combined.nfet.tt_025C_1v80.nostress.idsat]}]
    set p [expr {[dict get $f kit_drive.combined.pfet.tt_025C_1v80.stress.idsat] / [dict get $f kit_drive.combined.pfet.tt_025C_1v80.nostress.idsat]}]
    list [dict size $f] [expr {abs($n - 278.5 / 296.2) < 0.01}] [expr {abs($p - 155.2 / 133.7) < 0.01}] \
        [expr {abs([dict get $f kit_drive.combined.pfet.tt_025C_1v80.nostress.idsat] - 133.7e-6) < 0.02 * 133.7e-6}]
} -result {24 1 1 1}

test kit-dc-1 {a DC session's inputs are plain dc sources, a sweep's carry their pulse: ngspice's transient operating point (optran) then keeps the altered dc value} -body {
    set sub [cibra::deck::cell $::kt_kit [cibra::kit::cellnetlist $::kt_kit] sky130_fd_sc_hd__nor2_1]
    lmap purpose {dc sweep} {
        regexp -all -line {^V_IN_[AB] in_[ab] 0 dc 0 pulse\(} [cibra::deck::celldeck $::kt_kit ss_n40C_1v60 $sub $purpose]
    }
} -result {0 2}

test kit-dc-2 {the case that found it: the extracted nor2_1 at ss_n40C_1v60 (the client's models), whose operating points need ngspice's transient op: both pull-downs on drive twice one} -body {
    set plan [cibra::char::truthjob [dict get [kt_cross] extracted combined ss_n40C_1v60 sky130_fd_sc_hd__nor2_1 netlist] \
        sky130_fd_sc_hd__nor2_1 $::kt_kit ss_n40C_1v60]
    lassign [cibra::runner::run {*}[dict get $plan job]] dir text
    set v [cibra::measure::collect $dir $text {drive__Y__c1 drive__Y__c3}]
    list [regexp {Transient op finished} $text] [expr {abs([dict get $v drive__Y__c3] / [dict get $v drive__Y__c1] - 2.0) < 0.05}]
} -result {1 1}

test kit-plot-1 {the worst table's plot: a PNG under 100 kB} -body {
    set png [file join [makeDirectory kitplot] kit_worst.png]
    set w [cibra::kitreport::plot [kt_cross] $png]
    set fh [open $png rb]; set head [read $fh 8]; close $fh
    list [llength $w] [lindex $w 0] [expr {$head eq "\x89PNG\r\n\x1a\n"}] [expr {[file size $png] < 100000}]
} -result {6 extracted 1 1}

cleanupTests
