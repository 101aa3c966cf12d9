#!/usr/bin/env tclsh
# bench_chain.tcl -- the cost of a chain study against the chain's length,
# as ratios measured in one run on the same core (never a timed test):
#
#   study      a whole chain study (lib/set/rounds.tcl: tpLH/tpHL, the struck
#              nodes' critical charges, widths at every strike in windows,
#              the propagated critical charge, every fresh deck) of the x1
#              Load3 chain with the input at 0 (its pulses broaden, so every
#              strike that survives crosses the whole chain), at 32, 64 and
#              250 stages;
#   transient  one full-chain 250-stage transient: the same chain as one
#              deck, one strike, every node's width.
#
# Everything runs with one worker (CIBRA_JOBS=1) in fresh run folders, so a
# wall time is the cost on one core, model loads included.  Figures:
# bench.chain.exponent, the slope of log cost over log length from 32 to 250
# stages (gate: spec bench_chain_exponent), and
# bench.chain.transients_equivalent, the 250-stage study's cost in 250-stage
# transients (gate: spec bench_chain_transients); the full transient's
# widths against the windows' at the same strike are reported beside.
#
#   tclsh scripts/bench_chain.tcl ?-lengths {32 64 250}? ?-out DIR?
# writes the bench.chain.* rows of DIR/reports/figures.tsv (other rows kept)
# and DIR/reports/bench_chain.md.  DIR defaults to the checkout.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib cibra.tcl]

proc Main {argv} {
    set o [cibra::flags::parse $argv {-lengths {32 64 250} -out {}} {0 0}]
    set lengths [lsort -integer [dict get $o lengths]]
    foreach l $lengths { cibra::flags::number -lengths $l int 8 999 }
    set out [expr {[dict get $o out] eq "" ? $::cibra::root : [dict get $o out]}]
    set base [file join [file normalize [cibra::runner::root]] bench-chain-[clock seconds]-[pid]]
    set ::env(CIBRA_JOBS) 1
    cibra::figures::reset
    set costs {}
    foreach l $lengths {
        set ::env(CIBRA_RUNS) [file join $base L$l]
        set s [Chainsetup $l]
        set t0 [clock milliseconds]
        set r [lindex [cibra::rounds::studies [list $s]] 0]
        set t [expr {([clock milliseconds] - $t0) / 1000.0}]
        dict set costs $l $t
        cibra::figures::add bench.chain.study_L$l.wall_time $t sec - report
        puts [format "study of %d stages: %.1f s on one core" $l $t]
    }
    set lmax [lindex $lengths end]
    # One full-chain transient of the longest chain, at the table strike.
    set ::env(CIBRA_RUNS) [file join $base full]
    set s [Chainsetup $lmax]
    set j [cibra::chainfit::tablestrike $r]
    set i0 [lindex [dict get $r i0s] $j]
    set full [dict replace $s geometry [dict create m $lmax w $lmax starts 0] label [dict get $s label]_full]
    set t0 [clock milliseconds]
    set one [cibra::rounds::one $full $i0]
    set tfull [expr {([clock milliseconds] - $t0) / 1000.0}]
    set worst 0.0
    for {set k 1} {$k <= $lmax} {incr k} {
        set n [cibra::chain::node $k]
        set worst [expr {max($worst, abs([dict get $one widths [cibra::measure::name width $n i0]] - [cibra::chainfit::width $r $j $n]))}]
    }
    set lmin [lindex $lengths 0]
    set exponent [expr {log([dict get $costs $lmax] / [dict get $costs $lmin]) / log(double($lmax) / $lmin)}]
    set equivalent [expr {[dict get $costs $lmax] / $tfull}]
    cibra::figures::add bench.chain.transient_L$lmax.wall_time $tfull sec - report
    cibra::figures::add bench.chain.exponent $exponent ratio [cibra::spec::get bench_chain_exponent] max
    cibra::figures::add bench.chain.transients_equivalent $equivalent ratio [cibra::spec::get bench_chain_transients] max
    cibra::figures::add bench.chain.full_vs_windows_max_width_diff $worst s - report
    puts [format "cost grows as L^%.2f from %d to %d stages; the %d-stage study costs %.1f full %d-stage transients (%.1f s each); windows vs full chain: %.3f ps at most" \
        $exponent $lmin $lmax $lmax $equivalent $lmax $tfull [expr {$worst * 1e12}]]
    file delete -force $base
    set tsv [file join $out reports figures.tsv]
    cibra::figures::writeover $tsv bench.chain.
    cibra::figures::markdown [file join $out reports bench_chain.md] "Benchmark: the cost of a chain study" \
        "bench.chain: a whole chain study of the x1 Load3 chain (input 0: its pulses broaden, so every surviving strike crosses the chain) at [join $lengths {, }] stages, and one full-chain $lmax-stage transient at the table strike, each on one core (CIBRA_JOBS=1, model loads included) in fresh run folders, in one run. The exponent is the slope of log cost over log length from $lmin to $lmax stages; transients_equivalent is the $lmax-stage study's cost in full $lmax-stage transients. The study simulates the chain in windows (lib/set/window.tcl); full_vs_windows_max_width_diff is the largest difference of a node's width between the full transient and the study's windows at the same strike." \
        {bench.chain.} [cibra::figures::rows] {`tclsh scripts/bench_chain.tcl`}
    return [expr {[cibra::figures::failed] eq "" ? 0 : 1}]
}

# The chain's setup with the corner's k attached (lib/set/kinject.tcl): its
# sessions run here, before a study's time is taken, once a run.
proc Chainsetup {length} {
    return [cibra::kinject::attach [cibra::rounds::setup [file join $::cibra::root tests cases] cibra_inv_1 [dict create kit {} corner {} \
        kind load3 odd-cell {} length $length input 0 tb [cibra::spec::get tau_beta_1]]]]
}

exit [Main $argv]
