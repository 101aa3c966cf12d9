# supply.tcl -- the supply sweep of a cell set and the lower supplies it
# chooses.
#
# One ngspice session per cell (decks/cell.sp at the nominal corner, its
# supply altered in the session) steps the supply from vdd_nominal down
# to the kit's lowest rated supply by supply_step, a count fixed by the
# ends and the step.  At each supply: the DC points (leakage per input
# state, the weakest drive current, the output levels), the transfer
# curves (the DC noise margins, cibra::margin), and per arc one transient
# at the sweep's point (supply_point: the middle of the cell's nominal
# grid) and two at the smallest load of the cell's grid at that supply
# with its smallest and its largest input_net_transition (spec
# supply_grid, supply_timing), each for cell_rise and cell_fall, the
# settling time from the drive current the session just measured.  The
# arcs and their side inputs are the cell's DC session's at the nominal
# corner.  choose takes the lower supplies by the rule of spec
# supply_delay_ratios, supply_margin_min and supply_timing.

namespace eval cibra::supply {
    namespace import ::cibra::deck::num
    # The session's vector of the weakest drive current at the supply.
    variable ivec supply_idrive
}

# The swept supplies (V, to the hundredth), highest first: vdd_nominal
# down to the kit's lowest rated supply by supply_step.
proc cibra::supply::supplies {kit} {
    set hi [cibra::kit::vddnominal $kit]
    set lo [lindex [cibra::kit::get $kit corners vdd] 0]
    set step [cibra::spec::get supply_step]
    set n [expr {int(round(($hi - $lo) / $step))}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend out [expr {round(($hi - $i * $step) * 100) / 100.0}]
    }
    return $out
}

# The label of a supply in figure and file names: the kit's (0v45).
proc cibra::supply::label {kit vdd} {
    return [lindex [split [cibra::kit::cornername $kit tt 25 $vdd] _] end]
}

# Plan the sweep session of a cell from its DC session at the nominal
# corner (truth: cibra::char::truthjob/truthcollect there).
proc cibra::supply::Job {truth kit corner supplies} {
    variable ivec
    set sub [dict get $truth sub]
    set name [dict get $sub name]
    set inputs [dict get $truth inputs]
    set outputs [dict get $truth outputs]
    set arcs [cibra::char::arcs $truth]
    set vref [dict get $truth vdd]
    set iref [dict get $truth idrive]
    lassign [cibra::char::grid $iref $vref] slews loads
    lassign [cibra::spec::get supply_point] si li
    set slew [lindex $slews $si]
    set load [lindex $loads $li]
    set header [cibra::liberty::kitheader $kit $corner]
    # The vector is made before the first analysis, so that each supply's
    # DC points update it wherever the session's current plot is.
    set body [list "let $ivec = 1"]
    set k 0
    foreach v $supplies {
        lappend body "* supply [num $v] V" "alter vdd dc = [num $v]" "let $ivec = 1" \
            [cibra::control::dc $inputs $outputs $v 1 v${k}_ $ivec] \
            [cibra::margin::control $inputs $outputs $v v${k}_]
        foreach arc $arcs {
            lappend body [cibra::control::supplypoint $arc $slew $load $header $v $ivec [list $iref $vref] v$k]
            foreach {s stretch} [Ends] {
                lappend body [cibra::control::supplypoint $arc [list stretch $stretch] [lindex $loads 0] \
                    $header $v $ivec [list $iref $vref] v${k}_s$s]
            }
        }
        incr k
    }
    set deck [cibra::deck::celldeck $kit $corner $sub supply]
    set job [list supply_$name $deck [cibra::control::script [join $body \n]] \
        [dict create cell $name corner $corner kit $kit models [cibra::kit::modelset $kit] purpose supply \
             supplies $supplies slew $slew load $load]]
    return [dict create truth $truth arcs $arcs supplies $supplies slew $slew load $load job $job]
}

# The ends of a grid's input_net_transition index: {index stretch ...},
# stretch its value over the largest.
proc cibra::supply::Ends {} {
    set n [cibra::spec::get supply_grid_points]
    return [list 0 [expr {[cibra::spec::get slew_min] / double([cibra::spec::get slew_max])}] [expr {$n - 1}] 1.0]
}

# Read a cell's sweep: a dict cell slew load supplies {list of dicts vdd
# leakage (W, the mean over input states) idrive (A) levels (1 where every
# output level is its nominal logic value within logic_margin) margins
# (cibra::margin::collect) margin (the worst, V) delays {FROM_to_TO ->
# {cell_rise s cell_fall s}} delay (the worst, s) grows (1 where every
# arc edge's delay at the grid's smallest load is at least as long at its
# largest input_net_transition as at its smallest: spec supply_timing)}.
# A delay that was not measured is empty (a supply where the cell works no
# more); where the cell works it is MEASFAIL.
proc cibra::supply::Collect {plan dir text} {
    set truth [dict get $plan truth]
    set inputs [dict get $truth inputs]
    set outputs [dict get $truth outputs]
    set table [dict get $truth table]
    set values [dict get [cibra::measure::parse $text $dir] values]
    set out {}
    set k 0
    foreach v [dict get $plan supplies] {
        set names [concat [cibra::control::dcnames $inputs $outputs 1 v${k}_] [cibra::margin::names $inputs $outputs v${k}_]]
        set m [cibra::measure::collect $dir $text $names]
        set r [Dc $m $table $inputs $outputs $v v${k}_]
        dict set r margins [cibra::margin::collect $values $m $table $inputs $outputs $v v${k}_]
        dict set r margin [dict get [cibra::margin::worst [dict get $r margins]] margin]
        set works [expr {[dict get $r levels] && [dict get $r margin] >= [cibra::spec::get supply_margin_min] * $v}]
        set delays [dict create]
        set worst {}
        foreach arc [dict get $plan arcs] {
            set where [dict get $arc from]_to_[dict get $arc to]
            foreach q {cell_rise cell_fall} {
                set key [string tolower [cibra::measure::name $q $where v$k]]
                if {[dict exists $values $key]} {
                    set d [dict get $values $key]
                    dict set delays $where $q $d
                    if {$worst eq "" || $d > $worst} { set worst $d }
                } elseif {$works} {
                    cibra::report::raise MEASFAIL "measure $key missing from [file join $dir deck.sp] at [num $v] V, where the cell works"
                } else {
                    dict set delays $where $q {}
                }
            }
        }
        dict set r delays $delays
        dict set r delay $worst
        dict set r works $works
        dict set r grows [Grows $plan $values $k $works $dir $v]
        lappend out $r
        incr k
    }
    return [dict create cell [dict get $truth sub name] slew [dict get $plan slew] load [dict get $plan load] supplies $out]
}

# Whether every arc edge's delay at the grid's smallest load grows from
# its smallest input_net_transition to its largest at supply k (0 where
# one is not measured and the cell works no more).
proc cibra::supply::Grows {plan values k works dir v} {
    lassign [Ends] s0 - s1
    foreach arc [dict get $plan arcs] {
        set where [dict get $arc from]_to_[dict get $arc to]
        foreach q {cell_rise cell_fall} {
            set d {}
            foreach s [list $s0 $s1] {
                set key [string tolower [cibra::measure::name $q $where v${k}_s$s]]
                if {![dict exists $values $key]} {
                    if {$works} {
                        cibra::report::raise MEASFAIL "measure $key missing from [file join $dir deck.sp] at [num $v] V, where the cell works"
                    }
                    return 0
                }
                lappend d [dict get $values $key]
            }
            if {[lindex $d 1] < [lindex $d 0]} { return 0 }
        }
    }
    return 1
}

# The DC points of one supply: leakage, weakest drive, levels.
proc cibra::supply::Dc {m table inputs outputs vdd tag} {
    set margin [cibra::spec::get logic_margin]
    set sum 0.0
    set idrive {}
    set levels 1
    set n [expr {1 << [llength $inputs]}]
    for {set k 0} {$k < $n} {incr k} {
        set sum [expr {$sum + [dict get $m [cibra::measure::name idd VDD ${tag}c$k]] * $vdd}]
        foreach out $outputs {
            set level [dict get $m [cibra::measure::name dcout $out ${tag}c$k]]
            set want [expr {[dict get $table $k $out] ? $vdd : 0.0}]
            if {abs($level - $want) > $margin * $vdd} { set levels 0 }
            set i [dict get $m [cibra::measure::name drive $out ${tag}c$k]]
            if {$idrive eq "" || $i < $idrive} { set idrive $i }
        }
    }
    return [dict create vdd $vdd leakage [expr {$sum / $n}] idrive $idrive levels $levels]
}

# The sweep of a cell set (a list of {netlist cellname}) at corner (the
# nominal one: its process and temperature): the cells' DC sessions there
# (those of the characterisation, cached where they ran), then one sweep
# session per cell side by side.  A list of Collect's dicts, in order.
proc cibra::supply::sweep {cells kit corner {tag {}}} {
    set plans [lmap c $cells {cibra::char::truthjob {*}$c $kit $corner}]
    set truths [lmap p $plans r [cibra::runner::batch [lmap p $plans {dict get $p job}]] {
        cibra::char::truthcollect $p {*}$r
    }]
    set supplies [supplies $kit]
    set jobs [lmap t $truths {Job $t $kit $corner $supplies}]
    if {$tag ne ""} {
        cibra::report::progress $tag 1 1 "one supply sweep session per cell ([llength $cells]): [llength $supplies] supplies, [lindex $supplies 0] to [lindex $supplies end] V"
    }
    return [lmap p $jobs r [cibra::runner::batch [lmap p $jobs {dict get $p job}]] {
        Collect $p {*}$r
    }]
}

# The set's measures at each swept supply, highest first: a list of dicts
# vdd ratio (the worst slowdown: the largest ratio of an arc edge's delay
# to its nominal value, over every cell; empty where a delay is missing)
# works (1 where every cell works) grows (1 where every cell's delays grow
# with input_net_transition, Grows; its cells that do not: shrinks)
# worst (the dict of the worst margin of all: cell, and cibra::margin's
# keys).
proc cibra::supply::Table {sweep} {
    set n [llength [dict get [lindex $sweep 0] supplies]]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set ratio 0.0
        set works 1
        set shrinks {}
        set worst {}
        foreach c $sweep {
            set nom [lindex [dict get $c supplies] 0]
            set s [lindex [dict get $c supplies] $k]
            if {![dict get $s works]} { set works 0 }
            if {![dict get $s grows]} { lappend shrinks [dict get $c cell] }
            set w [cibra::margin::worst [dict get $s margins]]
            if {$worst eq "" || [dict get $w margin] < [dict get $worst margin]} {
                set worst [dict merge $w [dict create cell [dict get $c cell] levels [dict get $s levels]]]
            }
            dict for {where qs} [dict get $s delays] {
                dict for {q d} $qs {
                    if {$d eq "" || $ratio eq ""} { set ratio {}; continue }
                    set ratio [expr {max($ratio, $d / [dict get $nom delays $where $q])}]
                }
            }
        }
        lappend out [dict create vdd [dict get [lindex [dict get [lindex $sweep 0] supplies] $k] vdd] \
            ratio $ratio works $works grows [expr {![llength $shrinks]}] shrinks $shrinks worst $worst]
    }
    return $out
}

# The lower supplies by the rule (spec supply_delay_ratios,
# supply_margin_min, supply_timing): a dict chosen {V ...} (highest first,
# without repeats), lowest (the lowest working supply), below (the
# measures of the swept supply under it, empty if none: why it is the
# lowest), timed (the lowest supply down to which the set also keeps its
# delays growing with input_net_transition, the lowest chosen), untimed
# (the measures of the swept supply under that) and byratio {R -> V}.  A
# ratio that no such supply reaches is BADVALUE.
proc cibra::supply::choose {sweep} {
    set table [Table $sweep]
    set lowest {}
    set below {}
    set timed {}
    set untimed {}
    foreach row $table {
        if {$untimed eq "" && !([dict get $row works] && [dict get $row grows])} { set untimed $row }
        if {$untimed eq ""} { set timed [dict get $row vdd] }
        if {![dict get $row works]} { set below $row; break }
        set lowest [dict get $row vdd]
    }
    if {$timed eq ""} {
        cibra::report::raise BADVALUE "the cell set works at no swept supply, not even [dict get [lindex $table 0] vdd] V"
    }
    set byratio [dict create]
    foreach r [cibra::spec::get supply_delay_ratios] {
        foreach row $table {
            if {[dict get $row vdd] < $timed} break
            if {[dict get $row ratio] ne "" && [dict get $row ratio] >= $r} {
                dict set byratio $r [dict get $row vdd]
                break
            }
        }
        if {![dict exists $byratio $r]} {
            cibra::report::raise BADVALUE "no supply down to $timed V slows the cell set by $r times"
        }
    }
    set chosen [lsort -real -decreasing -unique [concat [dict values $byratio] [list $timed]]]
    return [dict create chosen $chosen lowest $lowest below $below timed $timed untimed $untimed \
        byratio $byratio table $table]
}

# The words of why a supply is below the lowest working one (a Table row),
# or with timing 1 below the lowest whose delays grow with slew.
proc cibra::supply::why {row {timing 0}} {
    set w [dict get $row worst]
    set v [dict get $row vdd]
    if {$timing && [dict get $row works]} {
        return "at $v V the delay of an arc of [join [dict get $row shrinks] {, }] at the smallest load of its grid is shorter at the largest input_net_transition than at the smallest: it turns down with slew toward zero inside the grid, past it at lower supplies, where a relative tolerance loses its meaning (spec supply_timing)"
    }
    if {![dict get $w levels]} {
        return "at $v V an output of [dict get $w cell] rests farther than logic_margin from its logic level"
    }
    return "at $v V [dict get $w cell]'s DC noise margin is [format %.3g [expr {100 * [dict get $w margin] / $v}]] % of VDD, under the specification's [format %g [expr {100 * [cibra::spec::get supply_margin_min]}]] % (supply_margin_min): [cibra::margin::text $w]"
}

# The sweep's figure rows: sweep.CELL.SUPPLY.delay (the worst arc edge at
# the sweep's point, s), .margin (the worst DC noise margin over VDD) and
# .leakage (W), each reported; a delay not measured is no row.
proc cibra::supply::figures {sweep kit} {
    set rows {}
    foreach c $sweep {
        foreach s [dict get $c supplies] {
            set p sweep.[dict get $c cell].[label $kit [dict get $s vdd]]
            if {[dict get $s delay] ne ""} { lappend rows [list $p.delay [dict get $s delay] s - report] }
            lappend rows [list $p.margin [expr {[dict get $s margin] / [dict get $s vdd]}] ratio - report] \
                [list $p.leakage [dict get $s leakage] W - report]
        }
    }
    return $rows
}
