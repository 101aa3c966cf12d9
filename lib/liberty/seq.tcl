# seq.tcl -- characterises a flip-flop (a cell with the kit's clock pin)
# into a Liberty cell dict, in two ngspice sessions on the cell's deck
# (decks/cell.sp, PWL inputs; control pieces in lib/core/seqcontrol.tcl):
#   1. state  every state {CLK D Q} held (its leakage, Q's level checked)
#             and Q's drive (pull-up, pull-down at |Vgs| = |Vds| = VDD):
#             no DC point holds a latch's state, so these are transients
#   2. sweep  the rising_edge arc CLK -> Q (cell_rise, cell_fall,
#             rise_transition, fall_transition over the clock's
#             input_net_transition x Q's total_output_net_capacitance), the
#             pins' capacitance, setup_rising and hold_rising of D (rise_
#             and fall_constraint over the clock's and D's transition) and
#             min_pulse_width of CLK high and low, each point a bisection
#             inside the session (cibra::seqcontrol::bisect)
# The flip-flop is positive-edge, D to Q (Liberty ff (IQ, IQN), next_state
# D, clocked_on CLK): the netlist's pins name the clock (the kit's clock
# pin), the data input and Q.

namespace eval cibra::seq {}

# 1 when a subcircuit dict (cibra::deck::cell) has the kit's clock pin.
proc cibra::seq::sequential {kit sub} {
    set pins [cibra::kit::pins $kit]
    if {![dict exists $pins clocks]} { return 0 }
    set clocks [dict get $pins clocks]
    foreach p [dict get $sub roles inputs] {
        if {[string toupper $p] in $clocks} { return 1 }
    }
    return 0
}

# The cell's pins checked: inputs CLK and D, output Q.
proc cibra::seq::Check {sub} {
    set in [lsort [lmap p [dict get $sub roles inputs] {string toupper $p}]]
    set out [lmap p [dict get $sub roles outputs] {string toupper $p}]
    if {$in ne {CLK D} || $out ne {Q}} {
        cibra::report::raise BADNETLIST "[dict get $sub name]: a flip-flop needs inputs CLK and D and output Q (has inputs $in, outputs $out)"
    }
}

# The constraint index (SI): dff_constraint_points from slew_min to
# slew_max, evenly spaced in the square root of the slew (spec
# dff_constraint_points); the same for the clock and D.
proc cibra::seq::cindex {} {
    set a [expr {sqrt([cibra::spec::get slew_min])}]
    set b [expr {sqrt([cibra::spec::get slew_max])}]
    set n [cibra::spec::get dff_constraint_points]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        lappend out [expr {$k == $n - 1 ? [cibra::spec::get slew_max] : $k == 0 ? [cibra::spec::get slew_min] : pow($a + $k * ($b - $a) / ($n - 1), 2)}]
    }
    return $out
}

# The constraints: {timing_type table v2 kind}: the level edge 2 takes
# (v2) and the run kind of each table.  setup: D's edge before the clock
# is the table's (rise: D rises, Q rises); hold: D's edge after the clock
# is (rise: D rises back, so the clock took 0: Q falls).
proc cibra::seq::constraints {} {
    return {
        {setup_rising rise_constraint 1 setup} {setup_rising fall_constraint 0 setup}
        {hold_rising rise_constraint 0 hold} {hold_rising fall_constraint 1 hold}
    }
}

# min_pulse_width: {table kind}: rise_constraint the high pulse, fall the
# low one; each the larger over Q rising and falling.
proc cibra::seq::pulses {} {
    return {{rise_constraint pulse_high} {fall_constraint pulse_low}}
}

# Where a bisection's measures go: the timing type and table.
proc cibra::seq::Where {type table {v2 {}}} {
    set w ${type}_[string map {_constraint {}} $table]
    if {$v2 ne ""} { append w _u$v2 }
    return $w
}

# The state session's plan (a runner job and what collecting needs).
proc cibra::seq::statejob {netlist cellname kit corner} {
    set sub [cibra::deck::cell $kit $netlist $cellname]
    Check $sub
    set vdd [dict get [cibra::kit::corner $corner $kit] vdd]
    set th [cibra::control::Thresholds [cibra::liberty::kitheader $kit $corner] $vdd]
    set r [cibra::control::Ramp $th [cibra::spec::get slew_min]]
    lassign [cibra::seqcontrol::states $vdd $r $r] lines names
    set deck [cibra::deck::celldeck $kit $corner $sub seqstate]
    return [dict create sub $sub vdd $vdd corner $corner names $names job [list state_[dict get $sub name] $deck \
        [cibra::control::script [join $lines \n]] [dict create cell [dict get $sub name] corner $corner kit $kit \
        models [cibra::kit::modelset $kit] purpose seqstate]]]
}

# The Liberty when of state k (clk + 2 d + 4 q).
proc cibra::seq::when {k} {
    set parts {}
    foreach pin {CLK D Q} bit {0 1 2} {
        lappend parts [expr {(($k >> $bit) & 1) ? $pin : "!$pin"}]
    }
    return [join $parts &]
}

# Collect the state session: leakage per state (each state's Q checked at
# its rail), drive, idrive.
proc cibra::seq::statecollect {plan dir text} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set vdd [dict get $plan vdd]
    set m [cibra::spec::get logic_margin]
    set leakage {}
    set sum 0.0
    for {set k 0} {$k < 8} {incr k} {
        set q [dict get $v [cibra::measure::name qlevel Q c$k]]
        set want [expr {($k >> 2) & 1}]
        if {($want && $q < (1 - $m) * $vdd) || (!$want && $q > $m * $vdd)} {
            cibra::report::raise BADNETLIST "[dict get $plan sub name]: state [when $k] does not hold: Q rests at $q V (run folder $dir)"
        }
        set p [expr {-[dict get $v [cibra::measure::name leak VDD c$k]] * $vdd}]
        lappend leakage [list [when $k] $p]
        set sum [expr {$sum + $p}]
    }
    set up [expr {abs([dict get $v [cibra::measure::name drive Q u1]])}]
    set down [expr {abs([dict get $v [cibra::measure::name drive Q u0]])}]
    return [dict create sub [dict get $plan sub] vdd $vdd leakage $leakage cell_leakage_power [expr {$sum / 8}] \
        drive [dict create Q [dict create pull_up $up pull_down $down]] idrive [expr {min($up, $down)}] dir $dir]
}

# The sweep session's plan from the state session's result.
proc cibra::seq::sweepjob {state kit corner header} {
    set vdd [dict get $state vdd]
    set sub [dict get $state sub]
    set th [cibra::control::Thresholds $header $vdd]
    set idrive [dict get $state idrive]
    set slews [cibra::char::slews]
    set loads [cibra::char::loads $idrive $vdd]
    set cidx [cindex]
    set rmin [cibra::control::Ramp $th [cibra::spec::get slew_min]]
    set body {}
    set names {}
    # The rising_edge arc over the clock's slew and Q's load.
    set i 0
    foreach s $slews {
        set j 0
        foreach load $loads {
            set extra [expr {[cibra::spec::get settle_charge] * $load * $vdd / $idrive + [cibra::spec::get settle_fixed]}]
            lassign [cibra::seqcontrol::cq [cibra::control::Ramp $th $s] $rmin $extra $vdd $th s${i}_l$j] l n
            lappend body "alter [cibra::deck::net cl Q] = [cibra::deck::num $load]" {*}$l
            lappend names {*}$n
            incr j
        }
        incr i
    }
    set mid [lindex $slews [expr {[llength $slews] / 2}]]
    lassign [cibra::seqcontrol::pincaps $vdd [cibra::control::Ramp $th $mid]] l n
    lappend body {*}$l
    lappend names {*}$n
    # The constraints, at the grid's smallest load.
    lappend body "alter [cibra::deck::net cl Q] = [cibra::deck::num [lindex $loads 0]]"
    lassign [Bisections $cidx $th $vdd] l n
    lappend body {*}$l
    lappend names {*}$n
    set deck [cibra::deck::celldeck $kit $corner $sub seq]
    set name [dict get $sub name]
    return [dict create state $state slews $slews loads $loads cindex $cidx names $names \
        area [dict get [cibra::area::rule $kit $sub] area] \
        job [list seq_$name $deck [cibra::control::script [join $body \n]] \
            [dict create cell $name corner $corner kit $kit models [cibra::kit::modelset $kit] purpose seq \
                 index_1 $slews index_2 $loads cindex $cidx]]]
}

# The bisections of every constraint table point (CLK slew i, D slew j:
# point c{i}_d{j}) and min_pulse_width point (c{i}, Q rising and falling).
proc cibra::seq::Bisections {cidx th vdd} {
    set lines {}
    set names {}
    set i 0
    foreach sc $cidx {
        set rc [cibra::control::Ramp $th $sc]
        set j 0
        foreach sd $cidx {
            set rd [cibra::control::Ramp $th $sd]
            set b [cibra::seqcontrol::bound $rc $rd]
            foreach c [constraints] {
                lassign $c type table v2 kind
                lassign [cibra::seqcontrol::bisect [cibra::seqcontrol::waves $kind $v2 $rc $rd $b] $v2 \
                    [expr {-$b}] $b $vdd $th [Where $type $table] c${i}_d$j] l n
                lappend lines {*}$l
                lappend names {*}$n
            }
            incr j
        }
        lassign [Pulselines $rc [cibra::control::Ramp $th [lindex $cidx 0]] $th $vdd c$i] l n
        lappend lines {*}$l
        lappend names {*}$n
        incr i
    }
    return [list $lines $names]
}

# The min_pulse_width bisections at clock ramp rc (D's ramp rd): high and
# low pulse, Q rising and falling; the lower end a pulse of no width (its
# edges touch VDD/2, cibra::seqcontrol::Pulse).
proc cibra::seq::Pulselines {rc rd th vdd point} {
    set lines {}
    set names {}
    set b [cibra::seqcontrol::bound $rc $rd]
    foreach p [pulses] {
        lassign $p table kind
        foreach v2 {1 0} {
            lassign [cibra::seqcontrol::bisect [cibra::seqcontrol::waves $kind $v2 $rc $rd $b] $v2 \
                0 $b $vdd $th [Where min_pulse_width $table $v2] $point] l n
            lappend lines {*}$l
            lappend names {*}$n
        }
    }
    return [list $lines $names]
}

# The result of one bisection (bisect's values v at WHERE and POINT): the
# smallest passing x (its upper end), checked: the upper end passed, the
# lower end failed, the bracket under dff_bisect_step.
proc cibra::seq::result {v where point dir} {
    foreach q {hi_ok lo_ok bisect_lo bisect_hi settled_cq} {
        set $q [dict get $v [cibra::measure::name $q $where $point]]
    }
    if {$hi_ok < 0.5} {
        cibra::report::raise BRACKET "$where at $point: the bracket's upper end fails (run folder $dir)"
    }
    if {$lo_ok > 0.5} {
        cibra::report::raise BRACKET "$where at $point: the bracket's lower end passes (run folder $dir)"
    }
    if {$bisect_hi - $bisect_lo >= [cibra::spec::get dff_bisect_step]} {
        cibra::report::raise NOCONV [format "bisection %s at %s did not converge: bracket \[%.6g, %.6g\] s, bound %.3g s" \
            $where $point $bisect_lo $bisect_hi [cibra::spec::get dff_bisect_step]]
    }
    return $bisect_hi
}

# Names of one bisection's values (as cibra::seqcontrol::bisect prints).
proc cibra::seq::Bnames {where point} {
    return [lmap q {settled_cq hi_ok lo_ok bisect_lo bisect_hi} {cibra::measure::name $q $where $point}]
}

# Collect the sweep session into the cell dict of the Liberty writer.
proc cibra::seq::sweepcollect {plan dir text header} {
    set state [dict get $plan state]
    set vdd [dict get $state vdd]
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set derate [dict get $header slew_derate_from_library]
    set tables [dict create]
    foreach q {cell_rise cell_fall rise_transition fall_transition} {
        set rows {}
        for {set i 0} {$i < [llength [dict get $plan slews]]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength [dict get $plan loads]]} {incr j} {
                set x [dict get $v [cibra::measure::name $q CLK_to_Q s${i}_l$j]]
                if {[string match *_transition $q]} { set x [expr {$x / $derate}] }
                lappend row $x
            }
            lappend rows $row
        }
        dict set tables $q $rows
    }
    set arc [dict create from CLK to Q sense non_unate type rising_edge tables $tables]
    set n [llength [dict get $plan cindex]]
    set cons {}
    foreach type {setup_rising hold_rising} {
        set t [dict create]
        foreach c [constraints] {
            lassign $c ctype table
            if {$ctype ne $type} continue
            dict set t $table [lmap i [Seq $n] {lmap j [Seq $n] {result $v [Where $type $table] c${i}_d$j $dir}}]
        }
        lappend cons [dict create pin D related CLK type $type tables $t]
    }
    set t [dict create]
    foreach p [pulses] {
        lassign $p table
        dict set t $table [lmap i [Seq $n] {
            tcl::mathfunc::max {*}[lmap v2 {1 0} {result $v [Where min_pulse_width $table $v2] c$i $dir}]
        }]
    }
    lappend cons [dict create pin CLK related CLK type min_pulse_width tables $t]
    set pins [dict create]
    foreach pin {CLK D} {
        foreach edge {rise fall} {
            dict set pins $pin ${edge}_capacitance [expr {abs([dict get $v [cibra::measure::name qin_$edge $pin c0]]) / $vdd}]
        }
    }
    set sub [dict get $state sub]
    return [dict create name [dict get $sub name] inputs {CLK D} outputs {Q} function {Q IQ} \
        ff {IQ IQN next_state D clocked_on CLK} clock CLK pins $pins arcs [list $arc] constraints $cons \
        index_1 [dict get $plan slews] index_2 [dict get $plan loads] cindex [dict get $plan cindex] \
        area [dict get $plan area] leakage [dict get $state leakage] \
        cell_leakage_power [dict get $state cell_leakage_power] drive [dict get $state drive] \
        idrive [dict get $state idrive] netlist [file normalize [dict get $sub file]] runs [list [dict get $state dir] $dir]]
}

proc cibra::seq::Seq {n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $i }
    return $out
}

# Characterise flip-flops: a list of {netlist cellname kit corner models}
# (as cibra::char::cellsets), the state sessions side by side, then the
# sweep sessions.  With a tag, progress lines.
proc cibra::seq::cellsets {specs {tag {}}} {
    set plans [lmap s $specs {
        lassign $s netlist cellname kit corner models
        cibra::kit::withmodels $kit $models {statejob $netlist $cellname $kit $corner}
    }]
    if {$tag ne ""} { cibra::report::progress $tag 1 2 "one state session per flip-flop ([llength $specs]): leakage per state, drive" }
    set states [lmap p $plans r [cibra::runner::batch [lmap p $plans {dict get $p job}]] {
        statecollect $p {*}$r
    }]
    set sweeps [lmap s $specs st $states {
        lassign $s netlist cellname kit corner models
        cibra::kit::withmodels $kit $models {sweepjob $st $kit $corner [cibra::liberty::kitheader $kit $corner]}
    }]
    if {$tag ne ""} { cibra::report::progress $tag 2 2 "one sweep session per flip-flop ([llength $specs]): clock-to-Q, pin capacitance, setup, hold and min_pulse_width by bisection" }
    return [lmap s $specs p $sweeps r [cibra::runner::batch [lmap p $sweeps {dict get $p job}]] {
        lassign $s netlist cellname kit corner
        sweepcollect $p {*}$r [cibra::liberty::kitheader $kit $corner]
    }]
}
