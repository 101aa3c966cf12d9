# edges.tcl -- the struck node's own edges: for each strike of a chain
# study, the transition times of INV001's leading and trailing edges (the
# trailing one is the strike current's tau_beta tail, not a gate's edge),
# which the slew-aware model (lib/set/methods.tcl, method d) takes where
# the Liberty's transition tables take over from the next stage on.
#
# One ngspice session a chain: the chain's first spec edge_stages stages
# (its load as the chain's), the strike at INV001 at each of the study's
# I0 in turn.  Per strike, measured at INV001 from the strike's delay on:
#   width__INV001__iJ       its width at VDD/2 (the study's own, again)
#   full__INV001__iJ        1 where the node swings past both slew
#                           thresholds (the Liberty's, 20 and 80 %), else 0
#   slew_lead / slew_trail  the 20-80 % times of both edges (0 when not full)
#   near_lead / near_trail  the time each edge takes between VDD/2 and
#                           spec edge_near_dev x VDD on the rest side of it
# A pulse that never swings fully (a near-critical strike) has no 20-80 %
# time; its class is reported apart, the model given the ramp of the same
# mean slope next to VDD/2 (near time x slew threshold span / the
# deviation), which every pulse that crosses VDD/2 has.

namespace eval cibra::edges {}

# The measure lines of a strike at node NODE (as ngspice names it) resting
# at REST, its measures named at WHERE and POINT, the Liberty's slew
# thresholds LO and HI (fractions of VDD).
proc cibra::edges::Lines {s node where point rest lo hi} {
    set vdd [dict get $s vdd]
    set v v([string tolower $node])
    set td [cibra::strike::num [dict get $s td]]
    set th [cibra::strike::num [dict get $s th]]
    set vlo [cibra::strike::num [expr {$lo * $vdd}]]
    set vhi [cibra::strike::num [expr {$hi * $vdd}]]
    set dev [expr {[cibra::spec::get edge_near_dev] * $vdd}]
    set vnear [cibra::strike::num [expr {$rest ? [dict get $s th] + $dev : [dict get $s th] - $dev}]]
    # Leading edge away from rest, trailing edge back.
    if {$rest} {
        lassign [list fall rise vecmin le $vhi $vlo $vlo] e1 e2 f cmp a1 b1 far
    } else {
        lassign [list rise fall vecmax ge $vlo $vhi $vhi] e1 e2 f cmp a1 b1 far
    }
    set n [list full slew_lead slew_trail near_lead near_trail]
    lassign [lmap q $n {cibra::measure::name $q $where $point}] full sl st dl dt
    return [list "let e_x = ${f}($v)" \
        "if e_x $cmp $far" \
        "  meas tran $sl trig $v val=$a1 $e1=1 td=$td targ $v val=$b1 $e1=1 td=$td" \
        "  meas tran $st trig $v val=$b1 $e2=1 td=$td targ $v val=$a1 $e2=1 td=$td" \
        "  let $full = 1" \
        "else" \
        "  let $sl = 0" "  let $st = 0" "  let $full = 0" "  print $sl $st" \
        "end" "print $full" \
        "meas tran $dl trig $v val=$vnear $e1=1 td=$td targ $v val=$th $e1=1 td=$td" \
        "meas tran $dt trig $v val=$th $e2=1 td=$td targ $v val=$vnear $e2=1 td=$td" \
        {*}[cibra::window::widthlines $node $rest [cibra::measure::name width $where $point] [dict get $s th] [dict get $s td]]]
}

# The plan of a chain study's edge session: setup S (cibra::rounds::setup),
# strikes I0S (A), the Liberty's slew thresholds LO and HI.  Returns dict
# job names.
proc cibra::edges::plan {s i0s lo hi} {
    set chain [dict get $s chain]
    set m [cibra::spec::get edge_stages]
    set rest [cibra::chain::rest $chain 1]
    set strikes [dict create INV001 [cibra::strike::strike $s INV001 $rest 0]]
    set deck [cibra::chain::deck [dict get $s kit] [dict get $s corner] $chain $m "edges of the struck node" $strikes]
    set tstop [expr {[dict get $s td] + [cibra::spec::get edge_tstop_tb] * [dict get $s tb]}]
    set points [lmap j [lsearch -all $i0s *] {list INV001 i$j}]
    lassign [Strikelines $s vi0_inv001 INV001 $rest $i0s $points $lo $hi] lines names
    set job [list [cibra::rounds::tag $s edges] $deck [cibra::control::script [join [concat [list "set numdgt=10"] $lines] \n]] \
        [cibra::rounds::conditions $s edges i0 $i0s lo $lo hi $hi]]
    return [dict create job $job names $names points $points span [expr {($hi - $lo) / [cibra::spec::get edge_near_dev]}]]
}

# The lines of a session's strikes: at node NODE (ngspice's name; its
# strike source VI0) resting at REST, each I0 of I0S in turn, its measures
# at POINTS ({where point} a strike).  Returns {lines names}.
proc cibra::edges::Strikelines {s vi0 node rest i0s points lo hi} {
    set tstop [expr {[dict get $s td] + [cibra::spec::get edge_tstop_tb] * [dict get $s tb]}]
    set lines {}
    set names {}
    foreach i $i0s wp $points {
        lassign $wp where point
        lappend lines "alter $vi0 dc = [cibra::strike::num $i]" \
            "tran 1p [cibra::strike::num $tstop] 0 [cibra::strike::num [dict get $s tmax]]" \
            {*}[Lines $s $node $where $point $rest $lo $hi] "destroy all"
        foreach q {width full slew_lead slew_trail near_lead near_trail} {
            lappend names [cibra::measure::name $q $where $point]
        }
    }
    return [list $lines $names]
}

# Collect a session: a list per strike of dicts {full 0|1 lead S trail S
# width W ramp_lead R ramp_trail R} (S in s: the 20-80 % time where full,
# else R, the ramp of the mean slope next to VDD/2).
proc cibra::edges::collect {plan dir text} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set span [dict get $plan span]
    set out {}
    foreach wp [dict get $plan points] {
        lassign $wp where point
        set get [list apply {{v where point q} {dict get $v [cibra::measure::name $q $where $point]}} $v $where $point]
        set full [expr {int([{*}$get full])}]
        set e [dict create full $full width [{*}$get width]]
        foreach edge {lead trail} {
            set near [{*}$get near_$edge]
            if {!($near > 0)} {
                cibra::report::raise MEASFAIL "strike $point at $where: its $edge edge takes no time next to VDD/2 ($near s) in [file join $dir deck.sp]"
            }
            dict set e ramp_$edge [expr {$span * $near}]
            dict set e $edge [expr {$full ? [{*}$get slew_$edge] : $span * $near}]
        }
        lappend out $e
    }
    return $out
}

# The edges of every result's strikes (chain results of
# cibra::rounds::studies), every chain's session side by side; LIB the
# Liberty whose slew thresholds they are measured at.  A list per result,
# in its order (collect's).
proc cibra::edges::studies {results lib} {
    lassign [thresholds $lib] lo hi
    set plans [lmap r $results {plan [dict get $r setup] [dict get $r i0s] $lo $hi}]
    return [lmap p $plans run [cibra::runner::batch [lmap p $plans {dict get $p job}]] {
        collect $p {*}$run
    }]
}

# The Liberty's slew thresholds, fractions of VDD: {lo hi}.
proc cibra::edges::thresholds {lib} {
    set h [cibra::liberty::header $lib]
    return [list [expr {[dict get $h slew_lower_threshold_pct_rise] / 100.0}] \
        [expr {[dict get $h slew_upper_threshold_pct_rise] / 100.0}]]
}

# The adder's edge sessions (setup S of lib/set/adderset.tcl, result R of
# cibra::addermodel::analyse): per vector, inv1 struck at each of the
# vector's I0 under its inputs, one session a vector.  Returns dict label
# -> the list per strike (collect's).
proc cibra::edges::adder {s r lib} {
    lassign [thresholds $lib] lo hi
    set first [lindex [dict get $s path] 0]
    set plans {}
    foreach v [dict get $r vectors] {
        set label [dict get $v label]
        set rest [dict get $v rest]
        set i0s [dict get $v i0s]
        set points [lmap j [lsearch -all $i0s *] {list [string toupper $first] i$j}]
        lassign [Strikelines $s [cibra::adderset::Vi0 $s $first] [cibra::adderset::Node $s $first] \
            [dict get $rest $first] $i0s $points $lo $hi] lines names
        set lines [concat [list "set numdgt=10"] [cibra::adderset::Levels $s [dict get $v vector]] $lines]
        set job [list [cibra::adderset::Tag $s edges_$label] [cibra::adderset::Deck $s "edges of $first, vector $label" [list $first] $rest] \
            [cibra::control::script [join $lines \n]] [cibra::adderset::conditions $s edges vector $label lo $lo hi $hi]]
        lappend plans [dict create job $job names $names points $points label $label \
            span [expr {($hi - $lo) / [cibra::spec::get edge_near_dev]}]]
    }
    set out [dict create]
    foreach p $plans run [cibra::runner::batch [lmap p $plans {dict get $p job}]] {
        dict set out [dict get $p label] [collect $p {*}$run]
    }
    return $out
}
