# montecarlo.test -- ngspice's own Monte Carlo on critical charge
# (lib/set/montecarlo.tcl, lib/set/mcreport.tcl): the decks and the seed
# before any draw; the CI sample of the study (the x1 cell, 10 samples a
# kind, the same sessions cibra study -samples 10 runs on
# tests/cases/chains_ci.txt, so the study finds them made): its fresh decks
# pass, its nominal short chains give the 250-stage study's critical charge
# and tp; the same seed gives the same samples in another run, another
# seed other samples; the fresh-deck check fails on a sample planted just
# past 2 % on either side (each node of the deck on one side); the
# statistics against a hand computation; the -samples flag and a kit
# without the Monte Carlo section.  ngspice runs: CIBRA_JOBS side by side.
source [file join [file dirname [info script]] common.tcl]

# The CI sample's cell and its Monte Carlo (once for the file).
proc ::montecarlo_setup {} {
    if {![info exists ::montecarlo_s]} {
        set ::montecarlo_s [cibra::montecarlo::setup sky130A tt_025C_1v80 $::cases cibra_inv_1 [cibra::spec::get tau_beta_1]]
    }
    return $::montecarlo_s
}
proc ::montecarlo_ci {} {
    if {![info exists ::montecarlo_r]} {
        set ::montecarlo_r [lindex [cibra::montecarlo::run [list [montecarlo_setup]] 10] 0]
        dict set ::montecarlo_r size x1
    }
    return $::montecarlo_r
}

# A committed figure's value (the full study's reports/figures.tsv).
proc ::montecarlo_committed {name} {
    foreach r [cibra::figures::fromfile [file join $::cibra::root reports figures.tsv]] {
        if {[lindex $r 0] eq $name} { return [lindex $r 1] }
    }
    error "no committed figure $name"
}

# ---- pure Tcl ---------------------------------------------------------------------

test montecarlo-stats-1 {statistics against a hand computation: mean, sample standard deviation, min, max, p02} -body {
    set st [cibra::mcreport::stats {4 1 10 3 2}]
    lmap k {n mean sigma min max p02} {dict get $st $k}
} -match tolerance -result {{5 4.0 3.5355339 1 10 1} 1e-7}

test montecarlo-stats-2 {p02 of 50 samples is the charge that 49 of them exceed; one sample is no statistics} -body {
    set v {}
    for {set i 50} {$i >= 1} {incr i -1} { lappend v [expr {$i * 1e-15}] }
    set st [cibra::mcreport::stats $v]
    list [expr {[dict get $st p02] == 1e-15}] [llength [lmap x $v {expr {$x > [dict get $st p02] ? 1 : [continue]}}]] \
        [format %.4f [expr {[dict get $st mean] * 1e15}]] [format %.4f [expr {[dict get $st sigma] * 1e15}]] \
        [cibra_error {cibra::mcreport::stats {1e-15}}]
} -result {1 49 25.5000 14.5774 {BADVALUE {BADVALUE: statistics need at least 2 samples, got 1}}}

test montecarlo-plan-1 {a kind's session sets its seed before the first draw and draws every sample by mc_source; the deck carries no seed and the kit's Monte Carlo section; the nominal one draws nothing} -body {
    set s [montecarlo_setup]
    set nominal [dict create samples [list [dict create i0 {Q0_INV001 1.5e-4 Q1_INV001 2e-4}]]]
    set p [cibra::montecarlo::plan $s process strike $nominal 3]
    lassign [dict get $p job] tag deck control
    set lines [split $control \n]
    set n [cibra::montecarlo::plan $s nominal strike]
    list [lsearch -all -inline -regexp $lines {^(setseed|mc_source)}] \
        [regexp -line {^\.lib \S+ mc$} $deck] [regexp -nocase -line {^\.opt.*seed} $deck] \
        [regexp {setseed|mc_source} [lindex [dict get $n job] 2]] [regexp -line {^\.lib \S+ tt$} [lindex [dict get $n job] 1]] \
        [regexp -line {^\.lib \S+ tt_mm$} [lindex [dict get [cibra::montecarlo::plan $s mismatch tp {} 2] job] 1]] \
        [dict get $p los] [dict get $p his]
} -result {{{setseed 7} mc_source mc_source mc_source} 1 0 0 1 1 {Q0_INV001 7.5e-5 Q1_INV001 0.0001} {Q0_INV001 0.0003 Q1_INV001 0.0004}}

test montecarlo-plan-2 {the short chains: Q0 and Q1 struck Load1 chains of spec mc_stages stages at input 0 and 1, T1 and T3 a Load1 and a Load3 chain of spec mc_tp_stages on one ramp; the fresh decks are the first and every tenth sample} -body {
    set s [montecarlo_setup]
    set strike [lindex [dict get [cibra::montecarlo::plan $s nominal strike] job] 1]
    set tp [lindex [dict get [cibra::montecarlo::plan $s nominal tp] job] 1]
    list [regexp -all -line {^XQ0_s} $strike] [regexp -all -line {^XQ1_s} $strike] [regexp -all -line {^XT} $strike] \
        [regexp -all -line {^Bstrike_Q[01]_INV001 } $strike] [regexp -line {^XQ1_s1 Q1_IN } $strike] \
        [regexp -all -line {^XT1_s} $tp] [regexp -all -line {^XT3_[sf]} $tp] [regexp -all -line {^XQ} $tp] \
        [cibra::montecarlo::freshpicks 50] [cibra::montecarlo::freshpicks 10]
} -result [list [expr {[cibra::spec::get mc_stages] + 1}] [expr {[cibra::spec::get mc_stages] + 1}] 0 2 1 8 16 0 {1 11 21 31 41} 1]

test montecarlo-kit-1 {a corner whose process has no Monte Carlo section, and an unknown kit} -body {
    list [cibra_error {cibra::kit::mclines sky130A ss process}] [lindex [cibra_error {cibra::kit::mclines nokit tt process}] 0]
} -result {{BADCORNER {BADCORNER: kit sky130A has no Monte Carlo section of process variation for process "ss" in its combined model library}} NOKIT}

test montecarlo-samples-1 {the study's -samples: at least 2, at most the spec's 50, refused before any run} -body {
    list [cibra_cli study -samples 1 -out [makeDirectory mc-samples-1]] [cibra_cli study -samples 51 -out [makeDirectory mc-samples-2]] \
        [lindex [cibra_cli study -samples x -out [makeDirectory mc-samples-3]] 0]
} -result {{2 {BADVALUE: -samples must lie in [2, 50], got 1}} {2 {BADVALUE: -samples must lie in [2, 50], got 51}} 2}

# A result of one cell with planted fresh verdicts: kind process, node
# Q0_INV001 missing its upset at Q x 1.02 in sample 1, Q1_INV001 upsetting
# at Q x 0.98 in sample 11, the rest passing.
proc ::montecarlo_planted {} {
    set strike [dict create samples [lmap j {1 2 3} {dict create j $j q [dict create Q0_INV001 [expr {5e-14 + $j * 1e-16}] Q1_INV001 7e-14]}]]
    set tp [dict create samples [lmap j {1 2 3} {dict create j $j tp [dict create T1 {tplh 2.2e-11 tphl 2.3e-11}] pair_dtp [expr {$j * 1e-12 - 2e-12}]}]]
    set fresh [dict create Q0_INV001 [list {j 1 up 0 dn 0 verdict FAIL} {j 11 up 1 dn 0 verdict PASS}] \
        Q1_INV001 [list {j 1 up 1 dn 0 verdict PASS} {j 11 up 1 dn 1 verdict FAIL}]]
    return [dict create size x1 setup [dict create cell cibra_inv_1] nominal [dict create strike $strike tp $tp] \
        kinds [dict create process [dict create strike $strike tp $tp fresh $fresh]]]
}

test montecarlo-figures-1 {the fresh-deck gates: one sample missing its upset at Q x 1.02 fails that node's figure alone, one upsetting at Q x 0.98 likewise; a sample with dtp <= 0 is counted reversed} -setup {
    cibra::figures::reset
} -body {
    foreach row [cibra::mcreport::figures [list [montecarlo_planted]] process] { cibra::figures::add {*}$row }
    lmap r [cibra::figures::rows] {
        expr {[string match *batch_* [lindex $r 0]] || [string match *reversed [lindex $r 0]] || [string match *.samples [lindex $r 0]] ? [list [lindex $r 0] [lindex $r 1] [lindex $r 4]] : [continue]}
    }
} -cleanup {
    cibra::figures::reset
} -result {{mc.process.load1.x1.in0.qcrit.batch_no_upset_at_q_x1.02 1 FAIL} {mc.process.load1.x1.in0.qcrit.batch_samples 2 REPORTED} {mc.process.load1.x1.in0.qcrit.batch_upsets_at_q_x0.98 0 PASS} {mc.process.load1.x1.in1.qcrit.batch_no_upset_at_q_x1.02 0 PASS} {mc.process.load1.x1.in1.qcrit.batch_samples 2 REPORTED} {mc.process.load1.x1.in1.qcrit.batch_upsets_at_q_x0.98 1 FAIL} {mc.process.load3.x1.pair_dtp.reversed 2 REPORTED} {mc.process.samples 3 REPORTED}}

test montecarlo-figures-2 {the statistics figures of a planted result: mean, sigma, min, max, p02 in fC, in the field's units; min is not max} -setup {
    cibra::figures::reset
} -body {
    foreach row [cibra::mcreport::figures [list [montecarlo_planted]] process] { cibra::figures::add {*}$row }
    lmap r [cibra::figures::rows] {
        expr {[string match mc.process.load1.x1.in0.qcrit.* [lindex $r 0]] && ![string match *batch* [lindex $r 0]] ? [lrange $r 1 2] : [continue]}
    }
} -cleanup {
    cibra::figures::reset
} -result {{50.3 fC} {50.2 fC} {50.1 fC} {50.1 fC} {0.1 fC}}

# ---- ngspice: the CI sample ----------------------------------------------------------

test montecarlo-ci-1 {the CI sample: every fresh deck of both kinds upsets at Q x 1.02 and not at Q x 0.98} -body {
    set r [montecarlo_ci]
    set out {}
    foreach k {process mismatch} {
        dict for {node list} [dict get $r kinds $k fresh] {
            lappend out $k $node [lmap c $list {list [dict get $c j] [dict get $c verdict]}]
        }
    }
    set out
} -result {process Q0_INV001 {{1 PASS}} process Q1_INV001 {{1 PASS}} mismatch Q0_INV001 {{1 PASS}} mismatch Q1_INV001 {{1 PASS}}}

test montecarlo-ci-2 {the nominal short chains give the 250-stage chain study's critical charge of INV001 within 0.5 % and its tpLH/tpHL (Load1, Load3 odd and even) within 0.1 %} -body {
    set r [montecarlo_ci]
    set sm [lindex [dict get $r nominal strike samples] 0]
    set tp [lindex [dict get $r nominal tp samples] 0]
    set bad {}
    foreach node {Q0_INV001 Q1_INV001} in {0 1} {
        set ref [montecarlo_committed chain.load1.x1.in$in.qcrit.INV001.q]
        if {abs([dict get $sm q $node] * 1e15 / $ref - 1) > 0.005} { lappend bad $node }
    }
    foreach {chain kind part} {load1 odd T1 load3 odd odd load3 even even} {
        foreach q {tplh tphl} {
            set ref [montecarlo_committed chain.$chain.x1.in0.$q.$kind]
            if {abs([dict get $tp tp $part $q] * 1e12 / $ref - 1) > 0.001} { lappend bad $chain.$kind.$q }
        }
    }
    set bad
} -result {}

test montecarlo-ci-3 {samples vary: process and mismatch each give at least 8 different critical charges of each node in 10 samples (the bisection's bracket ends on a 0.05 % grid), neither kind the other's; the mismatch of a node resting low spreads wider than its process variation} -body {
    set r [montecarlo_ci]
    set out {}
    foreach node {Q0_INV001 Q1_INV001} {
        set p [cibra::mcreport::values $r process strike q $node]
        set m [cibra::mcreport::values $r mismatch strike q $node]
        lappend out [expr {[llength [lsort -unique -real $p]] >= 8}] [expr {[llength [lsort -unique -real $m]] >= 8}] [expr {$p ne $m}]
    }
    lappend out [expr {[dict get [cibra::mcreport::stats [cibra::mcreport::values $r mismatch strike q Q1_INV001]] sigma] > \
        [dict get [cibra::mcreport::stats [cibra::mcreport::values $r process strike q Q1_INV001]] sigma]}]
} -result {1 1 1 1 1 1 1}

test montecarlo-seed-1 {the same seed gives the same samples in another ngspice run (a session of 2 samples: the first two of the CI sample's 10); another seed gives other samples} -body {
    set s [montecarlo_setup]
    set r [montecarlo_ci]
    set first [lrange [dict get $r kinds process strike samples] 0 1]
    set seed [dict get [cibra::spec::get mc_seed] process]
    set out {}
    foreach sd [list $seed [expr {$seed + 1}]] {
        set p [cibra::montecarlo::plan $s process strike [dict get $r nominal strike] 2 $sd]
        set c [cibra::montecarlo::collect $s $p {*}[cibra::runner::run {*}[dict get $p job]]]
        lappend out [expr {[dict get $c samples] eq $first}] [expr {[lindex [dict get $c samples] 0] eq [lindex [dict get $c samples] 1]}]
    }
    set out
} -result {1 0 0 0}

test montecarlo-fresh-1 {the fresh deck fails on a sample planted just past 2 % on either side, each node alone: Q0_INV001's charge 2.1 % high (it upsets at Q x 0.98), Q1_INV001's 2.1 % low (no upset at Q x 1.02); each node's other side passes} -body {
    set s [montecarlo_setup]
    set c [dict get [montecarlo_ci] kinds process strike]
    set samples [dict get $c samples]
    set first [lindex $samples 0]
    foreach node {Q0_INV001 Q1_INV001} f {1.021 0.979} {
        dict set first i0 $node [expr {[dict get $first i0 $node] * $f}]
    }
    lset samples 0 $first
    dict set c samples $samples
    set p [cibra::montecarlo::freshplan $s $c 1]
    lassign [cibra::runner::run {*}[dict get $p job]] dir text
    set j [cibra::montecarlo::freshjudge $s [list $p] [cibra::measure::collect $dir $text [dict get $p names]]]
    set out {}
    foreach node {Q0_INV001 Q1_INV001} {
        set v [lindex [dict get $j $node] 0]
        lappend out $node [dict get $v up] [dict get $v dn] [dict get $v verdict] \
            [regsub {I0 = [0-9.]+ uA} [regsub {extreme [0-9.]+ V} [dict get $v bad] {extreme X V}] {I0 = X uA}]
    }
    set out
} -result {Q0_INV001 1 1 FAIL {{Q0_INV001 sample 1 at Q x 0.98 (I0 = X uA): upsets, must not (extreme X V vs VDD/2 = 0.9 V)}} Q1_INV001 0 0 FAIL {{Q1_INV001 sample 1 at Q x 1.02 (I0 = X uA): does not upset, must (extreme X V vs VDD/2 = 0.9 V)}}}

cleanupTests
