# latch.test -- the flip-flop at the adder's output (lib/set/latch.tcl,
# lib/set/latchreport.tcl, lib/study/latch.tcl): the window terms read
# from the committed flip-flop Liberty, the planted checks of the simulated
# fraction, the adder's outputs' probabilities, the pulse at D, and the
# upset of a storage node in fresh ngspice decks.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::latch_lib [file join $::cibra::root liberty cibra_dff_tt_025C_1v80.lib]

# A window result as cibra::latch::study gives it.
proc ::latch_window {pol w latched {steps 100}} {
    return [dict create pol $pol w $w steps $steps latched $latched fraction [expr {double($latched) / $steps}] dir -]
}

# The verdicts of the figures of a comparison of window results.
proc ::latch_verdicts {window} {
    set c [cibra::latchreport::compare $window [cibra::latchreport::Constraints $::latch_lib cibra_dff_1] 2e-9 [expr {20e-12 / 0.6}]]
    return [lmap r [cibra::latchreport::figures {} $c {}] {
        expr {[string match *.simulated [lindex $r 0]] ? "[lindex $r 0] [cibra::gate::bound [lindex $r 1] [lindex $r 3] [lindex $r 4]]" : [continue]}
    }]
}

test latch-1 {t_setup and t_hold of each polarity from the Liberty: 010 is setup_rising rise_constraint and hold_rising fall_constraint, 101 the other two (at the tables' first point)} -body {
    set c [cibra::latchreport::Constraints $::latch_lib cibra_dff_1]
    set out {}
    foreach pol {010 101} {
        set t [cibra::latchreport::terms $c $pol 0.01e-9 0.01e-9]
        lappend out [dict get $t setup] [dict get $t hold]
    }
    set out
} -match tolerance -result {{46.224e-12 5.8594e-12 32.3893e-12 -21.6471e-12} 1e-6}

test latch-2 {the window terms: tight max(0, w - (ts + th)) / T, loose (w + ts + th) / T, each at most 1} -body {
    list [cibra::latchreport::tight 400e-12 52e-12 2e-9] [cibra::latchreport::loose 400e-12 52e-12 2e-9] \
        [cibra::latchreport::tight 30e-12 52e-12 2e-9] [cibra::latchreport::loose 2.2e-9 52e-12 2e-9] \
        [cibra::latchreport::tight 2.2e-9 52e-12 2e-9]
} -match tolerance -result {{0.174 0.226 0 1 1} 1e-9}

test latch-3 {the planted widths are gated: none latched at 1 ps (its pulse peaks within logic_margin of VDD/2), all at 2.2 ns pass; the rest reported} -body {
    latch_verdicts [list [latch_window 010 1e-12 0] [latch_window 010 400e-12 19] [latch_window 010 2.2e-9 100] \
        [latch_window 101 1e-12 0] [latch_window 101 2.2e-9 100]]
} -result {{latch.window.010.1ps.simulated PASS} {latch.window.010.400ps.simulated REPORTED} {latch.window.010.2200ps.simulated PASS} {latch.window.101.1ps.simulated PASS} {latch.window.101.2200ps.simulated PASS}}

test latch-4 {one arrival latched at the width far under the window fails, the rest pass; one arrival missed over the period fails} -body {
    list [latch_verdicts [list [latch_window 010 1e-12 0] [latch_window 101 1e-12 1] [latch_window 010 2.2e-9 100] [latch_window 101 2.2e-9 100]]] \
        [latch_verdicts [list [latch_window 010 1e-12 0] [latch_window 101 1e-12 0] [latch_window 010 2.2e-9 99] [latch_window 101 2.2e-9 100]]]
} -result {{{latch.window.010.1ps.simulated PASS} {latch.window.101.1ps.simulated FAIL} {latch.window.010.2200ps.simulated PASS} {latch.window.101.2200ps.simulated PASS}} {{latch.window.010.1ps.simulated PASS} {latch.window.101.1ps.simulated PASS} {latch.window.010.2200ps.simulated FAIL} {latch.window.101.2200ps.simulated PASS}}}

test latch-5 {the adder's outputs: each pulse of its output's polarity, the fraction linear between the swept widths; a width outside them is bad input} -body {
    set rows [cibra::latchreport::compare [list [latch_window 010 100e-12 0] [latch_window 010 500e-12 20] \
        [latch_window 101 100e-12 10] [latch_window 101 500e-12 50]] [cibra::latchreport::Constraints $::latch_lib cibra_dff_1] 2e-9 [expr {20e-12 / 0.6}]]
    # s0 rests low (pulses 010), s1 high (101); cout no pulse reaches.
    set v [dict create widths [dict create s0 {0 300e-12 500e-12} s1 {200e-12 0 0} cout {0 0 0}] rest [dict create s0 0 s1 1 cout 0]]
    set r [dict create setup [dict create outputs {s0 s1 cout}] vectors [list $v]]
    set a [cibra::latchreport::adder $rows $r]
    set out [lmap o {s0 s1 cout} {list [dict get $a $o pulses] [format %.4f [dict get $a $o probability]]}]
    lappend out [cibra_error {cibra::latchreport::fraction $rows 010 600e-12}]
} -result {{2 0.1500} {1 0.2000} {0 0.0000} {BADVALUE {BADVALUE: a pulse 010 of 600 ps lies outside the latching window's swept widths of that polarity (100, 500 ps)}}}

test latch-6 {the pulse at D: its 50 % points at x and x + w, full swing over its ramp, a triangle under it} -body {
    set out {}
    foreach w {100e-12 10e-12} {
        set p [cibra::latch::Dpulse 0 $w 40e-12]
        # Linear between the points: the times (at x = 0) of the 0.5 crossings.
        set cross {}
        foreach a [lrange $p 1 end-1] b [lrange $p 2 end] {
            lassign $a ta - va
            lassign $b tb - vb
            if {($va - 0.5) * ($vb - 0.5) < 0} { lappend cross [expr {$ta + (0.5 - $va) * ($tb - $ta) / ($vb - $va)}] }
        }
        lappend out {*}$cross [tcl::mathfunc::max {*}[lmap q $p {lindex $q 2}]]
    }
    set out
} -match tolerance -result {{0 100e-12 1 0 10e-12 0.625} 1e-9}

test latch-7 {the polarity of a node's rest level, the storage nodes' rest holding each state (m = !Q, s = Q)} -body {
    list [cibra::latch::polarity 0] [cibra::latch::polarity 1] \
        [lmap n {master slave} {list [cibra::latch::rest $n 0] [cibra::latch::rest $n 1]}]
} -result {010 101 {{1 0} {0 1}}}

test latch-8 {a storage node's critical charge: the slave holding 1 (s rests high) by bisection in one session, its fresh decks pass; the same decks at half its I0 (no upset at x 1.02) and at twice (an upset at x 0.98) fail} -setup {
    runs_into [makeDirectory latch-runs]
} -body {
    set kit [cibra::kit::resolve {}]
    set s [cibra::latch::setup $kit [cibra::kit::defaultcorner $kit {}] $::latch_lib]
    set p [cibra::latch::Qcritjob $s slave 1]
    lassign [cibra::runner::run {*}[dict get $p job]] dir text
    set q [cibra::latch::Qcritcollect $s $p $dir $text]
    set good [dict create slave.1 $q]
    set half [dict create slave.1 [dict replace $q i0_uA [expr {[dict get $q i0_uA] / 2}]]]
    set twice [dict create slave.1 [dict replace $q i0_uA [expr {[dict get $q i0_uA] * 2}]]]
    set gp [cibra::latch::Agreeplans $s $good]
    set hp [cibra::latch::Agreeplans $s $half]
    set tp [cibra::latch::Agreeplans $s $twice]
    set runs [cibra::runner::batch [lmap x [concat $gp $hp $tp] {dict get $x job}]]
    set g [cibra::latch::Agreecollect $s $good $gp [lrange $runs 0 1]]
    set h [cibra::latch::Agreecollect $s $half $hp [lrange $runs 2 3]]
    set t [cibra::latch::Agreecollect $s $twice $tp [lrange $runs 4 5]]
    list [format %.1f [expr {[dict get $q q] * 1e15}]] [dict get $q rest] [dict get $g slave.1 agree verdict] \
        [dict get $h slave.1 agree up upset] [dict get $h slave.1 agree verdict] \
        [dict get $t slave.1 agree dn upset] [dict get $t slave.1 agree verdict]
} -cleanup {
    runs_back
} -result {31.4 1 PASS 0 FAIL 1 FAIL}

test latch-9 {cibra study -latch takes all or sample} -body {
    lassign [cibra_cli study -latch some -out [makeDirectory latch-out]] code out
    list $code [lindex [split $out \n] 0]
} -result {2 {BADVALUE: -latch some is neither all nor sample}}

rename ::latch_window {}
rename ::latch_verdicts {}
unset ::latch_lib
cleanupTests
