# adderreport.tcl -- the adder study's figures (reports/figures.tsv) and
# its tables in reports/set.md: Table 7 of our own beside the first
# document's, the critical charges of the nodes and the outputs, the cost.

namespace eval cibra::adderreport {
    # The first document's Table 7 ("Modeling the Effects of Broadening and
    # Degradation of Single Event Transient Pulses in Integrated Circuits",
    # section III.D): per node the gate's tpLH and tpHL and the model's
    # width, in s (its quarter-micron process; inv1's width is the struck
    # one).  Printed beside ours, never used in a computation.
    variable table7 {
        inv1  {}        {}        752.09e-12
        nand1 157.18e-12 178.27e-12 773.18e-12
        inv2  117.31e-12 79.59e-12  810.90e-12
        nor1  151.32e-12 86.14e-12  745.72e-12
        inv3  174.45e-12 171.38e-12 748.79e-12
        nand2 112.69e-12 170.25e-12 806.35e-12
        nor2  240.70e-12 109.35e-12 937.70e-12
        inv4  93.51e-12  93.53e-12  937.72e-12
        nand3 130.00e-12 142.24e-12 925.48e-12
        s2    154.46e-12 152.29e-12 927.65e-12
    }
}

# The figure prefix of vector v: adder. for the document's inputs (the
# first), adder.vLABEL. for the others.
proc cibra::adderreport::Prefix {r v} {
    if {[dict get $v vector] eq [dict get [lindex [dict get $r vectors] 0] vector]} { return adder }
    return adder.v[dict get $v label]
}

proc cibra::adderreport::Worst {summary} {
    if {![dict get $summary n]} { return Inf }
    return [dict get $summary worst]
}

# Every figure of the adder study's result r.
proc cibra::adderreport::figures {r} {
    set rows {}
    foreach v [dict get $r vectors] {
        set p [Prefix $r $v]
        foreach row [dict get $v table] {
            set n [dict get $row node]
            lappend rows [list $p.width.$n [dict get $row sim] s - report]
            if {[dict get $row tplh] eq ""} continue
            lappend rows [list $p.tplh.$n [dict get $row tplh] s - report] [list $p.tphl.$n [dict get $row tphl] s - report]
        }
        set last [lindex [dict get $v table] end]
        foreach m {four bare} {
            if {[dict get $last sim] > 0} {
                lappend rows [list $p.[dict get $last node].$m.rel_err \
                    [expr {([dict get $last $m] - [dict get $last sim]) / [dict get $last sim]}] ratio - report]
            }
        }
    }
    lappend rows [list adder.k [dict get $r fit k] ratio - report] \
        [list adder.points_fit [dict get $r nfit] count - report] [list adder.points_scored [dict get $r nscore] count - report]
    foreach m {four bare} {
        lappend rows [list adder.region2.$m.worst_of_limit [Worst [dict get $r summary 2 $m]] ratio 1 max]
        lappend rows [list adder.region2_near_strike.$m.worst_of_limit [Worst [dict get $r strikesummary 2 $m]] ratio 1 max]
        foreach reg {3 4} {
            lappend rows [list adder.region$reg.$m.max_err [dict get $r summary $reg $m maxabs] s - report]
            lappend rows [list adder.region$reg.$m.points [dict get $r summary $reg $m n] count - report]
        }
    }
    lappend rows {*}[Charges adder.qcrit [dict get $r qcrit]] {*}[Charges adder.qcrit_out [dict get $r qout]]
    set c [dict get $r cost]
    lappend rows [list adder.cost.transients [expr {[dict get $c strike] + [dict get $c quiet]}] count - report] \
        [list adder.cost.strikes [dict get $c strike] count - report] \
        [list adder.cost.transients_beyond_strikes [dict get $c quiet] count [cibra::spec::get adder_quiet_max] max]
    return $rows
}

# The figures of critical charges qcrit (net -> Qcrit dict) under prefix.
proc cibra::adderreport::Charges {prefix qcrit} {
    set rows {}
    set bound [cibra::spec::get bisect_bound]
    dict for {n q} $qcrit {
        set f $prefix.$n
        if {![dict get $q found]} {
            lappend rows [list $f.reached 0 count - report] [list $f.q_above [dict get $q above] C - report]
            continue
        }
        lappend rows [list $f.q [dict get $q q] C - report] [list $f.i0 [dict get $q i0] A - report] \
            [list $f.bracket_width [expr {([dict get $q hi] - [dict get $q lo]) / [dict get $q hi]}] ratio $bound max] \
            [list $f.batch_upsets_at_q_x[cibra::chainreport::Agree up] [dict get $q agree up upset] count 1 eq] \
            [list $f.batch_upsets_at_q_x[cibra::chainreport::Agree dn] [dict get $q agree dn upset] count 0 eq]
    }
    return $rows
}

# The document's tpLH, tpHL and width at a node of Table 7.
proc cibra::adderreport::Doc {node} {
    variable table7
    foreach {n lh hl w} $table7 {
        if {$n eq $node} { return [list $lh $hl $w] }
    }
    return {{} {} {}}
}

proc cibra::adderreport::Ps {x} {
    if {$x eq ""} { return - }
    return [format %.1f [expr {$x * 1e12}]]
}

# The adder's section of reports/set.md.
proc cibra::adderreport::markdown {r} {
    set s [dict get $r setup]
    set v0 [lindex [dict get $r vectors] 0]
    set i [cibra::addermodel::tablestrike]
    set f [lindex [lsort -real [cibra::spec::get chain_strikes]] $i]
    set out [list "## The three-bit adder" "" \
        "The adder of the project's x1 cells (tests/cases/cibra_adder3.sp), struck at inv1 (tb [Ps [dict get $s tb]] ps) under the first document's inputs (a0a1a2 b0b1b2 Cin) = (010 100 1) and [expr {[llength [dict get $r vectors]] - 1}] other vectors that sensitise the path of its Table 7 (spec adder_vector_flips). tpLH and tpHL are each gate's in place, its path input toggled; strikes are factors on inv1's own critical I0; the table shows strike $f x. k ([format %.2f [dict get $r fit k]]) is the corner's, fitted on [dict get $r nfit] threshold points (section k of this report), on no strike: every strike is scored." "" \
        "### Table 7 of our own, and the document's (ps)" "" \
        "| node | gate | tpLH | tpHL | width sim | four-region | bare rule | document: tpLH | tpHL | width (model) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach row [dict get $v0 table] {
        lassign [Doc [dict get $row node]] lh hl w
        lappend out [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s |" [dict get $row node] \
            [expr {[llength [dict get $row cells]] ? [join [dict get $row cells] +] : "struck"}] \
            [Ps [dict get $row tplh]] [Ps [dict get $row tphl]] [Ps [dict get $row sim]] \
            [Ps [dict get $row four]] [Ps [dict get $row bare]] [Ps $lh] [Ps $hl] [Ps $w]]
    }
    lappend out "" "The document's column is its quarter-micron process; its widths are its model's. Ours: the gates from nor1 on are gated; nand1 and inv2, the first two after the strike, see the strike's own tau_beta tail and are scored apart, as on the chains." \
        "" "### Widths along the path for every vector (ps, strike $f x)" "" \
        "| inputs | toggle | inv1 rests | [join [dict get $s path] { | }] |" "|---|---|---|[string repeat ---| [llength [dict get $s path]]]"
    foreach v [dict get $r vectors] {
        lappend out "| [dict get $v label] | [dict get $v toggle] | [dict get $v rest [lindex [dict get $s path] 0]] | [join [lmap row [dict get $v table] {Ps [dict get $row sim]}] { | }] |"
    }
    lappend out {*}[Chargetable $r]
    set c [dict get $r cost]
    lappend out "" [format "Cost: %d transients, %d of them strikes (each bisection step, width run and fresh deck), %d without a strike (limit %d: spec adder_quiet_max); counted from ngspice's output." \
        [expr {[dict get $c strike] + [dict get $c quiet]}] [dict get $c strike] [dict get $c quiet] [cibra::spec::get adder_quiet_max]]
    return [join $out \n]\n
}

# The critical charge table of the adder's nodes and outputs.
proc cibra::adderreport::Chargetable {r} {
    set out [list "" "### Critical charges under (010 100 1) (fC)" "" \
        "Each node struck at its own rest level; each output's charge is the propagated one of a strike at inv1 (its pulse still crosses VDD/2 there). Fresh single-point decks at Q x [cibra::chainreport::Agree up] (must upset) and Q x [cibra::chainreport::Agree dn] (must not)." "" \
        "| node | rests | Q | I0 (uA) | fresh decks |" "|---|---|---|---|---|"]
    foreach {kind d} [list struck [dict get $r qcrit] propagated [dict get $r qout]] {
        dict for {n q} $d {
            set i0 -
            if {[dict get $q found]} { set i0 [format %.2f [dict get $q i0_uA]] }
            lappend out [format "| %s%s | %s | %s | %s | %s |" $n [expr {$kind eq "propagated" ? " (from inv1)" : ""}] \
                [dict get $q rest] [cibra::chainreport::fc $q] $i0 \
                [expr {[dict exists $q agree verdict] ? [dict get $q agree verdict] : "-"}]]
        }
    }
    return $out
}
