# seqcontrol.tcl -- the control-script pieces of a flip-flop's
# characterisation (lib/liberty/seq.tcl) and its verify
# (lib/liberty/seqverify.tcl).
#
# Every run of a flip-flop is one transient on the cell deck
# (decks/cell.sp, purpose seq: its inputs are PWL sources) made of the same
# few events, named by their 50 % points:
#   edge 1   CLK rises at tc1: the flip-flop takes D's first level v1
#   D        D moves to v2 (its first edge), D's ramp rd
#   edge 2   CLK rises at t2: the flip-flop takes v2, Q moves v1 -> v2
# and, by the kind of run, one time x moved: setup (D's first edge at
# t2 - x), hold (D back to v1 at t2 + x), pulse_high (CLK falls at t2 + x),
# pulse_low (CLK falls at t2 - x, before edge 2), cq (nothing moves: the
# clock-to-Q run).  A run passes where Q has crossed VDD/2 toward v2 by
# t2 + (1 + dff_pushout) x the settled clock-to-Q and rests at v2's rail
# (within logic_margin) at the run's end.

namespace eval cibra::seqcontrol {
    namespace import ::cibra::deck::num
}

# The times of a run (SI): the clock's full ramp rc, D's rd, the bracket's
# bound b (dff_bracket: the largest |x| of a run).  Returns dict tc1 s1 t2
# tail: edge 1's 50 % point, the time edge 1 has settled (its high phase
# ends there), edge 2's 50 % point and the time kept after edge 2.
proc cibra::seqcontrol::times {rc rd b {extra 0}} {
    set r [cibra::spec::get dff_rest]
    set tc1 [expr {$r + $rc / 2.0}]
    set s1 [expr {$tc1 + $rc / 2.0 + $r + $extra}]
    set t2 [expr {$s1 + 2 * $rd + $b + $rc / 2.0 + $extra}]
    return [dict create tc1 $tc1 s1 $s1 t2 $t2 tail [expr {2 * $r + $rc + $extra}]]
}

# The bracket bound of a run at ramps rc and rd (spec dff_bracket).
proc cibra::seqcontrol::bound {rc rd} {
    return [expr {[cibra::spec::get dff_bracket] + $rc + $rd}]
}

# The waveforms of a run: dict clk d tstop, each point {a k v}: at time
# a + k * x the source is at v (0 or 1, times VDD), or {expr T V}: at the
# time of the ngspice expression T at level V (an expression too, times
# VDD), X in both standing for x; tstop {a k}.  kind as above; v2 the
# level edge 2 takes (1: Q rises).  extra: time added to every phase (the
# settling of a large load, cq runs).
proc cibra::seqcontrol::waves {kind v2 rc rd b {extra 0} {fall 0}} {
    set t [times $rc $rd $b $extra]
    dict with t {}
    set v1 [expr {1 - $v2}]
    set h [expr {$rc / 2.0}]
    set clk [list {0 0 0} [list [expr {$tc1 - $h}] 0 0] [list [expr {$tc1 + $h}] 0 1]]
    set tstop [list [expr {$t2 + $h + $tail}] 0]
    switch -- $kind {
        pulse_low {
            lappend clk {*}[Pulse low [expr {$t2 + $h}] $rc]
        }
        pulse_high {
            lappend clk [list [expr {$s1 - $h}] 0 1] [list [expr {$s1 + $h}] 0 0] {*}[Pulse high [expr {$t2 - $h}] $rc]
            set tstop [list [expr {$t2 + $h + $tail}] 1]
        }
        default {
            lappend clk [list [expr {$s1 - $h}] 0 1] [list [expr {$s1 + $h}] 0 0] \
                [list [expr {$t2 - $h}] 0 0] [list [expr {$t2 + $h}] 0 1]
        }
    }
    if {$fall} {
        # A falling edge of CLK after edge 2, the tail's half later (verify
        # of an edge the Liberty names falling_edge).
        set tf [expr {$t2 + $h + $tail / 2.0}]
        lappend clk [list [expr {$tf - $h}] 0 1] [list [expr {$tf + $h}] 0 0]
    }
    set d [list [list 0 0 $v1]]
    if {$kind eq "setup"} {
        lappend d [list [expr {$t2 - $rd / 2.0}] -1 $v1] [list [expr {$t2 + $rd / 2.0}] -1 $v2]
    } else {
        lappend d [list $s1 0 $v1] [list [expr {$s1 + $rd}] 0 $v2]
    }
    if {$kind eq "hold"} {
        lappend d [list [expr {$t2 - $rd / 2.0}] 1 $v2] [list [expr {$t2 + $rd / 2.0}] 1 $v1]
    }
    return [dict create clk $clk d $d tstop $tstop t2 $t2 tail $tail]
}

# The points of a clock pulse of width X between its 50 % points, its
# edges of slope VDD / rc: a high pulse that starts to rise at t0 (its 50 %
# point then t0 + rc / 2), or a low pulse whose rise ends at t0 (its rise's
# 50 % point t0 - rc / 2).  A pulse narrower than rc swings part way: its
# peak is VDD (X + rc) / (2 rc), and at X = 0 it touches VDD/2.  The flat
# top lasts at least 1e-16 s (PWL times must grow).
proc cibra::seqcontrol::Pulse {kind t0 rc} {
    set r [num $rc 9]
    set a "(((X) + $r) / 2 + $r - abs(((X) + $r) / 2 - $r)) / 2"
    set d "((X) - $r + 1e-16 + abs((X) - $r - 1e-16)) / 2"
    set p "($a) / $r"
    set t [num $t0 9]
    if {$kind eq "high"} {
        return [list [list $t0 0 0] [list expr "$t + $a" $p] [list expr "$t + $a + $d" $p] \
            [list expr "$t + 2 * ($a) + $d" 0]]
    }
    return [list [list expr "$t - 2 * ($a) - $d" 1] [list expr "$t - ($a) - $d" "1 - $p"] \
        [list expr "$t - ($a)" "1 - $p"] [list $t0 0 1]]
}

# An ngspice time of {a k}: a number, or an expression of the vector x.
proc cibra::seqcontrol::Time {a k x} {
    if {$k == 0} { return [num $a 9] }
    return "[num $a 9] + [num $k] * $x"
}

# Lines that set a PWL source to points (waves' form) at VDD, with the
# moved time x (a vector name); the points' times go through vectors
# w_<src>_N where they move.
proc cibra::seqcontrol::Pwl {src points vdd x} {
    set lines {}
    set words {}
    set n 0
    foreach p $points {
        if {[lindex $p 0] eq "expr"} {
            lassign $p -> te ve
            lappend lines "let w_${src}_$n = [string map [list X $x] $te]" \
                "let w_${src}_v$n = [num $vdd] * ([string map [list X $x] $ve])"
            lappend words "\$&w_${src}_$n" "\$&w_${src}_v$n"
            incr n
            continue
        }
        lassign $p a k v
        if {$k == 0} {
            lappend words [num $a 9]
        } else {
            lappend lines "let w_${src}_$n = [Time $a $k $x]"
            lappend words "\$&w_${src}_$n"
        }
        lappend words [num [expr {$v * $vdd}]]
        incr n
    }
    lappend lines "alter @${src}\[pwl\] = \[ [join $words] \]"
    return $lines
}

# The lines of one run of waves w at moved time x (a vector name), the
# output's load set before: the sources, then the tran to w's tstop with
# the largest step dff_tmax.
proc cibra::seqcontrol::run {w vdd x} {
    set lines [Pwl [cibra::deck::net src CLK] [dict get $w clk] $vdd $x]
    lappend lines {*}[Pwl [cibra::deck::net src D] [dict get $w d] $vdd $x]
    lassign [dict get $w tstop] a k
    lappend lines "let w_tstop = [Time $a $k $x]" \
        "tran 1e-12 \$&w_tstop 0 [num [cibra::spec::get dff_tmax]]"
    return $lines
}

# The meas lines after a run of waves w that edge 2 made Q move to v2:
# Q's crossing of VDD/2 from edge 2's 50 % point (cq, the clock-to-Q) and,
# with th the kit thresholds (cibra::control::Thresholds), its transition
# (tr).  Names: dict cq NAME tr NAME.
proc cibra::seqcontrol::cqmeas {w v2 th names} {
    set q v([cibra::deck::net out Q])
    set edge [expr {$v2 ? "rise" : "fall"}]
    set t2 [num [dict get $w t2] 9]
    set trig $t2
    if {[dict exists $w trig]} { set trig [num [dict get $w trig] 9] }
    set lines [list "meas tran [dict get $names cq] trig at=$trig targ $q val=[num [dict get $th out_$edge]] $edge=1 td=$t2"]
    if {[dict exists $names tr]} {
        if {$v2} {
            set a [dict get $th lo_rise]; set b [dict get $th hi_rise]
        } else {
            set a [dict get $th hi_fall]; set b [dict get $th lo_fall]
        }
        lappend lines "meas tran [dict get $names tr] trig $q val=[num $a] $edge=1 td=$t2 targ $q val=[num $b] $edge=1 td=$t2"
    }
    return $lines
}

# Lines that set the vector out to the probe (v(NODE)) at the time held
# in the vector at, interpolated between the run's time points: as meas's
# find would, without printing (a bisection's runs are not results).
proc cibra::seqcontrol::At {probe at out} {
    return [list "let a_i = floor(mean(time lt $at) * length(time) + 0.5)" \
        "let a_ta = time\[a_i - 1\]" "let a_tb = time\[a_i\]" \
        "let a_qa = ${probe}\[a_i - 1\]" "let a_qb = ${probe}\[a_i\]" \
        "let $out = a_qa + (a_qb - a_qa) * ($at - a_ta) / (a_tb - a_ta)"]
}

# The pass test of a run (the vector ok gets 1 or 0): Q at the check time
# (the vector chk) past VDD/2 toward v2, and at the run's end (w_end)
# within logic_margin of v2's rail.
proc cibra::seqcontrol::Pass {v2 vdd ok} {
    set q v([cibra::deck::net out Q])
    set half [num [expr {$vdd / 2.0}]]
    set m [cibra::spec::get logic_margin]
    set lines [concat [At $q chk p_chk] [At $q w_end p_end]]
    if {$v2} {
        lappend lines "let $ok = (p_chk gt $half) * (p_end gt [num [expr {(1 - $m) * $vdd}]])"
    } else {
        lappend lines "let $ok = (p_chk lt $half) * (p_end lt [num [expr {$m * $vdd}]])"
    }
    return $lines
}

# One bisection on the moved time x of waves w, in the session: the upper
# end hi run first (it must pass: its clock-to-Q is the settled one, cq),
# the check time from it, then the lower end lo, then a fixed count of
# halvings (dff_bisect_step: the count that takes hi - lo under it).
# Prints (names QUANTITY__WHERE__POINT): settled_cq, hi_ok, lo_ok,
# bisect_lo, bisect_hi.  Returns {lines names}.
proc cibra::seqcontrol::bisect {w v2 lo hi vdd th where point} {
    set n [iterations $lo $hi]
    set nm [dict create]
    foreach q {settled_cq hi_ok lo_ok bisect_lo bisect_hi} {
        dict set nm $q [cibra::measure::name $q $where $point]
    }
    set push [num [expr {1 + [cibra::spec::get dff_pushout]}]]
    set t2 [num [dict get $w t2] 9]
    set end [list [lindex [dict get $w tstop] 0] [lindex [dict get $w tstop] 1]]
    set lines [list "* bisection $where $point: x in \[[num $lo] [num $hi]\], $n halvings" \
        "destroy all" "setplot const" "let b_x = [num $hi 9]" "let chk = 0" "let ok = 0" \
        "let b_lo = [num $lo 9]" "let b_hi = [num $hi 9]" "let b_n = 0" "let b_ends = 0"]
    set endline "let w_end = [Time [expr {[lindex $end 0] - 1e-12}] [lindex $end 1] b_x]"
    lappend lines {*}[run $w $vdd b_x] $endline
    lappend lines {*}[cqmeas $w $v2 $th [dict create cq [dict get $nm settled_cq]]]
    lappend lines "let chk = $t2 + $push * [dict get $nm settled_cq]"
    lappend lines {*}[Pass $v2 $vdd ok] "let [dict get $nm hi_ok] = ok" "print [dict get $nm hi_ok]"
    lappend lines "destroy all" "let b_x = [num $lo 9]"
    lappend lines {*}[run $w $vdd b_x] $endline
    lappend lines {*}[Pass $v2 $vdd ok] "let [dict get $nm lo_ok] = ok" "let b_ends = ok" "print [dict get $nm lo_ok]"
    # The halvings run only where the lower end fails, as it must.
    lappend lines "destroy all" "if b_ends lt 0.5" "while b_n lt $n" "  let b_x = (b_lo + b_hi) / 2"
    foreach l [run $w $vdd b_x] { lappend lines "  $l" }
    lappend lines "  $endline"
    foreach l [Pass $v2 $vdd ok] { lappend lines "  $l" }
    lappend lines "  if ok gt 0.5" "    let b_hi = b_x" "  else" "    let b_lo = b_x" "  end" \
        "  destroy all" "  let b_n = b_n + 1" "end" "end"
    lappend lines "let [dict get $nm bisect_lo] = b_lo" "let [dict get $nm bisect_hi] = b_hi" \
        "print [dict get $nm bisect_lo] [dict get $nm bisect_hi]"
    return [list $lines [dict values $nm]]
}

# Halvings of a linear bisection from [lo, hi] to a bracket under
# dff_bisect_step: a count, never a time.
proc cibra::seqcontrol::iterations {lo hi} {
    return [expr {int(ceil(log(($hi - $lo) / [cibra::spec::get dff_bisect_step]) / log(2)))}]
}

# The clock-to-Q runs of one point: Q rising (v2 1) and falling (v2 0)
# after edge 2 at clock ramp rc, D's ramp rd and the load already set;
# extra the time every phase is lengthened by for the load to settle.
# Measures cell_rise, rise_transition, cell_fall, fall_transition
# __CLK_to_Q__POINT; with fall 1 (verify of a falling_edge arc) the
# clock-to-Q from the falling edge that follows edge 2; with levels 1 also
# Q's level at each run's end, rise_level and fall_level __CLK_to_Q__POINT.
proc cibra::seqcontrol::cq {rc rd extra vdd th point {fall 0} {levels 0}} {
    set lines {}
    set names {}
    foreach v2 {1 0} edge {rise fall} {
        set b [bound $rc $rd]
        set w [waves cq $v2 $rc $rd $b $extra $fall]
        lappend lines "destroy all" {*}[run $w $vdd 0]
        set nm [dict create cq [cibra::measure::name cell_$edge CLK_to_Q $point] tr [cibra::measure::name ${edge}_transition CLK_to_Q $point]]
        if {$fall} {
            # Q's crossing measured from the falling edge's 50 % point.
            dict set w trig [expr {[dict get $w t2] + $rc / 2.0 + [dict get $w tail] / 2.0}]
        }
        lappend lines {*}[cqmeas $w $v2 $th $nm]
        lappend names {*}[dict values $nm]
        if {$levels} {
            # Q's level at the run's end (verify of the ff's function).
            set name [cibra::measure::name ${edge}_level CLK_to_Q $point]
            lappend lines "meas tran $name find v([cibra::deck::net out Q]) at=[num [expr {[lindex [dict get $w tstop] 0] - 1e-12}] 9]"
            lappend names $name
        }
    }
    return [list $lines $names]
}

# The state runs of a flip-flop (its leakage per state and its output's
# drive, where a DC point cannot hold a latch's state): per state {clk d q}
# edge 1 takes q, CLK stays or falls, D moves to d, and the flip-flop rests
# dff_leak_hold; the supply's mean current over the rest's second half and
# Q's level at its end are printed, leak__VDD__cK and qlevel__Q__cK (K =
# clk + 2 d + 4 q).  Then the drive: Q forced through RF (dc_short) to the
# rail opposite its level, pull-up with q 1 and pull-down with q 0,
# printing drive__Q__uU (U the level q) the current's magnitude at the
# rest's end.
proc cibra::seqcontrol::states {vdd rc rd} {
    set r [cibra::spec::get dff_rest]
    set hold [cibra::spec::get dff_leak_hold]
    set h [expr {$rc / 2.0}]
    set tc1 [expr {$r + $h}]
    set s1 [expr {$tc1 + $h + $r}]
    set tend [expr {$s1 + $r + $rd + $hold}]
    set tstop [expr {$tend + $hold / 100.0}]
    set tmax [num [expr {$hold / 100.0}]]
    set q v([cibra::deck::net out Q])
    set rf [cibra::deck::net rf Q]
    set vf [cibra::deck::net vf Q]
    # Gear's integration: the trapezoidal rule's currents ring step to
    # step over a long rest (measured on cibra_inv_1, input low after an
    # edge: 10.5 pA after a 1 us rest against 0.040 pA at its DC point;
    # with gear 0.040 pA).
    set lines [list "option method=gear"]
    set names {}
    for {set k 0} {$k < 8} {incr k} {
        set c [expr {$k & 1}]; set d [expr {($k >> 1) & 1}]; set qq [expr {($k >> 2) & 1}]
        set clk [list {0 0 0} [list [expr {$tc1 - $h}] 0 0] [list [expr {$tc1 + $h}] 0 1]]
        if {!$c} { lappend clk [list [expr {$s1 - $h}] 0 1] [list [expr {$s1 + $h}] 0 0] }
        set dw [list [list 0 0 $qq]]
        if {$d != $qq} { lappend dw [list [expr {$s1 + $r}] 0 $qq] [list [expr {$s1 + $r + $rd}] 0 $d] }
        set leak [cibra::measure::name leak VDD c$k]
        set level [cibra::measure::name qlevel Q c$k]
        lappend lines "destroy all" {*}[Pwl [cibra::deck::net src CLK] $clk $vdd 0] \
            {*}[Pwl [cibra::deck::net src D] $dw $vdd 0] "tran 1e-12 [num $tstop 9] 0 $tmax" \
            "meas tran $leak avg i(vdd) from=[num [expr {$tend - $hold / 2.0}] 9] to=[num $tend 9]" \
            "meas tran $level find $q at=[num $tend 9]"
        lappend names $leak $level
    }
    lappend lines "option method=trap"
    foreach qq {1 0} {
        set clk [list {0 0 0} [list [expr {$tc1 - $h}] 0 0] [list [expr {$tc1 + $h}] 0 1]]
        set name [cibra::measure::name drive Q u$qq]
        lappend lines "destroy all" "alter $rf = [num [cibra::spec::get dc_short]]" \
            "alter $vf dc = [num [expr {$qq ? 0 : $vdd}]]" {*}[Pwl [cibra::deck::net src CLK] $clk $vdd 0] \
            {*}[Pwl [cibra::deck::net src D] [list [list 0 0 $qq]] $vdd 0] "tran 1e-12 [num $tstop 9] 0 $tmax" \
            "meas tran $name find i($vf) at=[num $tend 9]" \
            "alter $rf = [num [cibra::spec::get dc_open]]" "alter $vf dc = 0"
        lappend names $name
    }
    return [list $lines $names]
}

# The input pins' capacitance of a flip-flop: each pin ramps up and down
# at ramp r (the other input still, CLK low while D moves), printing the
# charge its source delivers over each edge, qin_rise / qin_fall __PIN__c0.
proc cibra::seqcontrol::pincaps {vdd r} {
    set rest [cibra::spec::get dff_rest]
    set t0 $rest
    set t1 [expr {$t0 + $r + 2 * $rest}]
    set tstop [expr {$t1 + $r + 2 * $rest}]
    set wave [list {0 0 0} [list $t0 0 0] [list [expr {$t0 + $r}] 0 1] [list $t1 0 1] [list [expr {$t1 + $r}] 0 0]]
    set lines {}
    set names {}
    foreach pin {CLK D} other {D CLK} {
        set src [cibra::deck::net src $pin]
        lappend lines "destroy all" {*}[Pwl $src $wave $vdd 0] {*}[Pwl [cibra::deck::net src $other] {{0 0 0}} $vdd 0] \
            "tran 1e-12 [num $tstop 9] 0 [num [cibra::spec::get dff_tmax]]"
        set mid [num [expr {($t0 + $r + $t1) / 2.0}] 9]
        foreach edge {rise fall} from [list 0 $mid] to [list $mid [num $tstop 9]] {
            set name [cibra::measure::name qin_$edge $pin c0]
            lappend lines "meas tran $name integ i($src) from=$from to=$to"
            lappend names $name
        }
    }
    return [list $lines $names]
}
