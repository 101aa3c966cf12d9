# methods.test -- the method comparison (lib/set/methods.tcl,
# lib/set/methodreport.tcl, lib/set/edges.tcl): its region-2 gate and
# figures just past their limits on each side, the histogram's bins,
# method b's OpenSTA stage delays against a chain simulated afresh, and
# method d against the same simulation, where a swapped edge is caught.
source [file join [file dirname [info script]] common.tcl]

set ::lib [file join $::cibra::root liberty cibra_tt_025C_1v80.lib]

# A region-2 point: tau and the simulated next width (s); a method's
# prediction tau + dtp puts its error at ERR.
proc ::pt {tau next err} {
    set p [dict create id p strike i0 node INV010 stage gate tau $tau next $next]
    set s [cibra::methods::Score $p 20e-12 [expr {$next - $tau + $err}] bare 1.25]
    return [dict merge $s [dict create method d class gate id p]]
}

test methods-gate-1 {region 2: an error just past 5 % of the simulated width fails, just inside passes, on each side} -body {
    lmap e {9.99e-12 10.01e-12 -9.99e-12 -10.01e-12} {
        dict get [cibra::methods::gate [list [pt 200e-12 200e-12 $e]] d gate] verdict
    }
} -result {PASS FAIL PASS FAIL}

test methods-gate-2 {region 2: the 2 ps limb where 5 % is less, on each side} -body {
    lmap e {1.99e-12 2.01e-12 -1.99e-12 -2.01e-12} {
        dict get [cibra::methods::gate [list [pt 100e-12 30e-12 $e]] d gate] verdict
    }
} -result {PASS FAIL PASS FAIL}

test methods-gate-3 {no region-2 point checked is no pass} -body {
    set p [dict replace [pt 200e-12 200e-12 0] region 3]
    cibra::methods::gate [list $p] d gate
} -result {verdict FAIL checked 0 worst Inf}

# The verdicts of an entry's figure rows whose name ends in SUFFIX.
proc ::verdicts {points suffix} {
    cibra::figures::reset
    set out {}
    foreach r [cibra::methodreport::figures [dict create name t.x1.in0 vdd 1.8 points $points]] {
        if {[string match *$suffix [lindex $r 0]]} { lappend out [lindex $r 0] [cibra::figures::add {*}$r] }
    }
    cibra::figures::reset
    return $out
}

test methods-figure-1 {the region-2 figure fails just past its limit on each side; method d near the strike is gated, a's reported} -body {
    set near {apply {{p m} {dict replace $p class near method $m}}}
    list [verdicts [list [pt 200e-12 200e-12 10.01e-12]] region2.worst_of_limit] \
        [verdicts [list [pt 200e-12 200e-12 -9.99e-12]] region2.worst_of_limit] \
        [verdicts [list [{*}$near [pt 200e-12 200e-12 -10.01e-12] d] [{*}$near [pt 200e-12 200e-12 -10.01e-12] a]] near_strike.worst_of_limit]
} -result {{method.d.t.x1.in0.1v80.region2.worst_of_limit FAIL} {method.d.t.x1.in0.1v80.region2.worst_of_limit PASS} {method.a.t.x1.in0.1v80.region2_near_strike.worst_of_limit REPORTED method.d.t.x1.in0.1v80.region2_near_strike.worst_of_limit FAIL}}

test methods-hist-1 {histogram bins: below the lowest edge, an edge's own bin, a pulse the simulation lost} -body {
    set ps [list [dict create rel -0.6] [dict create rel 0.0] [dict create rel 0.05] [dict create rel 0.0499] [dict create rel Inf]]
    dict filter [cibra::methods::histogram $ps] value {[1-9]*}
} -result {lt_m50 1 0_2 1 2_5 1 5_10 1 ge_50 1}

test methods-verilog-1 {the Verilog chain: N stages, the extra loads of a node, the load stage} -body {
    set f [makeFile [cibra::verilog::chain c3 {{cibra_inv_1 3} {cibra_inv_1 1} {cibra_inv_1 3}} {cibra_inv_1 1} A Y] c3.v]
    set n [cibra::verilog::netlist $f c3]
    list [dict get $n inputs] [dict get $n outputs] [lmap i [dict get $n instances] {lindex $i 0}]
} -result {n0 y {s1 f1_1 f1_2 s2 s3 f3_1 f3_2 s4}}

# A short chain of cibra_inv_1 simulated afresh: its setup and one strike
# at INV001 (I0 0.5 mA, about 3 x its critical I0): widths at every node
# and every stage's tpLH/tpHL from its ramp run (cibra::rounds::one).
proc ::short {kind} {
    if {![info exists ::methods_short($kind)]} {
        set s [cibra::rounds::setup $::cases cibra_inv_1 [dict create kit sky130A corner tt_025C_1v80 \
            kind $kind odd-cell {} length 8 input 0 tb [cibra::spec::get tau_beta_1]]]
        set ::methods_short($kind) [list $s [cibra::rounds::one $s 0.5e-3]]
    }
    return $::methods_short($kind)
}

# Method b's stage kinds against the chain's: per kind and quantity the
# verdict at region2 (5 % or 2 ps) and the difference (ps, one decimal).
proc ::stakinds {kind} {
    lassign [short $kind] s one
    set sta [cibra::methods::StaKinds $::lib [dict get $s chain] sky130A]
    set out {}
    foreach k {odd even} {
        foreach q {tplh tphl} {
            set want [dict get $one kinds $k $q]
            set got [dict get $sta $k $q]
            lappend out $k.$q [dict get [cibra::gate::within $got $want region2] verdict]
        }
    }
    return [list $out [expr {[dict get $sta converged] < 0.1e-12}]]
}

test methods-sta-1 {method b: OpenSTA's report_dcalc on the Liberty gives the Load1 chain's tpLH and tpHL within 5 % or 2 ps, its 8 stages converged} -body {
    stakinds load1
} -result {{odd.tplh PASS odd.tphl PASS even.tplh PASS even.tphl PASS} 1}

test methods-sta-2 {method b on Load3: the odd kind holds; the even kind's tpHL is 2.7 ps under the chain's (reported in methods.md, carried by method b)} -body {
    stakinds load3
} -result {{odd.tplh PASS odd.tphl PASS even.tplh PASS even.tphl FAIL} 1}

# Method d on the short Load1 chain's strike: the points INV001 -> INV002
# and INV002 -> INV003 (the two nearest the strike), the struck node's
# edges measured (EDGEFN may alter them); the verdict of each at region2.
proc ::near {edgefn} {
    lassign [short load1] s one
    set plan [cibra::edges::plan $s [list 0.5e-3] {*}[cibra::edges::thresholds $::lib]]
    set e [lindex [cibra::edges::collect $plan {*}[cibra::runner::run {*}[dict get $plan job]]] 0]
    set e [{*}$edgefn $e]
    set d [cibra::methods::Slewaware [cibra::methods::Stages $::lib [dict get $s chain]] [dict get $s chain] $e]
    set out [list [dict get $e full]]
    foreach n {1 2} {
        set w [lmap k [list $n [expr {$n + 1}]] {dict get $one widths [cibra::measure::name width [cibra::chain::node $k] i0]}]
        set p [dict create id x strike i0 node [cibra::chain::node $n] tau [lindex $w 0] next [lindex $w 1]]
        set st [lindex $d [expr {$n - 1}]]
        set sc [cibra::methods::Score $p [dict get $st tp] [dict get $st dtp] four 1.25]
        lappend out [dict get $sc region] [dict get $sc verdict]
    }
    return $out
}

test methods-d-1 {method d: the two stages nearest the strike within 5 % or 2 ps, the struck node's own edges measured} -body {
    near {apply {{e} {set e}}}
} -result {1 2 PASS 2 PASS}

test methods-d-2 {method d with the struck node's edges swapped (the tail's transition on the leading edge) is caught at the stage after the strike (the next node's edges, from the transition tables, are near the chain's own again)} -body {
    near {apply {{e} {dict replace $e lead [dict get $e trail] trail [dict get $e lead]}}}
} -result {1 2 FAIL 2 PASS}

cleanupTests
