# fit.tcl -- the models on a chain study's widths: per stage the
# kind's tpLH/tpHL and dtp (eqs. 2, 3), points per strike and stage, both
# models scored on every strike with the corner's k (fitted on threshold
# points, never on strikes: lib/set/kinject.tcl, lib/set/model.tcl), the
# whole chain propagated from INV001's simulated width, the region-2
# verdict; and the tp gate, every stage's tpLH/tpHL
# against its kind's, which the study runs on its Load3 chains and on which
# a Load3 stage with a doubled NMOS length is caught.

namespace eval cibra::chainfit {}


# tp and dtp of stage k (n -> n+1 = k) for the pulse at node k-1: the
# stage kind's tpLH/tpHL (round 1), eqs. (2), (3).
proc cibra::chainfit::Stagemodel {s r1 k} {
    set chain [dict get $s chain]
    set kind [cibra::chain::parity $k]
    set tplh [dict get $r1 kinds $kind tplh]
    set tphl [dict get $r1 kinds $kind tphl]
    set p [cibra::strike::pulse [cibra::chain::rest $chain [expr {$k - 1}]]]
    return [dict create k $k kind $kind pulse $p tplh $tplh tphl $tphl \
        tp [cibra::model::tp $p $tplh $tphl] dtp [cibra::model::dtp $p $tplh $tphl]]
}

# Points, scores, whole-chain propagation and the region-2 verdict
# (cibra::model::gate: FAIL past the gate, and FAIL where no scored point
# lies in region 2).  The setup carries the corner's k (key kfit, a
# cibra::model::kfit dict; cibra::kinject::attach): its points are the
# threshold points, so no strike point is fitted and every strike is
# scored (cibra::model::score still refuses a fitted point).
# Stages from INV001 to the last node; the first region2_first_stage after
# the struck node are the strike's own (reported, not gated).
proc cibra::chainfit::analyse {s r1 r2 {kinds {}}} {
    if {$kinds ne ""} { dict set r1 kinds $kinds }
    if {![dict exists $s kfit]} {
        cibra::report::raise INTERNAL "chain [dict get $s label]: no corner k to score the models with (cibra::kinject::attach)"
    }
    set fit [dict get $s kfit]
    set chain [dict get $s chain]
    set length [dict get $chain length]
    set widths [dict get $r2 widths]
    set i0s [dict get $r2 i0s]
    set first [cibra::spec::get region2_first_stage]
    set stages {}
    for {set k 2} {$k <= $length} {incr k} {
        set st [Stagemodel $s $r1 $k]
        dict set st stage [expr {$k - 1 <= $first ? "strike" : "gate"}]
        lappend stages $st
    }
    set scorepts {}; set strikepts {}
    for {set j 0} {$j < [llength $i0s]} {incr j} {
        foreach st $stages {
            set k [dict get $st k]
            set n [cibra::chain::node [expr {$k - 1}]]
            set tau [dict get $widths [cibra::measure::name width $n i$j]]
            if {$tau <= 0} continue
            set p [dict create id i$j/$n strike i$j node $n stage [dict get $st stage] tau $tau \
                next [dict get $widths [cibra::measure::name width [cibra::chain::node $k] i$j]] \
                tp [dict get $st tp] dtp [dict get $st dtp]]
            if {[dict get $st stage] eq "strike"} {
                lappend strikepts $p
            } else {
                lappend scorepts $p
            }
        }
    }
    set scored [cibra::model::score $scorepts $fit]
    set strikescored [cibra::model::score $strikepts $fit]
    # Whole chain, from INV001's simulated width, for every strike: the
    # model's width at every node.
    set whole [dict create]
    for {set j 0} {$j < [llength $i0s]} {incr j} {
        set tau1 [dict get $widths [cibra::measure::name width INV001 i$j]]
        foreach m {four bare} {
            dict set whole i$j $m [concat [list $tau1] [cibra::model::propagate $tau1 $stages $m [dict get $fit k]]]
        }
    }
    set result [dict create setup $s r1 $r1 i0s $i0s widths $widths qcrit [dict get $r2 qcrit] \
        stages $stages fit $fit scored $scored strikestage $strikescored whole $whole \
        nfit [dict get $fit n] nscore [llength $scorepts] \
        summary [cibra::model::summary $scored] strikesummary [cibra::model::summary $strikescored]]
    set g [cibra::model::gate $scored]
    dict set result verdict [dict get $g verdict]
    dict set result message [dict get $g message]
    if {![dict get $g checked]} {
        # No region-2 point among the scored strikes: nothing was checked,
        # which is no pass.
        dict set result message "no region-2 point among the scored strikes past the first $first stages after the struck node: the region-2 gate checked nothing"
    }
    return $result
}

# The width of strike j at a node (simulated) and the models' width there.
proc cibra::chainfit::width {result j node {model sim}} {
    if {$model eq "sim"} {
        return [dict get $result widths [cibra::measure::name width $node i$j]]
    }
    return [lindex [dict get $result whole i$j $model] [expr {[cibra::chain::index $node] - 1}]]
}

# The strike index of the table (spec chain_table_strike).
proc cibra::chainfit::tablestrike {result} {
    set f [lsort -real [cibra::spec::get chain_strikes]]
    set j [lsearch -real $f [cibra::spec::get chain_table_strike]]
    if {$j < 0} {
        cibra::report::raise INTERNAL "chain_table_strike must be one of chain_strikes"
    }
    return $j
}

# The tp gate: every stage's tpLH and tpHL (tps, k -> {tplh tphl}) within
# the limit tol (cibra::gate::text tol) of its kind's (kinds, odd/even ->
# {tplh tphl}), from the second stage on: the first is driven by the
# input's ramp (spec tp_ramp), not by a stage of the chain.  Returns
# {verdict PASS|FAIL checked N misses M worst {tplh R tphl R} message TEXT}:
# worst, per quantity, the largest error over its limit (at most 1 to
# pass); TEXT names the worst miss ("" without one).
proc cibra::chainfit::tpgate {tps kinds} {
    set checks [dict filter $tps script {k t} {expr {$k > 1}}]
    if {![dict size $checks]} {
        cibra::report::raise BADVALUE "tp gate: no stage past the first to check"
    }
    set misses {}
    set worst [dict create tplh 0.0 tphl 0.0]
    set verdicts {}
    dict for {k t} $checks {
        set kind [cibra::chain::parity $k]
        foreach q {tplh tphl} {
            set want [dict get $kinds $kind $q]
            set got [dict get $t $q]
            set c [cibra::gate::within $got $want tol]
            set ratio [expr {[dict get $c err] / [dict get $c limit]}]
            dict set worst $q [expr {max([dict get $worst $q], $ratio)}]
            lappend verdicts [dict get $c verdict]
            if {[dict get $c verdict] ne "PASS"} {
                lappend misses [list $ratio $k $kind $q $got $want [dict get $c limit]]
            }
        }
    }
    set out [dict create verdict [cibra::gate::all $verdicts] checked [llength $verdicts] misses [llength $misses] \
        worst $worst message {}]
    if {[llength $misses]} {
        lassign [lindex [lsort -real -decreasing -index 0 $misses] 0] ratio k kind q got want limit
        dict set out message [format "stage %d (%s) %s %.2f ps against its kind's %.2f ps (limit %.2f ps, %s); %d of %d checks out" \
            $k $kind $q [expr {$got * 1e12}] [expr {$want * 1e12}] [expr {$limit * 1e12}] [cibra::gate::text tol] \
            [llength $misses] [llength $verdicts]]
    }
    return $out
}
