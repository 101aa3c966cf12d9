# latchreport.tcl -- the flip-flop's storage nodes and latching window
# (lib/set/latch.tcl) judged and reported: the window terms from the
# flip-flop's Liberty beside the simulated fraction, the adder's outputs'
# latching probabilities, the figures and reports/latch.md.
#
# The window terms of a pulse of width w at D, clock period T, with
# t_setup and t_hold read from the Liberty (bilinear, as lib/set/methods.tcl
# reads a cell's tables) at the clock's transition (sdc_input_transition)
# and the pulse's (latch_slew): the tight P = max(0, w - (t_setup +
# t_hold)) / T and the loose (w + t_setup + t_hold) / T, each at most 1 (a
# fraction of arrivals).  A pulse 010 (D rests low) rises then falls: its
# leading edge is setup_rising's rise_constraint, its trailing one
# hold_rising's fall_constraint; a pulse 101 the other two.

namespace eval cibra::latchreport {}

# The constraint tables of the flip-flop's pin D: dict setup_rising
# {rise_constraint TABLE fall_constraint TABLE} hold_rising {...} ts (the
# library's time unit in s).
proc cibra::latchreport::Constraints {lib cell} {
    set u [cibra::liberty::units [cibra::liberty::header $lib]]
    set templates [cibra::liberty::templates [cibra::liberty::library $lib]]
    set pg [cibra::liberty::pin [cibra::liberty::cell $lib $cell] D]
    if {$pg eq ""} { cibra::report::raise BADLIB "$lib: cell $cell has no pin D" }
    set out [dict create ts [dict get $u time]]
    foreach t [cibra::liberty::children $pg timing] {
        set type [cibra::liberty::attr $t timing_type]
        if {$type ni {setup_rising hold_rising}} continue
        foreach q {rise_constraint fall_constraint} {
            set g [cibra::liberty::children $t $q]
            if {![llength $g]} { cibra::report::raise BADLIB "$lib: cell $cell pin D's $type has no $q" }
            dict set out $type $q [cibra::liberty::table [lindex $g 0] $templates]
        }
    }
    foreach type {setup_rising hold_rising} {
        if {![dict exists $out $type]} { cibra::report::raise BADLIB "$lib: cell $cell pin D has no $type" }
    }
    return $out
}

# t_setup and t_hold (s) of a pulse of polarity pol from constraint tables
# c, at the clock's transition ck and the pulse's own d (s).
proc cibra::latchreport::terms {c pol ck d} {
    set ts [dict get $c ts]
    lassign [expr {$pol eq "010" ? {rise_constraint fall_constraint} : {fall_constraint rise_constraint}}] lead trail
    set look {{tbl x y ts} {expr {[cibra::liberty::bilinear $tbl [expr {$x / $ts}] [expr {$y / $ts}]] * $ts}}}
    return [dict create setup [apply $look [dict get $c setup_rising $lead] $ck $d $ts] \
        hold [apply $look [dict get $c hold_rising $trail] $ck $d $ts]]
}

# The two window terms of width w, period T, setup plus hold sh.
proc cibra::latchreport::tight {w sh T} { return [expr {min(1.0, max(0.0, $w - $sh) / $T)}] }
proc cibra::latchreport::loose {w sh T} { return [expr {min(1.0, ($w + $sh) / $T)}] }

# The planted check of a width: 0 (must latch at no arrival: a pulse
# whose triangle, under its full ramp rd, peaks within logic_margin of
# VDD/2, no logic level at D; 1 ps against 52 ps of setup plus hold for a
# pulse 010), 1 (at every arrival: wider than the period by more than the
# magnitude of either polarity's setup plus hold), {} (a width of the
# sweep, reported).  shs: the polarities' setup plus hold.
proc cibra::latchreport::planted {w shs T rd} {
    if {$w < 2 * [cibra::spec::get logic_margin] * $rd} { return 0 }
    if {$w > $T + [tcl::mathfunc::max {*}[lmap x $shs {expr {abs($x)}}]]} { return 1 }
    return {}
}

# The comparison: per window result (cibra::latch::study's window list) a
# dict pol w simulated tight loose setup hold planted.  c: Constraints;
# T the clock's period, rd the pulse's full ramp.
proc cibra::latchreport::compare {window c T rd} {
    set ck [cibra::spec::get sdc_input_transition]
    set d [cibra::spec::get latch_slew]
    set sh {}
    foreach pol {010 101} {
        set t [terms $c $pol $ck $d]
        dict set sh $pol [expr {[dict get $t setup] + [dict get $t hold]}]
        dict set st $pol $t
    }
    return [lmap r $window {
        set pol [dict get $r pol]
        set w [dict get $r w]
        set x [dict get $sh $pol]
        dict create pol $pol w $w simulated [dict get $r fraction] latched [dict get $r latched] steps [dict get $r steps] \
            tight [tight $w $x $T] loose [loose $w $x $T] setup [dict get $st $pol setup] hold [dict get $st $pol hold] \
            planted [planted $w [dict values $sh] $T $rd]
    }]
}

# The simulated fraction at width w of polarity pol, linear between the
# swept widths (rows: compare's); a width outside them is BADVALUE.
proc cibra::latchreport::fraction {rows pol w} {
    set pts [lsort -real -index 0 [lmap r $rows {expr {[dict get $r pol] eq $pol ? [list [dict get $r w] [dict get $r simulated]] : [continue]}}]]
    if {[llength $pts] < 2 || $w < [lindex $pts 0 0] || $w > [lindex $pts end 0]} {
        cibra::report::raise BADVALUE [format "a pulse %s of %.4g ps lies outside the latching window's swept widths of that polarity (%s ps)" \
            $pol [expr {$w * 1e12}] [join [lmap p $pts {format %.4g [expr {[lindex $p 0] * 1e12}]}] {, }]]
    }
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a wa fa
        lassign $b wb fb
        if {$w <= $wb} { return [expr {$fa + ($fb - $fa) * ($w - $wa) / ($wb - $wa)}] }
    }
}

# The adder's outputs' latching probabilities from the adder study's
# result (cibra::adderset::study): at each output, every strike of every
# vector whose pulse reaches it (width > 0), of the polarity its rest level
# under that vector gives; the probability that its register latches one,
# the mean of the simulated fraction at those widths.  dict OUTPUT ->
# {pulses N probability P widths {...}}.
proc cibra::latchreport::adder {rows r} {
    set out [dict create]
    foreach o [dict get $r setup outputs] {
        set ps {}
        set ws {}
        foreach v [dict get $r vectors] {
            if {![dict exists $v widths $o]} continue
            set pol [cibra::latch::polarity [dict get $v rest $o]]
            foreach w [dict get $v widths $o] {
                if {!($w > 0)} continue
                lappend ps [fraction $rows $pol $w]
                lappend ws $w
            }
        }
        set p [expr {[llength $ps] ? [tcl::mathop::+ {*}$ps] / [llength $ps] : 0.0}]
        dict set out $o [dict create pulses [llength $ps] probability $p widths $ws]
    }
    return $out
}

# A width's figure field: 400ps.
proc cibra::latchreport::Wname {w} {
    return [expr {round($w * 1e12)}]ps
}

# The figures: the storage nodes' critical charges (dff.qcrit.NODE.STATE,
# as the adder's: q, i0, bracket_width, the fresh decks), the window
# comparison (latch.window.POL.W.simulated|model_tight|model_loose; the
# planted widths' simulated fraction gated at 0 or 1; each term's worst
# error over the reported widths), the adder's outputs'
# (latch.adder.OUTPUT.probability, .pulses).  qcrit may be empty (the
# flip-flop's part not run).
proc cibra::latchreport::figures {qcrit rows adder} {
    set out [cibra::adderreport::Charges dff.qcrit $qcrit]
    foreach r $rows {
        set f latch.window.[dict get $r pol].[Wname [dict get $r w]]
        set p [dict get $r planted]
        lappend out [list $f.simulated [dict get $r simulated] ratio [expr {$p eq "" ? "-" : $p}] [expr {$p eq "" ? "report" : "eq"}]] \
            [list $f.model_tight [dict get $r tight] ratio - report] [list $f.model_loose [dict get $r loose] ratio - report]
    }
    foreach pol {010 101} {
        foreach m {tight loose} {
            set errs [lmap r $rows {expr {[dict get $r pol] eq $pol && [dict get $r planted] eq "" ? abs([dict get $r $m] - [dict get $r simulated]) : [continue]}}]
            if {[llength $errs]} {
                lappend out [list latch.window.$pol.model_$m.worst_err [tcl::mathfunc::max {*}$errs] ratio - report]
            }
        }
    }
    dict for {o a} $adder {
        lappend out [list latch.adder.$o.probability [dict get $a probability] ratio - report] \
            [list latch.adder.$o.pulses [dict get $a pulses] count - report]
    }
    return $out
}

# ps with one decimal, or "-".
proc cibra::latchreport::Ps {x} {
    if {$x eq ""} { return - }
    return [format %.1f [expr {$x * 1e12}]]
}

# The report's opening paragraph (setup s: cibra::latch::setup's).
proc cibra::latchreport::intro {s} {
    set T [dict get $s period]
    return "The drawn flip-flop [dict get $s cell] (tests/cases/cibra_dff_1.sp) with Q at its constraint tables' load ([format %.3g [expr {[dict get $s load] * 1e15}]] fF). **Critical charge** (dff.qcrit.NODE.STATE, the state the value Q holds): the strike of the SET study (tau_alpha [Ps [dict get $s ta]] ps, tau_beta [Ps [dict get $s tb]] ps, its direction by the struck node's rest level) at the node that holds the state in each clock phase, the master's m with CLK high and the slave's s with CLK low, by bisection on I0 in one ngspice session per node and state; an upset is Q ending past VDD/2 from the state held, [cibra::spec::get dff_upset_tb] tau_beta after the strike (spec dff_upset_tb); each charge checked by fresh single-point decks at Q x [expr {1 + [cibra::spec::get qcrit_agree]}] (must upset) and x [expr {1 - [cibra::spec::get qcrit_agree]}] (must not). **Latching window** (latch.window.POLARITY.WIDTH.*): a pulse of width w (50 % to 50 %, edges of [Ps [cibra::spec::get latch_slew]] ps) at D, resting low (010) or high (101), CLK of period [Ps $T] ps and transition [Ps [cibra::spec::get sdc_input_transition]] ps; its arrival moved over one period in [cibra::spec::get latch_steps] steps, and the fraction of arrivals that flip Q (simulated) beside the tight term max(0, w - (t_setup + t_hold)) / T and the loose (w + t_setup + t_hold) / T (both at most 1), t_setup and t_hold read from the flip-flop's Liberty at the clock's and the pulse's transitions (010: setup_rising rise_constraint, hold_rising fall_constraint; 101: the other two). Two planted widths are gated: a pulse so narrow that it peaks less than [expr {round(100 * [cibra::spec::get logic_margin])}] % of VDD past VDD/2 (no logic level at D) must latch at no arrival, one wider than T by more than either polarity's t_setup + t_hold at every arrival; the rest are reported, with each term's worst error. **The adder's outputs** (latch.adder.OUTPUT.*): every SET the adder study struck at inv1 (every vector, every strike) whose pulse reaches the output, of the polarity of the output's rest level, latched with the simulated fraction at its width (linear between the swept widths); the probability is their mean."
}

# The report's tables: the window comparison, the adder's outputs, the
# charges.
proc cibra::latchreport::markdown {rows adder qcrit} {
    set L [list "## The latching window" "" \
        "| pulse | w (ps) | t_setup (ps) | t_hold (ps) | simulated | tight | loose | tight - simulated | loose - simulated |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach r [lsort -command {apply {{a b} {
            expr {[dict get $a pol] ne [dict get $b pol] ? [string compare [dict get $a pol] [dict get $b pol]] : ([dict get $a w] < [dict get $b w] ? -1 : 1)}}}} $rows] {
        dict with r {
            lappend L [format "| %s | %s | %s | %s | %.3f (%d/%d)%s | %.3f | %.3f | %+.3f | %+.3f |" $pol [Ps $w] [Ps $setup] [Ps $hold] \
                $simulated $latched $steps [expr {$planted eq "" ? "" : " planted, must be $planted"}] $tight $loose \
                [expr {$tight - $simulated}] [expr {$loose - $simulated}]]
        }
    }
    set worst {}
    foreach m {tight loose} {
        set e [lmap r $rows {expr {[dict get $r planted] eq "" ? abs([dict get $r $m] - [dict get $r simulated]) : [continue]}}]
        if {[llength $e]} { dict set worst $m [tcl::mathfunc::max {*}$e] }
    }
    if {[dict size $worst] == 2} {
        set best [expr {[dict get $worst tight] <= [dict get $worst loose] ? "tight" : "loose"}]
        lappend L "" [format "Over the widths that are not planted the tight term's worst error is %.3f, the loose one's %.3f: the %s term holds (the simulated fraction's resolution is 1/%d)." \
            [dict get $worst tight] [dict get $worst loose] $best [cibra::spec::get latch_steps]]
    }
    lappend L "" "## The adder's outputs" "" "| output | pulses | widths (ps) | probability |" "|---|---|---|---|"
    dict for {o a} $adder {
        set ws [dict get $a widths]
        set span [expr {[llength $ws] ? "[Ps [tcl::mathfunc::min {*}$ws]] to [Ps [tcl::mathfunc::max {*}$ws]]" : "-"}]
        lappend L [format "| %s | %d | %s | %.3f |" $o [dict get $a pulses] $span [dict get $a probability]]
    }
    if {[dict size $qcrit]} {
        lappend L "" "## The storage nodes' critical charges" "" "| node | state (Q) | rests | I0 (uA) | Q (fC) | fresh decks |" "|---|---|---|---|---|---|"
        dict for {k q} $qcrit {
            lassign [split $k .] node state
            lappend L [format "| %s (%s) | %s | %s | %.2f | %.2f | %s |" $node [string range [dict get $q local] 5 end] $state \
                [dict get $q rest] [dict get $q i0_uA] [expr {[dict get $q q] * 1e15}] [dict get $q agree verdict]]
        }
    }
    return [join $L \n]\n
}
