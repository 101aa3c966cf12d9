# model.test -- the four-region model, the bare rule, dtp and tp, k of a corner
# from threshold points and its band,
# the scorer and the region-2 gate: pure Tcl on hand-computed values.
source [file join [file dirname [info script]] common.tcl]

# A point for score.
proc ::pt {id tau next tp dtp} {
    return [dict create id $id strike s node N2 stage gate tau $tau next $next tp $tp dtp $dtp]
}

test model-dtp-1 {eq. (2): a 1->0->1 pulse, dtp = tpHL - tpLH, tp = tpLH (document Table 3, Chain1)} -body {
    list [cibra::model::dtp 101 86.2e-12 70.9e-12] [cibra::model::tp 101 86.2e-12 70.9e-12]
} -match tolerance -result {{-15.3e-12 86.2e-12} 1e-9}

test model-dtp-2 {eq. (3): a 0->1->0 pulse, dtp = tpLH - tpHL, tp = tpHL} -body {
    list [cibra::model::dtp 010 86.2e-12 70.9e-12] [cibra::model::tp 010 86.2e-12 70.9e-12]
} -match tolerance -result {{15.3e-12 70.9e-12} 1e-9}

test model-dtp-3 {a pulse that is neither} -body {
    cibra_error {cibra::model::dtp 110 1 2}
} -result {BADVALUE {BADVALUE: pulse must be 101 or 010, got "110"}}

test model-region-1 {region boundaries at k tp, (k+1) tp, (k+3) tp (tp 20 ps, k 1.1)} -body {
    lmap tau {21.99 22.01 41.99 42.01 81.99 82.01} {cibra::model::region [expr {$tau * 1e-12}] 20e-12 1.1}
} -result {1 4 4 3 3 2}

test model-four-1 {eq. (4): below k tp the pulse is filtered} -body {
    cibra::model::fourregion 10e-12 20e-12 3e-12 1.1
} -result 0.0

test model-four-2 {eq. (7), region 4: (k+1) tp (1 - e^(k - tau/tp)) + dtp = 42 (1 - e^-0.4) + 3 ps} -body {
    cibra::model::fourregion 30e-12 20e-12 3e-12 1.1
} -match tolerance -result {16.84655806650315e-12 1e-9}

test model-four-3 {eq. (6), region 3: (tau^2 - tp^2)/tau + dtp = (2500 - 400)/50 + 3 ps} -body {
    cibra::model::fourregion 50e-12 20e-12 3e-12 1.1
} -match tolerance -result {45e-12 1e-9}

test model-four-4 {eq. (5), region 2: tau + dtp} -body {
    cibra::model::fourregion 100e-12 20e-12 3e-12 1.1
} -match tolerance -result {103e-12 1e-9}

test model-bare-1 {the bare rule is tau + dtp in every region} -body {
    lmap tau {10e-12 30e-12 50e-12} {cibra::model::bare $tau -3e-12}
} -match tolerance -result {{7e-12 27e-12 47e-12} 1e-9}

test model-paper-1 {the document's Table 7 (three-bit adder, region 2, k 1.1): nand1, inv2, nor1 from the simulated width before each} -body {
    list \
        [cibra::model::fourregion 752.09e-12 [cibra::model::tp 101 157.18e-12 178.27e-12] [cibra::model::dtp 101 157.18e-12 178.27e-12] 1.1] \
        [cibra::model::fourregion 773.17e-12 [cibra::model::tp 010 117.31e-12 79.59e-12] [cibra::model::dtp 010 117.31e-12 79.59e-12] 1.1] \
        [cibra::model::fourregion 810.89e-12 [cibra::model::tp 101 151.32e-12 86.14e-12] [cibra::model::dtp 101 151.32e-12 86.14e-12] 1.1]
} -match tolerance -result {{773.18e-12 810.89e-12 745.71e-12} 1e-6}

test model-propagate-1 {propagation: four-region through regions 3, 3, 4 then filtered; the bare rule only adds dtp} -body {
    set stages [list {tp 20e-12 dtp 1e-12} {tp 20e-12 dtp -1e-12} {tp 20e-12 dtp 1e-12} {tp 20e-12 dtp -1e-12}]
    concat [cibra::model::propagate 50e-12 $stages four 1.1] [cibra::model::propagate 50e-12 $stages bare]
} -match tolerance -result {{43e-12 32.69767441860465e-12 18.3990294022484e-12 0.0 51e-12 50e-12 51e-12 50e-12} 1e-9}

# The region-2 gate: 5 % or 2 ps, whichever is larger, each side and each
# limb: {verdict message}.
proc ::gate2 {tau sim tp dtp} {
    set s [cibra::model::score [list [pt p $tau $sim $tp $dtp]] {k 1.1 fitted {}}]
    set g [cibra::model::gate $s]
    list [dict get $g verdict] [dict get $g message]
}

test model-gate-1 {relative limb, just inside on the + side (model 104.99 ps vs 100 ps)} -body {
    gate2 100e-12 100e-12 10e-12 4.99e-12
} -result {PASS {}}

test model-gate-2 {relative limb, just past on the + side (model 105.01 ps vs 100 ps)} -body {
    gate2 100e-12 100e-12 10e-12 5.01e-12
} -result {FAIL {region-2 width of four-region model at p (strike s): model 105.01 ps, simulated 100.00 ps, error +5.01 ps, limit 5.00 ps (5 % or 2 ps); 2 of 2 region-2 checks out}}

test model-gate-3 {relative limb, just inside on the - side (model 95.01 ps vs 100 ps)} -body {
    gate2 100e-12 100e-12 10e-12 -4.99e-12
} -result {PASS {}}

test model-gate-4 {relative limb, just past on the - side (model 94.99 ps vs 100 ps)} -body {
    gate2 100e-12 100e-12 10e-12 -5.01e-12
} -result {FAIL {region-2 width of four-region model at p (strike s): model 94.99 ps, simulated 100.00 ps, error -5.01 ps, limit 5.00 ps (5 % or 2 ps); 2 of 2 region-2 checks out}}

test model-gate-5 {absolute limb, just inside on the + side (model 21.99 ps vs 20 ps; 5% would be 1 ps)} -body {
    gate2 20e-12 20e-12 4e-12 1.99e-12
} -result {PASS {}}

test model-gate-6 {absolute limb, just past on the + side (model 22.01 ps vs 20 ps)} -body {
    gate2 20e-12 20e-12 4e-12 2.01e-12
} -result {FAIL {region-2 width of four-region model at p (strike s): model 22.01 ps, simulated 20.00 ps, error +2.01 ps, limit 2.00 ps (5 % or 2 ps); 2 of 2 region-2 checks out}}

test model-gate-7 {absolute limb, just inside on the - side (model 18.01 ps vs 20 ps)} -body {
    gate2 20e-12 20e-12 4e-12 -1.99e-12
} -result {PASS {}}

test model-gate-8 {absolute limb, just past on the - side (model 17.99 ps vs 20 ps)} -body {
    gate2 20e-12 20e-12 4e-12 -2.01e-12
} -result {FAIL {region-2 width of four-region model at p (strike s): model 17.99 ps, simulated 20.00 ps, error -2.01 ps, limit 2.00 ps (5 % or 2 ps); 2 of 2 region-2 checks out}}

test model-gate-9 {regions 3 and 4 are reported, not gated: a 30% error there is no miss; with no region-2 point the gate checked nothing, which is no pass} -body {
    set s [cibra::model::score [list [pt r3 50e-12 30e-12 20e-12 0] [pt r4 30e-12 10e-12 20e-12 0]] {k 1.1 fitted {}}]
    set g [cibra::model::gate $s]
    list [lmap p $s {dict get $p region}] [dict get $g checked] [dict get $g misses] [dict get $g verdict]
} -result {{3 4} 0 0 FAIL}

# The k fitter and the scorer.
proc ::synth {k ids} {
    # Points made by the four-region model itself at a known k.
    set pts {}
    foreach id $ids tau {21 23 25 27 29 31 35 40 45 60 90} {
        set tau [expr {$tau * 1e-12}]
        lappend pts [pt $id $tau [cibra::model::fourregion $tau 20e-12 0.5e-12 $k] 20e-12 0.5e-12]
    }
    return $pts
}
# Threshold points (lib/set/kinject.tcl): id, w_min, tp.
proc ::thr {args} {
    return [lmap {id w tp} $args {dict create id $id w $w tp $tp stage threshold}]
}

test model-fit-1 {k of a corner: the median of its threshold points' w_min / tp, the spread max - min} -body {
    set f [cibra::model::kfit [thr a 24e-12 20e-12 b 30e-12 20e-12 c 25e-12 25e-12 d 44e-12 40e-12 e 56e-12 40e-12]]
    list [dict get $f k] [dict get $f n] [dict get $f spread] [dict get $f min] [dict get $f max] [dict get $f start]
} -match tolerance -result {{1.2 5 0.5 1.0 1.5 1.1} 1e-9}

test model-fit-2 {an even count takes the mean of the middle two; each point's k is kept by id} -body {
    set f [cibra::model::kfit [thr a 22e-12 20e-12 b 26e-12 20e-12 c 30e-12 20e-12 d 20e-12 20e-12]]
    concat [dict get $f k] [dict values [dict get $f ks]]
} -match tolerance -result {{1.2 1.1 1.3 1.5 1.0} 1e-9}

test model-fit-3 {the fit lists the points it saw; none, or a tp that is not positive, is refused} -body {
    list [dict get [cibra::model::kfit [thr a 24e-12 20e-12 b 30e-12 20e-12]] fitted] \
        [cibra_error {cibra::model::kfit {}}] [cibra_error {cibra::model::kfit [thr a 24e-12 0]}]
} -result {{a b} {BADVALUE {BADVALUE: no threshold points to fit k on}} {BADVALUE {BADVALUE: threshold point a: tp must be positive, got 0}}}

test model-kband-1 {the project's band on k (spec k_band, 0.5 to 3): a k just outside either end is KFIT naming the fit, not a result; just inside passes} -body {
    set out {}
    foreach k {0.4995 0.5005 2.9995 3.0005} {
        set f [cibra::model::kfit [thr a [expr {$k * 20e-12}] 20e-12]]
        lappend out [cibra_error {cibra::model::kband $f "sky130A tt_025C_1v80"}]
    }
    set out
} -result {{KFIT {KFIT: k of sky130A tt_025C_1v80 fitted on 1 threshold points is 0.4995 (median; spread 0.0000), outside the specification's 0.5 to 3 (spec k_band)}} {OK 1} {OK 1} {KFIT {KFIT: k of sky130A tt_025C_1v80 fitted on 1 threshold points is 3.0005 (median; spread 0.0000), outside the specification's 0.5 to 3 (spec k_band)}}}

test model-kband-2 {KFIT is a figure's failure (exit code 1), not a run's} -body {
    catch {cibra::model::kband [cibra::model::kfit [thr a 5e-12 20e-12]] x} msg opts
    cibra::report::exitcode [dict get $opts -errorcode]
} -result 1

test model-score-1 {a fitted point is never scored: a threshold point handed to the scorer is refused} -body {
    set fit [cibra::model::kfit [thr t1 24e-12 20e-12 t2 26e-12 20e-12]]
    cibra_error {cibra::model::score [concat [synth 1.2 {l m n}] [list [pt t2 26e-12 0 20e-12 0]]] $fit}
} -result {FITSCORED {FITSCORED: point t2 was used to fit k; a fitted point is never scored}}

test model-score-3 {a threshold point is refused by the scorer even under a fit that did not list it} -body {
    set fit [cibra::model::kfit [thr t1 24e-12 20e-12]]
    cibra_error {cibra::model::score [list [dict merge [pt t9 26e-12 0 20e-12 0] {stage threshold}]] $fit}
} -result {FITSCORED {FITSCORED: point t9 is a threshold point, of the kind k is fitted on; a fitted point is never scored}}

test model-score-2 {every strike point is scored with the corner's k: the model's own points at its k have no error} -body {
    set fit [cibra::model::kfit [thr t1 24e-12 20e-12]]
    set s [cibra::model::score [synth 1.2 {l m n o p q r s t u v}] $fit]
    list [lmap p $s {dict get $p region}] [expr {[tcl::mathfunc::max {*}[lmap p $s {expr {abs([dict get $p err_four])}}]] < 1e-15}]
} -result {{1 1 4 4 4 4 4 4 3 3 2} 1}

test model-summary-1 {errors summarised by region and model} -body {
    set s [cibra::model::score [list [pt a 100e-12 101e-12 10e-12 0] [pt b 200e-12 196e-12 10e-12 0]] {k 1.1 fitted {}}]
    set r [dict get [cibra::model::summary $s] 2 bare]
    list [dict get $r n] [dict get $r maxabs] [dict get $r meanabs] [dict get $r worst]
} -match tolerance -result {{2 4e-12 2.5e-12 0.408163265306} 1e-9}

rename ::pt {}
rename ::gate2 {}
rename ::synth {}
rename ::thr {}
cleanupTests
