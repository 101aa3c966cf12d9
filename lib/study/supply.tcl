# supply.tcl -- the main job's step of the lower supplies: the supply sweep
# of the drawn cells (cibra::supply), the lower supplies it chooses, the
# set's Liberty at each (liberty/cibra_CORNER.lib, the corner named as the
# kit names its corners), each signed off as the nominal one is (verify
# against transistor runs, OpenSTA's and Yosys's read, the adder mapped and
# timed), the plots of the sweep and reports/supply.md.

namespace eval cibra::study {
    # Which chosen supplies the step signs off: all, or lowest (the CI
    # sample: the lowest is the farthest from the nominal supply, where a
    # Liberty is likeliest to break; the others are the full study's).
    variable supplies all
}

# The step: returns rows, files, and for supply.md the sweep's choice.
proc cibra::study::Supply {cells kit corner out} {
    variable supplies
    set c [cibra::kit::corner $corner $kit]
    set pairs [lmap x $cells {list [dict get $x netlist] [dict get $x cell]}]
    Step "supply sweep of [llength $cells] cells from [dict get $c vdd] V by [cibra::spec::get supply_step] V, the lower supplies it chooses, a Liberty at each ([expr {$supplies eq "lowest" ? "the lowest signed off" : "each signed off"}])"
    set sweep [cibra::supply::sweep $pairs $kit $corner supply]
    set choice [cibra::supply::choose $sweep]
    set rows [cibra::supply::figures $sweep $kit]
    set n 0
    foreach v [dict get $choice chosen] {
        lappend rows [list supply.chosen.[incr n] $v V - report]
    }
    set chosen [dict get $choice chosen]
    if {$supplies eq "lowest"} { set chosen [lrange $chosen end end] }
    set files {}
    set signed {}
    foreach v $chosen {
        set lc [cibra::kit::cornername $kit [dict get $c process] [dict get $c temp] $v]
        set lib [file join $out liberty cibra_$lc.lib]
        set chars [cibra::char::cellset $pairs $kit $lc]
        file mkdir [file dirname $lib]
        cibra::liberty::write $lib cibra_$lc $kit $lc $chars
        lappend files $lib
        set r [Supplysignoff $lib $cells $kit $lc]
        lappend rows {*}[dict get $r rows]
        lappend signed $lc
    }
    set dir [file join $out reports]
    file mkdir $dir
    foreach q {delay margin leakage} {
        lappend files [Supplyplot $sweep $kit $q [file join $dir supply_$q.png]]
    }
    return [dict create rows $rows files $files choice $choice signed $signed kit $kit]
}

# A Liberty at a lower supply (or another corner: the PVT step) signed off
# as the nominal one: verify (every entry against transistor runs),
# OpenSTA's and Yosys's read, the adder mapped by Yosys and timed in
# OpenSTA; every row named PREFIX.CORNER. and then as the nominal one's.
proc cibra::study::Supplysignoff {lib cells kit corner {prefix supply}} {
    set rows [Verifyrows $lib $cells $kit $corner]
    lappend rows {*}[Readcheck $lib]
    set name [file rootname [file tail $lib]]
    set m [Mapped $lib $name [file join $::cibra::root tests cases adder3.v] adder3 $kit]
    lappend rows {*}[dict get $m rows]
    return [dict create rows [lmap r $rows {lreplace $r 0 0 $prefix.$corner.[lindex $r 0]}]]
}

# One plot of the sweep (gnuplot, scripts/supply_plot.gp): quantity q
# (delay, margin, leakage) of every cell against the supply.
proc cibra::study::Supplyplot {sweep kit q png} {
    set blocks {}
    set plots {}
    set k 0
    foreach c $sweep {
        set lines {}
        foreach s [dict get $c supplies] {
            switch -- $q {
                delay { set y [expr {[dict get $s delay] eq "" ? "" : [dict get $s delay] * 1e12}] }
                margin { set y [expr {100.0 * [dict get $s margin] / [dict get $s vdd]}] }
                leakage { set y [expr {[dict get $s leakage] * 1e9}] }
            }
            if {$y ne ""} { lappend lines [format "%.4g %.6g" [dict get $s vdd] $y] }
        }
        lappend blocks [join $lines \n]
        lappend plots "\$data index $k with linespoints pt 7 ps 0.5 title \"[dict get $c cell]\""
        incr k
    }
    set min [cibra::spec::get supply_margin_min]
    switch -- $q {
        delay {
            set title "the worst delay of each cell at its sweep point (spec supply_point), tt 25 C"
            set ylabel "cell_rise, cell_fall: the worst (ps)"
            set log "set logscale y"
        }
        margin {
            set title "the worst DC noise margin of each cell; the dashed line the specification's [format %g [expr {100 * $min}]] %"
            set ylabel "noise margin (% of VDD)"
            set log "unset logscale y"
            lappend plots "[expr {100 * $min}] with lines dt 2 lc rgb \"black\" notitle"
        }
        leakage {
            set title "each cell's leakage power (the mean over its input states)"
            set ylabel "cell_leakage_power (nW)"
            set log "set logscale y"
        }
    }
    set script [cibra::deck::fill supply_plot.gp [dict create PNG $png TITLE $title YLABEL $ylabel LOG $log \
        DATA [join $blocks "\n\n\n"] PLOTS [join $plots ", \\\n     "]] scripts]
    return [cibra::tools::plot $png $script "the supply plot"]
}

# reports/supply.md from the step's result and the run's figure rows.
proc cibra::study::Supplyreport {r rows file} {
    set choice [dict get $r choice]
    set kit [dict get $r kit]
    set L {}
    lappend L "The rule (spec/spec.tcl supply_delay_ratios, supply_margin_min, supply_timing): the highest swept supply at which the set's worst slowdown at the sweep's point is at least [join [cibra::spec::get supply_delay_ratios] { and at least }] times its nominal value, and the lowest swept supply down to which every cell works (its DC noise margin at least [format %g [expr {100 * [cibra::spec::get supply_margin_min]}]] % of VDD) and every arc's delay at its grid's smallest load grows with input_net_transition."
    lappend L ""
    dict for {ratio v} [dict get $choice byratio] { lappend L "- slowdown $ratio: $v V" }
    lappend L "- the lowest whose delays grow with slew: [dict get $choice timed] V" \
        "- the lowest working supply: [dict get $choice lowest] V"
    if {[dict get $choice untimed] ne "" && [dict get $choice timed] != [dict get $choice lowest]} {
        lappend L "" "Under [dict get $choice timed] V no Liberty is signed off: [cibra::supply::why [dict get $choice untimed] 1]."
    }
    if {[dict get $choice below] ne ""} {
        lappend L "" "Under [dict get $choice lowest] V a request is refused (LOWSUPPLY): [cibra::supply::why [dict get $choice below]]."
    }
    lappend L "" "| supply (V) | worst slowdown | worst margin (% of VDD) | its cell | delays fall with slew |" "|---|---|---|---|---|"
    foreach row [dict get $choice table] {
        set w [dict get $row worst]
        set shrinks [expr {[llength [dict get $row shrinks]] ? [join [dict get $row shrinks] {, }] : "-"}]
        lappend L "| [format %.2f [dict get $row vdd]] | [expr {[dict get $row ratio] eq "" ? "-" : [format %.4g [dict get $row ratio]]}] | [format %.3g [expr {100 * [dict get $w margin] / [dict get $row vdd]}]] | [dict get $w cell] | $shrinks |"
    }
    lappend L "" {![delay](supply_delay.png) ![margin](supply_margin.png) ![leakage](supply_leakage.png)} ""
    foreach c [dict get $r signed] {
        set n 0; set bad {}
        foreach row $rows {
            if {![string match supply.$c.verify.* [lindex $row 0]] && ![string match supply.$c.internal_power.* [lindex $row 0]]} continue
            incr n
            if {[lindex $row 4] eq "FAIL"} { lappend bad "[lindex $row 0] ([lindex $row 1] [lindex $row 2], limit [lindex $row 3])" }
        }
        lappend L "liberty/cibra_$c.lib: $n verify figures, [llength $bad] out of tolerance[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]."
    }
    set prefixes {supply.chosen.}
    foreach c [dict get $r signed] { lappend prefixes supply.$c.sta. supply.$c.yosys. supply.$c.power. }
    return [cibra::figures::markdown $file "Reduced supply: the sweep and the lower supplies' Liberty" \
        "The drawn cells swept from the nominal supply down to the kit's lowest rated supply in fixed steps (spec supply_step), one ngspice session per cell, at tt and 25 C: each cell's DC noise margins (spec noise_margin), the delay of each arc at its sweep point (spec supply_point) and its leakage; every value is in reports/figures.tsv (sweep.CELL.SUPPLY.*). The chosen supplies (supply.chosen.N) each have the set's Liberty, its grid stretched with each cell's drive (spec supply_grid), signed off as the nominal one: verify against transistor runs (supply.CORNER.verify.*), OpenSTA's and Yosys's read, the adder mapped and timed." \
        $prefixes $rows {`./cibra study`} [join $L \n]]
}
