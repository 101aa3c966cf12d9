# char.tcl -- characterises one cell at one corner into a Liberty cell dict.
#
# Two ngspice sessions per cell and corner, each one control script on the
# cell's one deck (decks/cell.sp):
#   1. dc     the DC points: truth table (-> function, arcs and their
#             timing_sense), leakage per input state, the drive current of
#             each output (its weakest sets the cell's load index and the
#             settling time of the sweep), the transfer curves (the DC
#             noise margins, cibra::margin: a cell that works no more at
#             the corner's supply is refused, LOWSUPPLY)
#   2. sweep  every timing arc of the cell, both edges, the whole
#             input_net_transition x total_output_net_capacitance grid, then
#             the rise/fall capacitance of every input pin
# Nothing is typed in: function, timing_sense, tables come from simulation.

namespace eval cibra::char {}

# cibra liberty: o is the option dict of its declaration (lib/core/commands.tcl).
proc cibra::char::cmd {o} {
    set kit [cibra::kit::resolve [dict get $o kit]]
    set corner [cibra::kit::defaultcorner $kit [dict get $o corner]]
    set out [Outfile [dict get $o o]]
    set netlist [lindex [dict get $o args] 0]
    set spec [list [list $netlist [dict get $o cell] $kit $corner {}]]
    # A cell with the kit's clock pin is a flip-flop (lib/liberty/seq.tcl).
    if {[cibra::seq::sequential $kit [cibra::deck::cell $kit $netlist [dict get $o cell]]]} {
        set cell [lindex [cibra::seq::cellsets $spec liberty] 0]
    } else {
        set cell [lindex [cellsets $spec liberty] 0]
    }
    set lib [dict get $o library]
    if {$lib eq ""} { set lib cibra_$corner }
    cibra::liberty::write $out $lib $kit $corner [list $cell]
    puts "wrote $out"
    return 0
}

# An output file path, checked before any simulation: its folder exists and
# is writable, and the path is no folder.
proc cibra::char::Outfile {file} {
    set dir [file dirname [file normalize $file]]
    if {[file isdirectory $file]} {
        cibra::report::raise BADVALUE "-o $file is a folder, not a file"
    }
    if {![file isdirectory $dir]} {
        cibra::report::raise NOFILE "-o $file: folder $dir does not exist"
    }
    if {![file writable $dir] || ([file exists $file] && ![file writable $file])} {
        cibra::report::raise NOFILE "-o $file is not writable"
    }
    return $file
}

# The input_net_transition index values (SI): the same for every cell, but
# at a reduced supply, where the largest is tmax (spec supply_grid), the
# span the same, and the count n (supply_grid_points).
proc cibra::char::slews {{tmax {}} {n {}}} {
    set lo [cibra::spec::get slew_min]
    set hi [cibra::spec::get slew_max]
    if {$tmax ne ""} {
        set lo [expr {$lo * $tmax / $hi}]
        set hi $tmax
    }
    if {$n eq ""} { set n [cibra::spec::get grid_points] }
    return [cibra::spec::geometric $lo $hi $n]
}

# A positive number rounded to two significant digits.
proc cibra::char::Round2 {x} {
    set e [expr {floor(log10($x)) - 1}]
    return [expr {round($x / pow(10, $e)) * pow(10, $e)}]
}

# The total_output_net_capacitance index values (SI) of a cell whose weakest
# drive current is idrive at supply vdd (spec load_rule): the largest load
# is the one idrive swings through VDD in max_transition (slew_max, or
# tmax at a reduced supply), rounded to two significant digits; the
# smallest is load_span times smaller; n points (grid_points unless given).
proc cibra::char::loads {idrive vdd {tmax {}} {n {}}} {
    if {$tmax eq ""} { set tmax [cibra::spec::get slew_max] }
    if {$n eq ""} { set n [cibra::spec::get grid_points] }
    set max [Round2 [expr {$idrive * $tmax / $vdd}]]
    set min [expr {$max / [cibra::spec::get load_span]}]
    return [cibra::spec::geometric $min $max $n]
}

# The grid of a cell: {slews loads}.  With ref, the weakest drive current
# and supply {idrive vdd} of the cell at its reference corner (reference),
# the grid of a reduced supply (spec supply_grid): max_transition is
# slew_max stretched by the time the drive takes to swing a load through
# VDD (C x VDD / idrive) against that time at the reference, to two
# significant digits, and both indexes have supply_grid_points values; no
# stretch where that time is not longer.
proc cibra::char::grid {idrive vdd {ref {}}} {
    if {$ref ne ""} {
        lassign $ref iref vref
        set r [expr {($vdd / $idrive) / ($vref / $iref)}]
        if {$r > 1} {
            set tmax [Round2 [expr {[cibra::spec::get slew_max] * $r}]]
            set n [cibra::spec::get supply_grid_points]
            return [list [slews $tmax $n] [loads $idrive $vdd $tmax $n]]
        }
    }
    return [list [slews] [loads $idrive $vdd]]
}

# The corner whose drive a reduced corner's grid is stretched against (spec
# supply_grid): the same process and temperature at the kit's vdd_nominal,
# for a corner below it that the kit ships no Liberty for; "" for any
# other corner (its grid is the nominal rule's, as the shipped tables').
proc cibra::char::reference {kit corner} {
    if {[cibra::kit::shipped $kit $corner]} { return "" }
    set c [cibra::kit::corner $corner $kit]
    set vnom [cibra::kit::vddnominal $kit]
    if {[dict get $c vdd] >= $vnom - 1e-9} { return "" }
    return [cibra::kit::cornername $kit [dict get $c process] [dict get $c temp] $vnom]
}

# The DC session of a cell: truth table, leakage and drive.
#   truth NETLIST CELL KIT CORNER -> dict
#     sub inputs outputs vdd dir
#     table   {k -> {out -> 0|1}}
#     idd     {k -> A}  (supply current, per input combination k)
#     igs     {k -> A}  (ground current)
#     iin     {k -> {A ...}}  (each input's current into the cell, per
#             input combination, where the kit has gate_current; else empty)
#     drive   {out -> {pull_up A pull_down A}}  (weakest over the states)
#     idrive  the weakest of them all (A)
#     margins the DC noise margins (cibra::margin::collect)
# truthjob plans the session (a runner job and what collecting needs),
# truthcollect reads its output.
proc cibra::char::truth {netlist cellname kit corner} {
    set plan [truthjob $netlist $cellname $kit $corner]
    return [truthcollect $plan {*}[cibra::runner::run {*}[dict get $plan job]]]
}

proc cibra::char::truthjob {netlist cellname kit corner} {
    set sub [cibra::deck::cell $kit $netlist $cellname]
    set inputs [dict get $sub roles inputs]
    set outputs [dict get $sub roles outputs]
    set vdd [dict get [cibra::kit::corner $corner $kit] vdd]
    set deck [cibra::deck::celldeck $kit $corner $sub dc]
    set pins [cibra::kit::gatecurrent $kit]
    set control [cibra::control::script [join [list [cibra::control::dc $inputs $outputs $vdd 1 {} {} $pins] \
        [cibra::margin::control $inputs $outputs $vdd]] \n]]
    return [dict create sub $sub vdd $vdd corner $corner pins $pins job [list dc_[dict get $sub name] $deck $control \
        [dict create cell [dict get $sub name] corner $corner kit $kit models [cibra::kit::modelset $kit] purpose dc]]]
}

proc cibra::char::truthcollect {plan dir text} {
    set sub [dict get $plan sub]
    set vdd [dict get $plan vdd]
    set inputs [dict get $sub roles inputs]
    set outputs [dict get $sub roles outputs]
    set pins [expr {[dict exists $plan pins] && [dict get $plan pins]}]
    set v [cibra::measure::collect $dir $text [concat [cibra::control::dcnames $inputs $outputs 1 {} $pins] \
        [cibra::margin::names $inputs $outputs]]]
    set margin [cibra::spec::get logic_margin]
    set table [dict create]
    set idd [dict create]
    set igs [dict create]
    set iin [dict create]
    set drive [dict create]
    for {set k 0} {$k < (1 << [llength $inputs])} {incr k} {
        dict set idd $k [dict get $v [cibra::measure::name idd VDD c$k]]
        dict set igs $k [dict get $v [cibra::measure::name igs GND c$k]]
        if {$pins} {
            dict set iin $k [lmap pin $inputs {dict get $v [cibra::measure::name iin $pin c$k]}]
        }
        foreach out $outputs {
            set level [dict get $v [cibra::measure::name dcout $out c$k]]
            # A level within logic_margin of neither rail is no logic value.
            if {$level > (1 - $margin) * $vdd} {
                set bit 1
            } elseif {$level < $margin * $vdd} {
                set bit 0
            } else {
                cibra::report::raise BADNETLIST "[dict get $sub name]: output $out rests at $level V for input combination $k"
            }
            dict set table $k $out $bit
            set net [expr {$bit ? "pull_up" : "pull_down"}]
            set i [dict get $v [cibra::measure::name drive $out c$k]]
            if {![dict exists $drive $out $net] || $i < [dict get $drive $out $net]} {
                dict set drive $out $net $i
            }
        }
    }
    set idrive {}
    dict for {out nets} $drive {
        foreach net {pull_up pull_down} {
            if {![dict exists $nets $net]} {
                cibra::report::raise BADNETLIST "[dict get $sub name]: output $out is never [expr {$net eq "pull_up" ? 1 : 0}]: no $net network to characterise"
            }
            set i [dict get $nets $net]
            if {$idrive eq "" || $i < $idrive} { set idrive $i }
        }
    }
    set margins [cibra::margin::collect [dict get [cibra::measure::parse $text $dir] values] $v \
        $table $inputs $outputs $vdd]
    cibra::margin::check [dict get $sub name] [dict get $plan corner] $vdd $margins
    return [dict create sub $sub inputs $inputs outputs $outputs table $table \
        idd $idd igs $igs iin $iin drive $drive idrive $idrive vdd $vdd dir $dir margins $margins]
}

# Arcs: for each input and output, every setting of the side inputs that
# lets the input steer the output, with the sense it gives (settings: a
# list of {sides SENSE}).  The arc's sense is the one all settings share,
# non_unate where they differ; the arc is characterised at its first
# setting (sides).  The settings are cibra::logic::sensitising's.
proc cibra::char::arcs {truth} {
    set arcs {}
    dict for {out pins} [cibra::logic::sensitising [dict get $truth table] [dict get $truth inputs] [dict get $truth outputs]] {
        dict for {pin settings} $pins {
            set senses [lsort -unique [lmap s $settings {lindex $s 1}]]
            lappend arcs [dict create from $pin to $out sides [lindex $settings 0 0] \
                sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}] \
                settings $settings]
        }
    }
    return $arcs
}

# Characterise: returns a cell dict for the Liberty writer:
#   name inputs outputs function{out} pins{pin -> {rise_capacitance fall_capacitance}}
#   arcs {list of {from to sense sides settings tables{quantity -> rows (SI)}}}
#   leakage {list of {when W}} cell_leakage_power W  drive idrive
#   index_1 index_2 (SI) netlist
proc cibra::char::characterise {netlist cellname kit corner} {
    return [lindex [cellset [list [list $netlist $cellname]] $kit $corner] 0]
}

# Characterise a set of cells (a list of {netlist cellname}): the DC
# sessions of all side by side, then the sweep sessions of all side by
# side.  Returns the cell dicts in the same order.
proc cibra::char::cellset {cells kit corner} {
    return [cellsets [lmap c $cells {list {*}$c $kit $corner {}}]]
}

# Characterise cells at their own corners and model libraries: a list of
# {netlist cellname kit corner models} (models "" the kit's default), all
# DC sessions side by side (with, for a reduced corner, the cell's DC
# session at its reference corner: reference), then all sweep sessions.
# Each deck is made with its model library in use (cibra::kit::withmodels).
# With a tag, a progress line on stderr as each of the two rounds starts.
proc cibra::char::cellsets {specs {tag {}}} {
    set plans {}
    set refs {}
    foreach s $specs {
        lassign $s netlist cellname kit corner models
        lappend plans [cibra::kit::withmodels $kit $models {truthjob $netlist $cellname $kit $corner}]
        set ref [reference $kit $corner]
        if {$ref ne ""} {
            lappend refs [llength $plans]
            lappend plans [cibra::kit::withmodels $kit $models {truthjob $netlist $cellname $kit $ref}]
        } else {
            lappend refs {}
        }
    }
    set n [llength $specs]
    if {$tag ne ""} { cibra::report::progress $tag 1 2 "one DC session per cell ($n): truth table, leakage, drive, noise margins" }
    set all [lmap p $plans r [cibra::runner::batch [lmap p $plans {dict get $p job}]] {
        truthcollect $p {*}$r
    }]
    set sweeps {}
    set i 0
    foreach s $specs r $refs {
        lassign $s netlist cellname kit corner models
        set t [lindex $all $i]
        incr i
        set ref {}
        if {$r ne ""} {
            set rt [lindex $all $i]
            incr i
            set ref [list [dict get $rt idrive] [dict get $rt vdd]]
        }
        lappend sweeps [list $t $ref]
    }
    if {$tag ne ""} { cibra::report::progress $tag 2 2 "one sweep session per cell ($n): every arc over the grid, pin capacitance, internal power" }
    return [Sweeps $specs $sweeps]
}

# The sweep sessions of cells (SPECS as cellsets takes them, SWEEPS their
# {truth ref}), side by side.  A session whose output misses a measure
# (MEASFAIL: an edge that did not cross its thresholds before the next)
# is run again with its settling time stretched twice as long, at most
# spec sweep_retries times (a count); the others are collected as they
# are.  Returns the cell dicts in SPECS' order.
proc cibra::char::Sweeps {specs sweeps} {
    set out [lrepeat [llength $specs] {}]
    set stretch [lrepeat [llength $specs] 1]
    set todo [lsearch -all $specs *]
    set retries [cibra::spec::get sweep_retries]
    for {set round 0} {[llength $todo]} {incr round} {
        set plans [lmap i $todo {
            lassign [lindex $specs $i] netlist cellname kit corner models
            lassign [lindex $sweeps $i] t ref
            cibra::kit::withmodels $kit $models {SweepJob $t $kit $corner [cibra::liberty::kitheader $kit $corner] $ref [lindex $stretch $i]}
        }]
        set next {}
        foreach i $todo p $plans r [cibra::runner::batch [lmap p $plans {dict get $p job}]] {
            lassign [lindex $specs $i] netlist cellname kit corner
            if {[catch {SweepCollect $p {*}$r [cibra::liberty::kitheader $kit $corner]} c opts]} {
                if {[lindex [dict get $opts -errorcode] 1] ne "MEASFAIL" || $round >= $retries} { return -options $opts $c }
                lset stretch $i [expr {2 * [lindex $stretch $i]}]
                lappend next $i
                continue
            }
            lset out $i $c
        }
        set todo $next
    }
    return $out
}

# Plan the sweep session of a cell from its DC session's result (and at a
# reduced corner its reference's drive, ref {idrive vdd}: grid); the
# settling time's fixed part stretched STRETCH times more (Sweeps).
proc cibra::char::SweepJob {truth kit corner header {ref {}} {stretch 1}} {
    set vdd [dict get $truth vdd]
    set sub [dict get $truth sub]
    set name [dict get $sub name]
    set arcs [arcs $truth]
    set idrive [dict get $truth idrive]
    lassign [grid $idrive $vdd $ref] slews loads
    set scale [expr {[lindex $slews end] / [cibra::spec::get slew_max]}]
    if {$stretch != 1} { set scale [expr {$scale * $stretch}] }
    foreach arc $arcs {
        if {[dict get $arc sense] eq "non_unate"} {
            cibra::report::raise BADNETLIST "$name: arc [dict get $arc from] -> [dict get $arc to] is non_unate; Cibra characterises unate arcs only"
        }
    }
    # Every input steers an output; its capacitance is measured with the
    # side inputs of its first arc.
    set first [dict create]
    foreach arc $arcs {
        if {![dict exists $first [dict get $arc from]]} { dict set first [dict get $arc from] $arc }
    }
    foreach pin [dict get $truth inputs] {
        if {![dict exists $first $pin]} {
            cibra::report::raise BADNETLIST "$name: input $pin steers no output"
        }
    }
    # One session: every arc's sweep, then every pin's capacitance.
    set body {}
    foreach arc $arcs {
        lappend body [cibra::control::arcsweep $arc $slews $loads $header $vdd $idrive $scale]
    }
    set mid [lindex $slews [expr {[llength $slews] / 2}]]
    foreach pin [dict get $truth inputs] {
        lappend body [cibra::control::pincap [dict get $first $pin] [list $mid] [lindex $loads 0] $header $vdd $idrive $scale]
    }
    # Input pins' internal power where they switch without an output.
    set quiet [cibra::logic::quiet [dict get $truth table] [dict get $truth inputs] [dict get $truth outputs]]
    dict for {pin sides} $quiet {
        lappend body [cibra::control::pinpower $pin $sides [lindex [dict get $truth outputs] 0] $slews [lindex $loads 0] $header $vdd $idrive s $scale]
    }
    set deck [cibra::deck::celldeck $kit $corner $sub sweep]
    set job [list sweep_$name $deck [cibra::control::script [join $body \n]] \
        [dict create cell $name corner $corner kit $kit models [cibra::kit::modelset $kit] purpose sweep \
             arcs [lmap a $arcs {dict remove $a settings}] index_1 $slews index_2 $loads]]
    return [dict create truth $truth arcs $arcs slews $slews loads $loads quiet $quiet \
        area [dict get [cibra::area::rule $kit $sub] area] job $job]
}

# Internal energy of an edge (Liberty's rise_power/fall_power): the energy
# the supply delivers over it (charge q as ngspice's i(vdd) integrates it,
# negative when the supply delivers) less the energy that charges the load
# c, c x VDD^2 / 2 (spec internal_power).
proc cibra::char::internal {q vdd c} {
    return [expr {-$q * $vdd - $c * $vdd * $vdd / 2.0}]
}

proc cibra::char::SweepCollect {plan dir text header} {
    set truth [dict get $plan truth]
    set ns [llength [dict get $plan slews]]
    set nl [llength [dict get $plan loads]]
    set vdd [dict get $truth vdd]
    set sub [dict get $truth sub]
    set names {}
    foreach arc [dict get $plan arcs] { lappend names {*}[cibra::control::arcnames $arc $ns $nl] }
    foreach pin [dict get $truth inputs] {
        lappend names [cibra::measure::name qin_rise $pin c0] [cibra::measure::name qin_fall $pin c0]
    }
    dict for {pin sides} [dict get $plan quiet] {
        lappend names {*}[cibra::control::pinpowernames $pin $ns]
    }
    set v [cibra::measure::collect $dir $text $names]
    set arcout [lmap arc [dict get $plan arcs] {
        set tables [Tables $arc $v [dict get $plan loads] $ns $vdd $header]
        Monotone [dict get $sub name] $arc $tables $dir [dict get $plan slews]
        dict merge $arc [dict create tables $tables]
    }]
    set functions [dict create]
    foreach out [dict get $truth outputs] {
        dict set functions $out [cibra::logic::function [dict get $truth inputs] [dict get $truth table] $out]
    }
    # Leakage power per input state (supply current x VDD) and its mean.
    set leakage {}
    set sum 0.0
    dict for {k i} [dict get $truth idd] {
        set p [expr {$i * $vdd}]
        lappend leakage [list [cibra::logic::when [dict get $truth inputs] $k] $p]
        set sum [expr {$sum + $p}]
    }
    return [dict create name [dict get $sub name] inputs [dict get $truth inputs] outputs [dict get $truth outputs] \
        function $functions pins [Pins $plan $v $ns $vdd] arcs $arcout index_1 [dict get $plan slews] \
        index_2 [dict get $plan loads] area [dict get $plan area] \
        leakage $leakage cell_leakage_power [expr {$sum / [dict size [dict get $truth idd]]}] \
        drive [dict get $truth drive] idrive [dict get $truth idrive] netlist [file normalize [dict get $sub file]] \
        runs [list [dict get $truth dir] $dir]]
}

# The input pins of a swept cell: rise/fall capacitance (the charge into
# the pin over its swing, per volt) and, where the pin switches without an
# output, its internal power per input_net_transition.
proc cibra::char::Pins {plan v ns vdd} {
    set pins [dict create]
    foreach pin [dict get $plan truth inputs] {
        dict set pins $pin [dict create \
            rise_capacitance [expr {abs([dict get $v [cibra::measure::name qin_rise $pin c0]]) / $vdd}] \
            fall_capacitance [expr {abs([dict get $v [cibra::measure::name qin_fall $pin c0]]) / $vdd}]]
        if {![dict exists $plan quiet $pin]} continue
        foreach edge {rise fall} {
            set e {}
            for {set i 0} {$i < $ns} {incr i} {
                lappend e [internal [dict get $v [cibra::measure::name supply_charge_$edge $pin s$i]] $vdd 0.0]
            }
            dict set pins $pin internal ${edge}_power $e
        }
        dict set pins $pin internal sides [dict get $plan quiet $pin]
    }
    return $pins
}

# Delay and transition grow with load (physics: a larger load takes longer
# to swing): in every row of the four timing tables of an arc each value is
# at least the one before it; NOTMONOTONE naming the table and point if not.
# With the rows' input_net_transition values (slews), a transition may
# fall with load where it is shorter than the row's input_net_transition:
# there the output follows its slower input through the cell's gain, and a
# later output meets the input steeper.  Measured: cibra_buf_1 at
# 0.45 V (tt, 25 C), input_net_transition 6.25 us, rise_transition 422.9,
# 423.1, 419.8, 417.3 ns over the four smallest loads, and 421.7, 421.6,
# 418.7, 415.6 ns with a ten times smaller time step.
proc cibra::char::Monotone {cell arc tables dir {slews {}}} {
    set where [dict get $arc from]_to_[dict get $arc to]
    foreach q {cell_rise cell_fall rise_transition fall_transition} {
        set i 0
        foreach row [dict get $tables $q] {
            for {set j 1} {$j < [llength $row]} {incr j} {
                if {[string match *_transition $q] && [llength $slews] && [lindex $row $j] < [lindex $slews $i]} continue
                if {[lindex $row $j] < [lindex $row $j-1]} {
                    cibra::report::raise NOTMONOTONE "$cell $where $q falls with load at s$i l$j: [lindex $row $j] s after [lindex $row $j-1] s at l[expr {$j - 1}] (run folder $dir)"
                }
            }
            incr i
        }
    }
}

# The tables of one swept arc (SI): the four timing tables (transitions
# over the slew derate) and rise_power/fall_power.
proc cibra::char::Tables {arc v loads ns vdd header} {
    set where [dict get $arc from]_to_[dict get $arc to]
    set tables [dict create]
    foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set m {}
        for {set i 0} {$i < $ns} {incr i} {
            set row {}
            set j 0
            foreach load $loads {
                if {[string match *_power $q]} {
                    set q0 supply_charge_[string range $q 0 end-6]
                    set value [internal [dict get $v [cibra::measure::name $q0 $where s${i}_l$j]] $vdd $load]
                } else {
                    set value [dict get $v [cibra::measure::name $q $where s${i}_l$j]]
                }
                if {[string match *_transition $q]} {
                    set value [expr {$value / [dict get $header slew_derate_from_library]}]
                }
                lappend row $value
                incr j
            }
            lappend m $row
        }
        dict set tables $q $m
    }
    return $tables
}
