# seqverify.tcl -- a flip-flop's Liberty entries against fresh
# transistor-level runs (cibra verify calls it for every cell with an ff
# group), one verify session per cell after its state session of
# characterisation (cached where it ran: Q's drive sets the settling of a
# large load):
#   function    ff's next_state and clocked_on and Q's function: Q's level
#               after each clock-to-Q run against what they predict
#   CLK_to_Q    cell_rise cell_fall rise_transition fall_transition of the
#               timing group of timing_type rising_edge (or falling_edge:
#               then run from the falling edge) at points between the index
#               values: 5 % or 2 ps
#   D           setup_rising and hold_rising, rise_constraint and
#               fall_constraint: a fresh bisection at verify_points points
#               between the index values, each within 2 ps (tol_abs)
#   CLK         min_pulse_width rise_constraint (high) and fall_constraint
#               (low) at verify_points points between the index values:
#               5 % or 2 ps
#   pins        rise/fall_capacitance at a ramp the characterisation did
#               not use (5 %); leakage_power per state and
#               cell_leakage_power (5 %), the states set by edges of that ramp
# A table's run is the one its own names call for (a setup table run as a
# setup, a rise_constraint with D rising), so a swapped table fails by value.

namespace eval cibra::seqverify {}

# 1 when a cell group has an ff group.
proc cibra::seqverify::sequential {cellg} {
    return [expr {[llength [cibra::liberty::children $cellg ff]] > 0}]
}

# The timing groups of a pin group PG whose timing_type is one of TYPES.
proc cibra::seqverify::Timings {pg types} {
    return [lmap t [cibra::liberty::children $pg timing] {
        expr {[cibra::liberty::attr $t timing_type] in $types ? $t : [continue]}
    }]
}

# The run of a constraint table: {v2 kind} (cibra::seq::constraints).
proc cibra::seqverify::Run {type table} {
    foreach c [cibra::seq::constraints] {
        lassign $c ctype ctable v2 kind
        if {$ctype eq $type && $ctable eq $table} { return [list $v2 $kind] }
    }
    cibra::report::raise BADLIB "timing_type $type has no $table to verify"
}

# Plan the verify session of flip-flop CELLG (name CELL) from its state
# session's result (state, cibra::seq::statecollect).
proc cibra::seqverify::plan {cellg cell state kit corner vdd header templates units} {
    set ts [dict get $units time]
    set th [cibra::control::Thresholds $header $vdd]
    set idrive [dict get $state idrive]
    set body {}
    set names {}
    set checks {}
    # Q's clock-to-Q arc.
    set q [cibra::liberty::pin $cellg Q]
    set arcs [Timings $q {rising_edge falling_edge}]
    if {[llength $arcs] != 1} {
        cibra::report::raise BADLIB "cell $cell: pin Q has [llength $arcs] timing groups of timing_type rising_edge or falling_edge, not one"
    }
    set t [lindex $arcs 0]
    set tables [dict create]
    foreach qn {cell_rise cell_fall rise_transition fall_transition} {
        set g [cibra::liberty::children $t $qn]
        if {![llength $g]} { cibra::report::raise BADLIB "cell $cell: Q's [cibra::liberty::attr $t timing_type] group has no $qn" }
        dict set tables $qn [cibra::liberty::table [lindex $g 0] $templates]
    }
    set fall [expr {[cibra::liberty::attr $t timing_type] eq "falling_edge"}]
    set i1 [lmap v [dict get $tables cell_rise index_1] {expr {$v * $ts}}]
    set i2 [lmap v [dict get $tables cell_rise index_2] {expr {$v * [dict get $units cap]}}]
    set rmin [cibra::control::Ramp $th [lindex $i1 0]]
    set pts [cibra::verify::points $i1 $i2]
    set k 0
    foreach pt $pts {
        lassign $pt s load
        set extra [expr {[cibra::spec::get settle_charge] * $load * $vdd / $idrive + [cibra::spec::get settle_fixed]}]
        lassign [cibra::seqcontrol::cq [cibra::control::Ramp $th $s] $rmin $extra $vdd $th p$k $fall 1] l n
        lappend body "alter [cibra::deck::net cl Q] = [cibra::deck::num $load]" {*}$l
        lappend names {*}$n
        incr k
    }
    lappend checks [dict create what cq tables $tables pts $pts]
    # Pin capacitance and leakage at a ramp between index values.
    set n [llength $i1]
    set r [cibra::control::Ramp $th [expr {sqrt([lindex $i1 [expr {$n / 2 - 1}]] * [lindex $i1 [expr {$n / 2}]])}]]
    lassign [cibra::seqcontrol::pincaps $vdd $r] l n
    lappend body {*}$l
    lappend names {*}$n
    lassign [cibra::seqcontrol::states $vdd $r $r] l n
    lappend body {*}$l
    lappend names {*}$n
    lappend body "alter [cibra::deck::net cl Q] = [cibra::deck::num [lindex $i2 0]]"
    lassign [Constraintlines $cellg $cell $templates $units $th $vdd] l n c
    lappend body {*}$l
    lappend names {*}$n
    lappend checks {*}$c
    return [dict create cell $cell cellg $cellg checks $checks names $names body $body]
}

# The bisections of every setup_rising and hold_rising table of D and the
# min_pulse_width tables of CLK at verify_points points between their
# index values: {lines names checks}.
proc cibra::seqverify::Constraintlines {cellg cell templates units th vdd} {
    set ts [dict get $units time]
    set nv [cibra::spec::get verify_points]
    set lines {}
    set names {}
    set checks {}
    foreach {pin types} {D {setup_rising hold_rising} CLK {min_pulse_width}} {
        set pg [cibra::liberty::pin $cellg $pin]
        if {$pg eq ""} { cibra::report::raise BADLIB "cell $cell has no pin $pin" }
        foreach type $types {
            set groups [Timings $pg [list $type]]
            if {[llength $groups] != 1} {
                cibra::report::raise BADLIB "cell $cell: pin $pin has [llength $groups] timing groups of timing_type $type, not one"
            }
            foreach table {rise_constraint fall_constraint} {
                set g [cibra::liberty::children [lindex $groups 0] $table]
                if {![llength $g]} { cibra::report::raise BADLIB "cell $cell: pin $pin's $type has no $table" }
                set tbl [cibra::liberty::table [lindex $g 0] $templates]
                set ia [lmap v [dict get $tbl index_1] {expr {$v * $ts}}]
                if {$type eq "min_pulse_width"} {
                    set pts [lrange [lmap a [lrange $ia 0 end-1] b [lrange $ia 1 end] {list [expr {sqrt($a * $b)}]}] 0 $nv-1]
                } else {
                    set ib [lmap v [dict get $tbl index_2] {expr {$v * $ts}}]
                    set pts [lrange [cibra::verify::points $ia $ib] 0 $nv-1]
                }
                set k 0
                foreach pt $pts {
                    lassign [Bisectlines $type $table $pt $th $vdd p$k] l n
                    lappend lines {*}$l
                    lappend names {*}$n
                    incr k
                }
                lappend checks [dict create what constraint pin $pin type $type table $table tbl $tbl pts $pts]
            }
        }
    }
    return [list $lines $names $checks]
}

# The bisections of one point of a constraint table (pt {clock slew, D
# slew}, or {clock slew} for min_pulse_width, whose D ramp is the
# smallest slew's: as characterised).
proc cibra::seqverify::Bisectlines {type table pt th vdd point} {
    set rc [cibra::control::Ramp $th [lindex $pt 0]]
    if {$type eq "min_pulse_width"} {
        set rd [cibra::control::Ramp $th [cibra::spec::get slew_min]]
        set kind [dict get {rise_constraint pulse_high fall_constraint pulse_low} $table]
        set lines {}
        set names {}
        foreach v2 {1 0} {
            lassign [cibra::seqcontrol::bisect [cibra::seqcontrol::waves $kind $v2 $rc $rd [cibra::seqcontrol::bound $rc $rd]] \
                $v2 0 [cibra::seqcontrol::bound $rc $rd] $vdd $th [cibra::seq::Where $type $table $v2] $point] l n
            lappend lines {*}$l
            lappend names {*}$n
        }
        return [list $lines $names]
    }
    set rd [cibra::control::Ramp $th [lindex $pt 1]]
    set b [cibra::seqcontrol::bound $rc $rd]
    lassign [Run $type $table] v2 kind
    return [cibra::seqcontrol::bisect [cibra::seqcontrol::waves $kind $v2 $rc $rd $b] $v2 [expr {-$b}] $b \
        $vdd $th [cibra::seq::Where $type $table] $point]
}

# Judge one flip-flop's verify session: rows as cibra::verify::Row.
proc cibra::seqverify::judge {plan dir text vdd header units} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set cell [dict get $plan cell]
    set rows {}
    foreach c [dict get $plan checks] {
        if {[dict get $c what] eq "cq"} {
            lappend rows {*}[JudgeCq $cell $c $v $header $units]
        } else {
            lappend rows {*}[JudgeConstraint $cell $c $v $dir $units]
        }
    }
    lappend rows {*}[JudgePins $plan $v $vdd $units]
    lappend rows [JudgeFunction $plan $v $vdd]
    return $rows
}

proc cibra::seqverify::JudgeCq {cell c v header units} {
    set rows {}
    set ts [dict get $units time]
    set cs [dict get $units cap]
    foreach q {cell_rise cell_fall rise_transition fall_transition} {
        set gates {}
        set k 0
        foreach pt [dict get $c pts] {
            lassign $pt s load
            set libv [expr {[cibra::liberty::bilinear [dict get $c tables $q] [expr {$s / $ts}] [expr {$load / $cs}]] * $ts}]
            set sim [dict get $v [cibra::measure::name $q CLK_to_Q p$k]]
            if {[string match *_transition $q]} { set sim [expr {$sim / [dict get $header slew_derate_from_library]}] }
            lappend gates [cibra::verify::gate $sim $libv]
            incr k
        }
        lassign [cibra::verify::Worst $gates] verdict err limit
        lappend rows [cibra::verify::Row $cell CLK_to_Q $q $err $limit [llength [dict get $c pts]] $verdict]
    }
    return $rows
}

# A constraint table against its fresh bisections: setup and hold within
# tol_abs alone, min_pulse_width (the larger over Q rising and falling)
# within tol_rel or tol_abs.
proc cibra::seqverify::JudgeConstraint {cell c v dir units} {
    set type [dict get $c type]
    set table [dict get $c table]
    set ts [dict get $units time]
    set gates {}
    set k 0
    foreach pt [dict get $c pts] {
        if {$type eq "min_pulse_width"} {
            set sim [tcl::mathfunc::max {*}[lmap v2 {1 0} {cibra::seq::result $v [cibra::seq::Where $type $table $v2] p$k $dir}]]
            set libv [expr {[cibra::liberty::linear [dict get $c tbl] [expr {[lindex $pt 0] / $ts}]] * $ts}]
            lappend gates [cibra::verify::gate $sim $libv]
        } else {
            set sim [cibra::seq::result $v [cibra::seq::Where $type $table] p$k $dir]
            set libv [expr {[cibra::liberty::bilinear [dict get $c tbl] [expr {[lindex $pt 0] / $ts}] [expr {[lindex $pt 1] / $ts}]] * $ts}]
            lappend gates [cibra::verify::gate $sim $libv 0 [cibra::spec::get tol_abs]]
        }
        incr k
    }
    lassign [cibra::verify::Worst $gates] verdict err limit
    return [list [cibra::verify::Row $cell [dict get $c pin] $type.$table $err $limit [llength [dict get $c pts]] $verdict]]
}

# Pin capacitance (5 %), leakage_power per state and cell_leakage_power
# (5 %) against this session's runs.
proc cibra::seqverify::JudgePins {plan v vdd units} {
    set cell [dict get $plan cell]
    set cellg [dict get $plan cellg]
    set rel [cibra::spec::get tol_rel]
    set rows {}
    foreach pin {CLK D} {
        set pg [cibra::liberty::pin $cellg $pin]
        foreach edge {rise fall} {
            set sim [expr {abs([dict get $v [cibra::measure::name qin_$edge $pin c0]]) / $vdd}]
            set libv [expr {[cibra::liberty::number $pg ${edge}_capacitance [cibra::liberty::attr $pg capacitance]] * [dict get $units cap]}]
            lassign [cibra::verify::gate $sim $libv $rel 0] verdict err limit
            lappend rows [cibra::verify::Row $cell $pin ${edge}_capacitance $err $limit 1 $verdict]
        }
    }
    set ps [dict get $units power]
    set sims {}
    for {set k 0} {$k < 8} {incr k} {
        dict set sims [cibra::seq::when $k] [expr {-[dict get $v [cibra::measure::name leak VDD c$k]] * $vdd}]
    }
    set gates {}
    foreach g [cibra::liberty::children $cellg leakage_power] {
        set when [cibra::liberty::attr $g when]
        if {![dict exists $sims $when]} {
            cibra::report::raise BADLIB "cell $cell: leakage_power when \"$when\" is not a state {CLK D Q} of the flip-flop"
        }
        lappend gates [cibra::verify::gate [dict get $sims $when] [expr {[cibra::liberty::number $g value] * $ps}] $rel 0]
    }
    # The rows' pin: the leakage groups' related_pg_pin (the kit's power
    # pin), as the combinational cells' (cibra::verify).
    set power [expr {[llength $gates] ? [cibra::liberty::attr [lindex [cibra::liberty::children $cellg leakage_power] 0] related_pg_pin cell] : "cell"}]
    if {[llength $gates] != 8} {
        lappend rows [cibra::verify::Row $cell $power leakage_power Inf 0 [llength $gates] FAIL]
    } else {
        lassign [cibra::verify::Worst $gates] verdict err limit
        lappend rows [cibra::verify::Row $cell $power leakage_power $err $limit 8 $verdict]
    }
    set mean [expr {[tcl::mathop::+ {*}[dict values $sims]] / 8.0}]
    lassign [cibra::verify::gate $mean [expr {[cibra::liberty::number $cellg cell_leakage_power] * $ps}] $rel 0] verdict err limit
    lappend rows [cibra::verify::Row $cell $power cell_leakage_power $err $limit 8 $verdict]
    return $rows
}

# ff's next_state and clocked_on and Q's function: after each clock-to-Q
# run edge 2 took D = v2 (Q's settled level at the run's end); the
# Liberty's next_state of D = v2 through Q's function must give it.
proc cibra::seqverify::JudgeFunction {plan v vdd} {
    set cellg [dict get $plan cellg]
    set cell [dict get $plan cell]
    set ff [lindex [cibra::liberty::children $cellg ff] 0]
    set iq [lindex [dict get $ff args] 0]
    set next [cibra::liberty::attr $ff next_state]
    set clocked [cibra::liberty::attr $ff clocked_on]
    set function [cibra::liberty::attr [cibra::liberty::pin $cellg Q] function]
    set worst 0.0
    set n 0
    foreach c [dict get $plan checks] {
        if {[dict get $c what] ne "cq"} continue
        for {set k 0} {$k < [llength [dict get $c pts]]} {incr k} {
            foreach v2 {1 0} edge {rise fall} {
                # The Liberty's Q after edge 2: next_state at D = v2 (a clock
                # of the wrong sense, !CLK, takes D at the falling edge,
                # after the run: Q stays v1), through Q's function of IQ.
                set state [string index [cibra::logic::truthtable $next D "cell $cell next_state"] $v2]
                if {$clocked ne "CLK"} { set state [expr {1 - $v2}] }
                set out [string index [cibra::logic::truthtable $function [list $iq] "cell $cell pin Q function"] $state]
                set sim [dict get $v [cibra::measure::name ${edge}_level CLK_to_Q p$k]]
                set worst [expr {max($worst, abs($sim - $out * $vdd))}]
                incr n
            }
        }
    }
    set vlimit [expr {[cibra::spec::get tol_rel] * $vdd}]
    return [cibra::verify::Row $cell Q function $worst $vlimit $n [cibra::gate::bound $worst $vlimit max]]
}
