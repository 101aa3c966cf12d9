# pvt.tcl -- the main job's step of process and temperature: the set's
# Liberty at the PVT corners (spec pvt_process: each process at the
# statement's lowest and highest temperature, at the nominal supply),
# liberty/cibra_CORNER.lib with the corner named as the kit names its
# corners, each signed off as the lower supplies' (Supplysignoff: verify
# against transistor runs, OpenSTA's and Yosys's read, the adder mapped and
# timed), and reports/pvt.md.

namespace eval cibra::study {
    # 1 for the CI sample of the corners beyond the nominal one (cibra study
    # -corners sample): the kit cross-check's reduced-supply corners of the
    # kit's crosscheck sample, and no PVT corner (CI signs off the committed
    # Liberty of spec pvt_sample afresh in tests/pvt.test instead: the set's
    # characterisation there would cost 14 sessions more).
    variable sample 0
}

# The PVT corners of KIT: each process of spec pvt_process at temp_min and
# at temp_max, at vdd_nominal, named as the kit names corners.
proc cibra::study::pvtcorners {kit} {
    set kit [cibra::kit::resolve $kit]
    set vdd [cibra::spec::get vdd_nominal]
    set out {}
    foreach p [cibra::spec::get pvt_process] {
        foreach t [list [cibra::spec::get temp_min] [cibra::spec::get temp_max]] {
            lappend out [cibra::kit::cornername $kit $p $t $vdd]
        }
    }
    return $out
}

# The PVT corners the step characterises and signs off: all, or with the
# CI sample none.
proc cibra::study::Pvtplan {kit} {
    variable sample
    if {$sample} { return {} }
    return [pvtcorners $kit]
}

# The PVT corner whose committed Liberty CI signs off afresh (spec
# pvt_sample), which must be one of the PVT corners.
proc cibra::study::pvtsample {kit} {
    set all [pvtcorners $kit]
    lassign [cibra::spec::get pvt_sample] p t
    set c [cibra::kit::cornername $kit $p $t [cibra::spec::get vdd_nominal]]
    if {$c ni $all} {
        cibra::report::raise BADSPEC "spec pvt_sample names $c, which is not one of the PVT corners [join $all {, }]"
    }
    return $c
}

# The step: the set's Liberty at each PVT corner, all cells of all corners
# characterised side by side, then each Liberty signed off; its rows named
# pvt.CORNER. and then as the nominal one's.  Returns rows, files, and for
# pvt.md the corners signed off.
proc cibra::study::Pvt {cells kit out} {
    set corners [Pvtplan $kit]
    set pairs [lmap x $cells {list [dict get $x netlist] [dict get $x cell]}]
    Step "the set's Liberty at the PVT corners [expr {[llength $corners] ? [join $corners {, }] : "(none in the CI sample)"}], each signed off"
    if {![llength $corners]} { return [dict create rows {} files {} signed {} kit $kit] }
    set specs {}
    foreach c $corners {
        foreach p $pairs { lappend specs [list {*}$p $kit $c {}] }
    }
    set chars [cibra::char::cellsets $specs]
    set n [llength $pairs]
    set rows {}
    set files {}
    set i 0
    foreach c $corners {
        set lib [file join $out liberty cibra_$c.lib]
        file mkdir [file dirname $lib]
        cibra::liberty::write $lib cibra_$c $kit $c [lrange $chars $i [expr {$i + $n - 1}]]
        incr i $n
        lappend files $lib
        lappend rows {*}[dict get [Supplysignoff $lib $cells $kit $c pvt] rows]
    }
    return [dict create rows $rows files $files signed $corners kit $kit]
}

# reports/pvt.md from the step's result and the run's figure rows: per
# corner the count of verify figures and those out of tolerance, then the
# read, mapping and timing rows.
proc cibra::study::Pvtreport {r rows file} {
    set L {}
    foreach c [dict get $r signed] {
        set n 0
        set bad {}
        foreach row $rows {
            if {![string match pvt.$c.verify.* [lindex $row 0]] && ![string match pvt.$c.internal_power.* [lindex $row 0]]} continue
            incr n
            if {[lindex $row 4] eq "FAIL"} { lappend bad "[lindex $row 0] ([lindex $row 1] [lindex $row 2], limit [lindex $row 3])" }
        }
        lappend L "- liberty/cibra_$c.lib: $n verify figures, [llength $bad] out of tolerance[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]."
    }
    set prefixes [concat {*}[lmap c [dict get $r signed] {list pvt.$c.sta. pvt.$c.yosys. pvt.$c.power.}]]
    return [cibra::figures::markdown $file "Process and temperature: the set's Liberty at the PVT corners" \
        "The drawn cells' Liberty at each PVT corner (spec pvt_process: the slow and fast process at the statement's -40 and 125 C, at the nominal supply; the nominal grid rule, the loads from each cell's own drive there), signed off as the lower supplies' are: every entry against transistor runs between the index values (pvt.CORNER.verify.* and pvt.CORNER.internal_power.* in reports/figures.tsv; gate [cibra::gate::text tol], internal power [cibra::gate::text power], capacitance and leakage [cibra::gate::text rel]), OpenSTA's and Yosys's read with no warning, the adder mapped by Yosys and timed in OpenSTA (below)." \
        $prefixes $rows {`./cibra study`} [join $L \n]]
}
