# latch.tcl -- the flip-flop at the adder's output under strikes: the
# critical charge of its storage nodes and the window in which it latches
# a pulse at D.
#
# Every run is a transient on the flip-flop's deck (decks/latch.sp): CLK
# and D are PWL sources the control script alters, Q carries the load of
# the flip-flop's constraint tables (its Liberty's smallest
# total_output_net_capacitance), a strike (lib/set/strike.tcl) reaches a
# node inside it as xdut.N.
#
# Critical charge: a storage node is the node of a latch that holds the
# state in one clock phase: the master's m while CLK is high, the slave's s
# while CLK is low.  CLK's rising edge takes D = q (the state, Q's level),
# then (slave) CLK falls; the strike comes dff_rest after the last edge, in
# the sign of the node's rest level (m rests at !q, s at q), and upsets the
# flip-flop when Q ends past VDD/2 from q (spec dff_upset_tb).  One
# session per node and state, a bisection on I0 (cibra::rounds::bisect),
# then fresh single-point decks at Q x (1 +- qcrit_agree).
#
# Latching window: CLK of period dff_clock_period and slew
# sdc_input_transition; D rests at v0 and carries one pulse of width w
# (50 % to 50 %, edges of slew latch_slew) whose leading edge's 50 % point
# moves over one period in latch_steps steps, from half a period before a
# rising edge of CLK to half a period after; an arrival latches when Q
# crosses VDD/2 toward !v0 at any time after the sweep starts (the edge the
# pulse spans takes it, or the next one).  One session per polarity and
# width: the count of arrivals that latch.

namespace eval cibra::latch {
    # The storage nodes: name -> {net N clock LEVEL}, CLK's level in the
    # phase where the node holds the state.
    variable nodes {master {net m clock 1} slave {net s clock 0}}
}

# The flip-flop and what every run needs: dict kit corner vdd th sub load
# rc rd period ta tb td tmax dtmax cell lib.  lib is the flip-flop's
# Liberty (its Q load and, for the window terms, its constraints).
proc cibra::latch::setup {kit corner lib {netlist {}} {cell cibra_dff_1}} {
    if {$netlist eq ""} { set netlist [file join $::cibra::root tests cases $cell.sp] }
    set vdd [dict get [cibra::kit::corner $corner $kit] vdd]
    set th [cibra::control::Thresholds [cibra::liberty::kitheader $kit $corner] $vdd]
    set sub [cibra::deck::cell $kit $netlist $cell]
    set u [cibra::liberty::units [cibra::liberty::header $lib]]
    set cellg [cibra::liberty::cell $lib $cell]
    set arc {}
    foreach a [cibra::liberty::arcs $cellg [cibra::liberty::templates [cibra::liberty::library $lib]]] {
        if {[dict exists $a tables cell_rise]} { set arc $a }
    }
    if {$arc eq ""} { cibra::report::raise BADLIB "$lib: cell $cell has no cell_rise table" }
    set load [expr {[lindex [dict get $arc tables cell_rise index_2] 0] * [dict get $u cap]}]
    return [dict create kit $kit corner $corner vdd $vdd th $th half [expr {$vdd * [cibra::spec::get upset_fraction]}] \
        sub $sub cell $cell lib $lib load $load \
        rc [cibra::control::Ramp $th [cibra::spec::get sdc_input_transition]] \
        rd [cibra::control::Ramp $th [cibra::spec::get latch_slew]] \
        period [cibra::spec::get dff_clock_period] ta [cibra::spec::get tau_alpha] tb [cibra::spec::get tau_beta_1] \
        tmax [cibra::spec::get set_tmax] dtmax [cibra::spec::get dff_tmax]]
}

# The deck (decks/latch.sp) with strikes (the text of cibra::strike::strike).
proc cibra::latch::Deck {s purpose {strikes {}}} {
    set m [cibra::deck::corner_map [dict get $s kit] [dict get $s corner]]
    set sub [dict get $s sub]
    set netmap [dict create CLK in_clk D in_d Q out_q]
    set m [dict merge $m [dict create CELL [dict get $sub name] PURPOSE $purpose NETLIST [file normalize [dict get $sub file]] \
        LOAD [cibra::deck::num [dict get $s load]] STRIKES [join $strikes \n] \
        DUT [cibra::deck::instance [dict get $s kit] dut [dict get $sub name] [dict get $sub pins] $netmap]]]
    return [cibra::deck::fill latch $m]
}

proc cibra::latch::conditions {s purpose args} {
    return [dict merge [dict create purpose $purpose cell [dict get $s cell] kit [dict get $s kit] \
        corner [dict get $s corner] load [dict get $s load]] [dict create {*}$args]]
}

# ---- critical charge of the storage nodes ------------------------------------------

# A node's name in the deck and its rest level holding state q.
proc cibra::latch::Node {node} {
    variable nodes
    return xdut.[dict get $nodes $node net]
}
proc cibra::latch::rest {node q} {
    return [expr {$node eq "master" ? 1 - $q : $q}]
}

# The times of a strike run at node holding q: dict clk (PWL points, as
# cibra::seqcontrol::Pwl takes them) d td tstop.
proc cibra::latch::Striketimes {s node q} {
    variable nodes
    set rc [dict get $s rc]
    set r [cibra::spec::get dff_rest]
    set t [expr {$r + $rc / 2.0}]
    set clk [list {0 0 0} [list [expr {$t - $rc / 2.0}] 0 0] [list [expr {$t + $rc / 2.0}] 0 1]]
    if {![dict get $nodes $node clock]} {
        set t [expr {$t + $r + $rc}]
        lappend clk [list [expr {$t - $rc / 2.0}] 0 1] [list [expr {$t + $rc / 2.0}] 0 0]
    }
    set td [expr {$t + $rc / 2.0 + $r}]
    return [dict create clk $clk d [list [list 0 0 $q]] td $td \
        tstop [expr {$td + [cibra::spec::get dff_upset_tb] * [dict get $s tb]}]]
}

# The lines of one strike run: the sources and the transient.
proc cibra::latch::Strikerun {s w} {
    set vdd [dict get $s vdd]
    set lines [cibra::seqcontrol::Pwl v_in_clk [dict get $w clk] $vdd x]
    lappend lines {*}[cibra::seqcontrol::Pwl v_in_d [dict get $w d] $vdd x] \
        "tran 1p [cibra::strike::num [dict get $w tstop]] 0 [cibra::strike::num [dict get $s tmax]]"
    return $lines
}

# Q's level at the run's end (a vector expression).
proc cibra::latch::Qend {} {
    return "v(out_q)\[length(time) - 1\]"
}

# The strike text at node holding q, I0 in A.
proc cibra::latch::Strike {s w node q i0} {
    set st [dict create td [dict get $w td] ta [dict get $s ta] tb [dict get $s tb]]
    return [cibra::strike::strike $st [Node $node] [rest $node $q] $i0]
}

proc cibra::latch::Tag {s what} {
    return ${what}_[dict get $s cell]_[dict get $s corner]
}

# The bisection session of node holding q: dict job names node q lo hi.
proc cibra::latch::Qcritjob {s node q} {
    set w [Striketimes $s $node $q]
    set lo [cibra::spec::get strike_i0_lo]
    set hi [cibra::spec::get strike_i0_hi]
    set where $node$q
    set vi0 [string tolower vi0_[Node $node]]
    lassign [cibra::rounds::bisect $where b0 $vi0 [Qend] $q [dict get $s half] $lo $hi [Strikerun $s $w]] lines names
    set deck [Deck $s "critical charge of $node holding $q" [list [Strike $s $w $node $q 0]]]
    return [dict create job [list [Tag $s qcrit_${node}_$q] $deck [cibra::control::script [join $lines \n]] \
        [conditions $s qcrit node $node state $q lo $lo hi $hi]] names $names node $node q $q lo $lo hi $hi]
}

# A bisection's result: the Qcrit dict (cibra::rounds::Qcrit) of node.q,
# its ends checked (BRACKET) and its bracket's convergence (NOCONV).
proc cibra::latch::Qcritcollect {s plan dir text} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set node [dict get $plan node]
    set q [dict get $plan q]
    set where $node$q
    lassign [cibra::rounds::bracketed $v $where b0 $q [dict get $s half] [dict get $plan lo] [dict get $plan hi]] lo hi
    cibra::rounds::converged $lo $hi "$node of [dict get $s cell] holding $q"
    set r [cibra::rounds::Qcrit $s $where [Node $node] [rest $node $q] $lo $hi struck]
    return [dict replace $r state $q dir $dir]
}

# The fresh single-point decks of the charges qcrit (where -> Qcrit dict):
# I0 read back from the reported figure (uA) x (1 +- qcrit_agree).
proc cibra::latch::Agreeplans {s qcrit} {
    set a [cibra::spec::get qcrit_agree]
    set plans {}
    dict for {where r} $qcrit {
        lassign [split $where .] node q
        set i0 [cibra::strike::i0 read [dict get $r i0_uA]]
        set w [Striketimes $s $node $q]
        foreach {pt f} [list up [expr {1 + $a}] dn [expr {1 - $a}]] {
            set i [expr {$i0 * $f}]
            set name [cibra::measure::name qend $node$q agree_$pt]
            set lines [concat [Strikerun $s $w] [list "let $name = [Qend]" "set numdgt=10" "print $name"]]
            set deck [Deck $s "agreement $pt of $node holding $q" [list [Strike $s $w $node $q $i]]]
            lappend plans [dict create job [list [Tag $s agree_${node}_${q}_$pt] $deck [cibra::control::script [join $lines \n]] \
                [conditions $s agree node $node state $q point $pt i0 $i]] name $name where $where pt $pt i0 $i]
        }
    }
    return $plans
}

# Judge the fresh decks: at Q x 1.02 Q must end flipped, at Q x 0.98 not;
# each charge's agree {up {...} dn {...} verdict PASS|FAIL}.
proc cibra::latch::Agreecollect {s qcrit plans runs} {
    foreach p $plans run $runs {
        lassign $run dir text
        set v [dict get [cibra::measure::collect $dir $text [list [dict get $p name]]] [dict get $p name]]
        set where [dict get $p where]
        set q [lindex [split $where .] 1]
        set up [cibra::strike::upset $q $v [dict get $s half]]
        set pt [dict get $p pt]
        dict set qcrit $where agree $pt [dict create i0 [dict get $p i0] vext $v upset $up dir $dir]
        set ok [expr {$up == ($pt eq "up")}]
        if {!$ok || ![dict exists $qcrit $where agree verdict]} {
            dict set qcrit $where agree verdict [expr {$ok ? "PASS" : "FAIL"}]
        }
    }
    return $qcrit
}

# ---- the latching window ---------------------------------------------------------------

# The clock of the window runs: a first rising edge (50 % point) at t0
# takes D's rest level; CLK falls once Q has settled (dff_rest after the
# edge's ramp), where the sweep starts, half a period before the rising
# edge te; then a period T, high for half of it: te, te + T/2 (falls),
# te + T (rises).  The run ends dff_rest after the last edge's ramp, the
# settled clock-to-Q (at most 0.255 ns, spec dff_rest) behind it.  dict
# clk te from tstop.
proc cibra::latch::Clock {s} {
    set rc [dict get $s rc]
    set h [expr {$rc / 2.0}]
    set T [dict get $s period]
    set r [cibra::spec::get dff_rest]
    set t0 [expr {$r + $h}]
    set from [expr {$t0 + $rc + $r}]
    set te [expr {$from + $T / 2.0}]
    set clk [list {0 0 0}]
    foreach {t v} [list $t0 1 $from 0 $te 1 [expr {$te + $T / 2.0}] 0 [expr {$te + $T}] 1] {
        lappend clk [list [expr {$t - $h}] 0 [expr {1 - $v}]] [list [expr {$t + $h}] 0 $v]
    }
    return [dict create clk $clk te $te from $from tstop [expr {$te + $T + $h + $r}]]
}

# D's points: resting at v0, a pulse of width w whose leading edge's 50 %
# point is at x (the vector the session moves), edges of full ramp rd; a
# pulse narrower than its ramp is a triangle that peaks part way, its
# 50 % points still w apart.
proc cibra::latch::Dpulse {v0 w rd} {
    set v1 [expr {1 - $v0}]
    set h [expr {$rd / 2.0}]
    if {$w > $rd} {
        return [list [list 0 0 $v0] [list [expr {-$h}] 1 $v0] [list $h 1 $v1] \
            [list [expr {$w - $h}] 1 $v1] [list [expr {$w + $h}] 1 $v0]]
    }
    set p [expr {($w + $rd) / (2.0 * $rd)}]
    return [list [list 0 0 $v0] [list [expr {-$h}] 1 $v0] [list [expr {$w / 2.0}] 1 [expr {$v0 + ($v1 - $v0) * $p}]] \
        [list [expr {$w + $h}] 1 $v0]]
}

# The pulse polarity of a node resting at v0: 010 (rests low) or 101.
proc cibra::latch::polarity {v0} {
    return [cibra::strike::pulse $v0]
}

# The point name of polarity pol and width w (s): r0_w400 (D rests at
# 0, 400 ps).
proc cibra::latch::Point {pol w} {
    return r[expr {$pol eq "010" ? 0 : 1}]_w[expr {round($w * 1e12)}]
}

# The session of polarity pol ("010": D rests low) and width w (s): dict
# job name pol w steps.
proc cibra::latch::Windowjob {s pol w} {
    set v0 [expr {$pol eq "010" ? 0 : 1}]
    set n [cibra::spec::get latch_steps]
    set c [Clock $s]
    set T [dict get $s period]
    set vdd [dict get $s vdd]
    set half [cibra::strike::num [dict get $s half]]
    set from [cibra::strike::num [dict get $c from]]
    set name [cibra::measure::name latched D [Point $pol $w]]
    # Q's extreme after the sweep starts, toward !v0.
    set ext [expr {$v0 ? "vecmin(v(out_q) + [cibra::strike::num $vdd] * (time lt $from))" : "vecmax(v(out_q) * (time ge $from))"}]
    set cmp [expr {$v0 ? "lt" : "gt"}]
    set lines [cibra::seqcontrol::Pwl v_in_clk [dict get $c clk] $vdd x]
    lappend lines "let l_n = 0" "let l_k = 0" "while l_k lt $n" \
        "  let x = $from + l_k * [cibra::strike::num [expr {$T / $n}]]" \
        {*}[lmap l [cibra::seqcontrol::Pwl v_in_d [Dpulse $v0 $w [dict get $s rd]] $vdd x] {string cat "  " $l}] \
        "  tran 1p [cibra::strike::num [dict get $c tstop]] 0 [cibra::strike::num [dict get $s dtmax]]" \
        "  let l_x = $ext" "  if l_x $cmp $half" "    let l_n = l_n + 1" "  end" \
        "  destroy all" "  let l_k = l_k + 1" "end" "let $name = l_n" "print $name"
    set deck [Deck $s "latching window, pulse $pol of [format %g [expr {$w * 1e12}]] ps at D"]
    return [dict create job [list [Tag $s latch_[Point $pol $w]] $deck [cibra::control::script [join $lines \n]] \
        [conditions $s window pulse $pol width $w steps $n period $T slew [cibra::spec::get latch_slew]]] \
        name $name pol $pol w $w steps $n]
}

# A window session's result: dict pol w steps latched fraction dir.
proc cibra::latch::Windowcollect {plan dir text} {
    set v [cibra::measure::collect $dir $text [list [dict get $plan name]]]
    set k [expr {round([dict get $v [dict get $plan name]])}]
    return [dict create pol [dict get $plan pol] w [dict get $plan w] steps [dict get $plan steps] \
        latched $k fraction [expr {double($k) / [dict get $plan steps]}] dir $dir]
}

# ---- the study ------------------------------------------------------------------------

# The critical charges of the storage nodes (with qcrit 1) and the
# latching window at widths (s), both polarities, every session side by
# side: dict qcrit (node.q -> Qcrit dict with agree; empty with qcrit 0)
# window (list of Windowcollect dicts).  With a tag, progress lines.
proc cibra::latch::study {s widths {qcrit 1} {tag {}}} {
    variable nodes
    Progress $tag 1 "[expr {$qcrit ? "the storage nodes' critical charges; " : ""}]the latching window at [llength $widths] widths, both polarities"
    set qplans {}
    foreach node [expr {$qcrit ? [dict keys $nodes] : {}}] {
        foreach q {0 1} { lappend qplans [Qcritjob $s $node $q] }
    }
    set wplans {}
    foreach pol {010 101} {
        foreach w $widths { lappend wplans [Windowjob $s $pol $w] }
    }
    set runs [cibra::runner::batch [lmap p [concat $qplans $wplans] {dict get $p job}]]
    set qcrit [dict create]
    foreach p $qplans run [lrange $runs 0 [llength $qplans]-1] {
        dict set qcrit [dict get $p node].[dict get $p q] [Qcritcollect $s $p {*}$run]
    }
    set window [lmap p $wplans run [lrange $runs [llength $qplans] end] {Windowcollect $p {*}$run}]
    set aplans [Agreeplans $s $qcrit]
    if {[llength $aplans]} {
        Progress $tag 2 "fresh decks of the storage nodes' critical charges"
        set qcrit [Agreecollect $s $qcrit $aplans [cibra::runner::batch [lmap p $aplans {dict get $p job}]]]
    }
    return [dict create qcrit $qcrit window $window]
}

proc cibra::latch::Progress {tag k what} {
    if {$tag ne ""} { cibra::report::progress $tag $k 2 "round $k: $what" }
}
