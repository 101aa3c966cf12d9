#!/usr/bin/env tclsh
# bench_liberty.tcl -- the speed of characterisation, as a ratio measured in
# one run on the same cores (never a timed test):
#
#   ours   the whole drawn cell set (tests/cases/cells.txt) characterised as
#          `cibra liberty` and the study do: per cell one DC session, then one
#          sweep session of every arc, edge and grid point (the models load
#          once per session), the cells side by side;
#   peers  the same table points run the peers' way: one fresh ngspice
#          process per point (the models load per point), side by side, on
#          a fixed sample of the points (every STRIDE-th, by count).
#
# Rates are table points per second of wall time, both with the same number
# of workers (CIBRA_JOBS, default nproc).  Every sampled point's four values
# (cell_rise, cell_fall, rise_transition, fall_transition) are checked equal
# to ours: a peer run is the sweep's own control text with one slew and one
# load, so the two do the same arithmetic.  Run folders are fresh (no cache).
#
#   tclsh scripts/bench_liberty.tcl ?-stride N? ?-out DIR?
# writes the bench.liberty.* rows of DIR/reports/figures.tsv (other rows
# kept) and DIR/reports/bench.md.  DIR defaults to the checkout.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib cibra.tcl]

proc Main {argv} {
    set o [cibra::flags::parse $argv {-stride 8 -out {} -kit {} -corner {}} {0 0}]
    set stride [cibra::flags::number -stride [dict get $o stride] int 1 10000]
    set out [expr {[dict get $o out] eq "" ? $::cibra::root : [dict get $o out]}]
    set kit [cibra::kit::resolve [dict get $o kit]]
    set corner [cibra::kit::defaultcorner $kit [dict get $o corner]]
    set ::env(CIBRA_RUNS) [file join [file normalize [cibra::runner::root]] bench-[clock seconds]-[pid]]
    set jobs [cibra::runner::jobs]
    set cells [cibra::study::cells]
    set list [lmap c $cells {list [dict get $c netlist] [dict get $c cell]}]

    # Ours: DC sessions, then sweep sessions, as cellset runs them.
    set t0 [clock milliseconds]
    set chars [cibra::char::cellset $list $kit $corner]
    set tours [expr {([clock milliseconds] - $t0) / 1000.0}]
    set ours [dict create]
    set points {}
    foreach c $chars {
        set ns [llength [dict get $c index_1]]
        set nl [llength [dict get $c index_2]]
        foreach arc [dict get $c arcs] {
            for {set i 0} {$i < $ns} {incr i} {
                for {set j 0} {$j < $nl} {incr j} {
                    lappend points [list $c $arc $i $j]
                }
            }
        }
    }

    # Peers: one process per sampled point, the sweep's control for one point.
    set header [cibra::kit::header $kit $corner]
    set jobsl {}
    set sample {}
    for {set p 0} {$p < [llength $points]} {incr p $stride} {
        lassign [lindex $points $p] c arc i j
        set truth [cibra::char::truth [dict get $c netlist] [dict get $c name] $kit $corner]
        set vdd [dict get $truth vdd]
        set slew [lindex [dict get $c index_1] $i]
        set load [lindex [dict get $c index_2] $j]
        set arcd [dict remove $arc tables]
        set body [cibra::control::arcsweep $arcd [list $slew] [list $load] $header $vdd [dict get $c idrive]]
        set deck [cibra::deck::celldeck $kit $corner [dict get $truth sub] sweep]
        lappend jobsl [list peer_[dict get $c name]_$p $deck [cibra::control::script $body] \
            [dict create cell [dict get $c name] purpose bench arc $arcd slew $slew load $load]]
        lappend sample [list $c $arc $i $j]
    }
    set t0 [clock milliseconds]
    set runs [cibra::runner::batch $jobsl]
    set tpeers [expr {([clock milliseconds] - $t0) / 1000.0}]

    # Values: equal to ours.
    set worst 0.0
    foreach s $sample r $runs {
        lassign $s c arc i j
        set where [dict get $arc from]_to_[dict get $arc to]
        set names [lmap q {cell_rise cell_fall rise_transition fall_transition} {cibra::measure::name $q $where s0_l0}]
        set v [cibra::measure::collect {*}$r $names]
        foreach q {cell_rise cell_fall rise_transition fall_transition} name $names {
            set peer [dict get $v $name]
            if {[string match *_transition $q]} {
                set peer [expr {$peer / [dict get $header slew_derate_from_library]}]
            }
            set mine [lindex [dict get $arc tables $q] $i $j]
            set worst [expr {max($worst, abs($peer - $mine) / abs($mine))}]
        }
    }
    set rate_ours [expr {[llength $points] / $tours}]
    set rate_peers [expr {[llength $sample] / $tpeers}]
    set ratio [expr {$rate_ours / $rate_peers}]

    cibra::figures::reset
    cibra::figures::add bench.liberty.jobs $jobs count - report
    cibra::figures::add bench.liberty.points [llength $points] count - report
    cibra::figures::add bench.liberty.ours_wall_time $tours s - report
    cibra::figures::add bench.liberty.peers_sample_points [llength $sample] count - report
    cibra::figures::add bench.liberty.peers_wall_time $tpeers s - report
    cibra::figures::add bench.liberty.points_per_s_ours $rate_ours ratio - report
    cibra::figures::add bench.liberty.points_per_s_peers $rate_peers ratio - report
    cibra::figures::add bench.liberty.points_per_s_ratio $ratio ratio [cibra::spec::get bench_liberty_ratio] min
    cibra::figures::add bench.liberty.values_max_rel_diff $worst ratio [cibra::spec::get bench_equal] max
    set tsv [file join $out reports figures.tsv]
    # Keep every row but this benchmark's.
    set keep {}
    if {[file exists $tsv]} {
        set keep [lsort -unique [lmap r [cibra::figures::read $tsv] {
            expr {[string match bench.liberty.* [lindex $r 0]] ? [continue] : [lindex $r 0]}
        }]]
    }
    cibra::figures::write $tsv $keep
    cibra::figures::markdown [file join $out reports bench.md] "Benchmarks" \
        "bench.liberty: the drawn cell set's table points per second of wall time, ours (per cell one DC and one sweep session, models loaded once per session) against the peers' way (one fresh ngspice process per point, a fixed sample of every ${stride}th point), both on $jobs workers in one run on the same cores, fresh run folders; the sampled values equal ours (values_max_rel_diff). Made by \`tclsh scripts/bench_liberty.tcl\`." \
        {bench.} [cibra::figures::read $tsv]
    file delete -force $::env(CIBRA_RUNS)
    puts [format "ours %d points in %.1f s (%.2f/s); peers %d points in %.1f s (%.3f/s); ratio %.1f; values differ by %.2g at most" \
        [llength $points] $tours $rate_ours [llength $sample] $tpeers $rate_peers $ratio $worst]
    return [expr {[cibra::figures::failed] eq "" ? 0 : 1}]
}

if {[catch {Main $argv} rc opts]} {
    puts stderr $rc
    exit [cibra::report::exitcode [dict get $opts -errorcode]]
}
exit $rc
