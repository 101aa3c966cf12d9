# model.tcl -- SET propagation models of the first document (Ribeiro, Wirth,
# Kastensmidt, RADECS 2008) and the k fitter.
#
# A pulse of width tau at node n (time its voltage change exceeds VDD/2)
# enters gate n+1.  For a 1->0->1 pulse at node n (node rests high) gate n+1
# answers first with a rising edge, then a falling one:
#   dtp = tpHL - tpLH   (eq. 2)      tp = tpLH
# for a 0->1->0 pulse (node rests low):
#   dtp = tpLH - tpHL   (eq. 3)      tp = tpHL
# tpLH and tpHL are those of gate n+1 (the document, section IV: "tp will be
# equal to tpHL for a 0->1->0 transition at the n-th node, or, equal to the
# tpLH for a 1->0->1 transition").
#
# Regions, numbered as the document numbers them:
#   1  tau <  k tp                       next = 0                            (4)
#   2  tau >= (k+3) tp                   next = tau + dtp                    (5)
#   3  (k+1) tp <= tau < (k+3) tp        next = (tau^2 - tp^2)/tau + dtp     (6)
#   4  k tp <= tau < (k+1) tp            next = (k+1) tp (1 - e^(k - tau/tp)) + dtp  (7)
# The bare rule is next = tau + dtp everywhere.
#
# Points: dicts {id ID strike S node N stage strike|gate tau T next T1 tp TP dtp D}
# (tau of node n and next = tau of node n+1, both simulated).  k is fitted on
# threshold points (kfit: pulses injected at a stage's input at the width
# where the next node just crosses VDD/2, lib/set/kinject.tcl) and the
# strike points are scored (score); score refuses a point that the fit
# saw, so a fitted point is never scored.

package require math::statistics

namespace eval cibra::model {}

# dtp of eqs. (2) and (3).  pulse: 101 (node rests high) or 010 (rests low).
proc cibra::model::dtp {pulse tplh tphl} {
    switch -- $pulse {
        101 { return [expr {$tphl - $tplh}] }
        010 { return [expr {$tplh - $tphl}] }
    }
    cibra::report::raise BADVALUE "pulse must be 101 or 010, got \"$pulse\""
}

# tp of section IV: tpLH for a 1->0->1 pulse, tpHL for 0->1->0.
proc cibra::model::tp {pulse tplh tphl} {
    switch -- $pulse {
        101 { return $tplh }
        010 { return $tphl }
    }
    cibra::report::raise BADVALUE "pulse must be 101 or 010, got \"$pulse\""
}

# Region 1..4 of a width tau (document numbering, see the top of this file).
proc cibra::model::region {tau tp k} {
    if {$tp <= 0} {
        cibra::report::raise BADVALUE "tp must be positive, got $tp"
    }
    if {$tau < $k * $tp} { return 1 }
    if {$tau < ($k + 1) * $tp} { return 4 }
    if {$tau < ($k + 3) * $tp} { return 3 }
    return 2
}

# The four-region model, eqs. (4)-(7): width at node n+1.
proc cibra::model::fourregion {tau tp dtp k} {
    switch -- [region $tau $tp $k] {
        1 { return 0.0 }
        4 { return [expr {($k + 1) * $tp * (1 - exp($k - $tau / $tp)) + $dtp}] }
        3 { return [expr {($tau * $tau - $tp * $tp) / $tau + $dtp}] }
        2 { return [expr {$tau + $dtp}] }
    }
}

# The bare rule: tau(n+1) = tau(n) + dtp.
proc cibra::model::bare {tau dtp} {
    return [expr {$tau + $dtp}]
}

# k of a corner from its threshold points (lib/set/kinject.tcl): each a
# dict {id w tp ...}, w the narrowest pulse at a stage's input that still
# makes its output cross VDD/2 (eq. 4's edge: tau = k tp), tp the stage's
# (section IV).  Each point's k is w / tp; the corner's k their median
# (spec k_fit), spread max - min.  Returns {k K n N spread S min MIN max
# MAX start K0 fitted IDS ks {ID K ...}}: fitted, the ids of the points the
# fit saw, which score refuses.  The document's 1.1 (spec k_start) is kept
# beside it, a starting value only, never a default.
proc cibra::model::kfit {points} {
    if {![llength $points]} {
        cibra::report::raise BADVALUE "no threshold points to fit k on"
    }
    set ks [dict create]
    foreach p $points {
        if {!([dict get $p tp] > 0)} {
            cibra::report::raise BADVALUE "threshold point [dict get $p id]: tp must be positive, got [dict get $p tp]"
        }
        dict set ks [dict get $p id] [expr {[dict get $p w] / double([dict get $p tp])}]
    }
    set v [dict values $ks]
    return [dict create k [::math::statistics::median $v] n [llength $v] \
        spread [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}] \
        min [tcl::mathfunc::min {*}$v] max [tcl::mathfunc::max {*}$v] \
        start [cibra::spec::get k_start] fitted [dict keys $ks] ks $ks]
}

# The project's check of a fit (spec k_band, lo <= k <= hi): a k outside
# is an error, never a result (KFIT, naming the fit: WHAT, e.g. the kit
# and corner).
proc cibra::model::kband {fit what} {
    lassign [cibra::spec::get k_band] lo hi
    set k [dict get $fit k]
    if {!($k >= $lo && $k <= $hi)} {
        cibra::report::raise KFIT [format "k of %s fitted on %d threshold points is %.4f (median; spread %.4f), outside the specification's %g to %g (spec k_band)" \
            $what [dict get $fit n] $k [dict get $fit spread] $lo $hi]
    }
    return 1
}

# Score points with a fit: per point the region (at the fitted k) and the
# error of both models against the simulated next width.  A point the fit
# saw is refused, and so is any threshold point (lib/set/kinject.tcl).
# Returns a list of dicts: the point plus region, four, bare (model
# widths), err_four, err_bare (model - sim), limit (the limit region2 at
# the simulated width), verdict_four, verdict_bare (each model against it
# through cibra::gate; given for every region, gated in region 2 only by
# gate).
proc cibra::model::score {points fit} {
    set fitted [dict get $fit fitted]
    set k [dict get $fit k]
    set out {}
    foreach p $points {
        if {[dict get $p id] in $fitted} {
            cibra::report::raise FITSCORED "point [dict get $p id] was used to fit k; a fitted point is never scored"
        }
        if {[dict exists $p stage] && [dict get $p stage] eq "threshold"} {
            cibra::report::raise FITSCORED "point [dict get $p id] is a threshold point, of the kind k is fitted on; a fitted point is never scored"
        }
        set tau [dict get $p tau]
        set tp [dict get $p tp]
        set dtp [dict get $p dtp]
        set sim [dict get $p next]
        set four [fourregion $tau $tp $dtp $k]
        set bare [bare $tau $dtp]
        dict set p region [region $tau $tp $k]
        dict set p four $four
        dict set p bare $bare
        dict set p err_four [expr {$four - $sim}]
        dict set p err_bare [expr {$bare - $sim}]
        foreach m {four bare} {
            set c [cibra::gate::within [set $m] $sim region2]
            dict set p verdict_$m [dict get $c verdict]
        }
        dict set p limit [dict get $c limit]
        lappend out $p
    }
    return $out
}

# The region-2 gate on scored points: every region-2 point, both models,
# within the limit region2 (cibra::gate::text region2).  Returns {verdict
# PASS|FAIL checked N misses M message TEXT}: N region-2 checks (two a
# point), M of them out, TEXT naming the worst miss ("" without one).  With
# no region-2 point nothing was checked, which is no pass.
proc cibra::model::gate {scored} {
    set verdicts {}
    set misses {}
    foreach p $scored {
        if {[dict get $p region] != 2} continue
        foreach m {four bare} {
            lappend verdicts [dict get $p verdict_$m]
            if {[dict get $p verdict_$m] ne "PASS"} {
                lappend misses [list [expr {abs([dict get $p err_$m]) / [dict get $p limit]}] $m $p]
            }
        }
    }
    set n [llength $verdicts]
    set out [dict create verdict [cibra::gate::all $verdicts] checked $n misses [llength $misses] message {}]
    if {[llength $misses]} {
        lassign [lindex [lsort -real -decreasing -index 0 $misses] 0] ratio m p
        dict set out message [format \
            "region-2 width of %s model at %s (strike %s): model %.2f ps, simulated %.2f ps, error %+.2f ps, limit %.2f ps (%s); %d of %d region-2 checks out" \
            [expr {$m eq "four" ? "four-region" : "bare-rule"}] [dict get $p id] [dict get $p strike] \
            [expr {[dict get $p $m] * 1e12}] [expr {[dict get $p next] * 1e12}] \
            [expr {[dict get $p err_$m] * 1e12}] [expr {[dict get $p limit] * 1e12}] \
            [cibra::gate::text region2] [llength $misses] $n]
    } elseif {!$n} {
        dict set out message "no region-2 point among the scored points: the region-2 gate checked nothing"
    }
    return $out
}

# Propagate a width along stages with a model.  stages: list of dicts
# {tp TP dtp D}; model: four or bare.  Returns the width after each stage;
# once a width is 0 (no pulse) it stays 0 under either model.
proc cibra::model::propagate {tau stages model {k {}}} {
    set out {}
    foreach s $stages {
        if {$tau <= 0} {
            set tau 0.0
        } elseif {$model eq "four"} {
            set tau [fourregion $tau [dict get $s tp] [dict get $s dtp] $k]
        } else {
            set tau [bare $tau [dict get $s dtp]]
        }
        lappend out $tau
    }
    return $out
}

# Per region (1..4) and model (four, bare): {n N maxabs S meanabs S
# worst R} over scored points; worst is the largest |error| / limit.
proc cibra::model::summary {scored} {
    set out [dict create]
    foreach r {1 2 3 4} {
        foreach m {four bare} {
            set n 0; set max 0.0; set sum 0.0; set worst 0.0
            foreach p $scored {
                if {[dict get $p region] != $r} continue
                incr n
                set e [expr {abs([dict get $p err_$m])}]
                set max [expr {max($max, $e)}]
                set sum [expr {$sum + $e}]
                set worst [expr {max($worst, $e / [dict get $p limit])}]
            }
            dict set out $r $m [dict create n $n maxabs $max \
                meanabs [expr {$n ? $sum / $n : 0.0}] worst $worst]
        }
    }
    return $out
}
