# rounds.tcl -- a chain study: critical charge by bisection, pulse widths
# along the chain in windows, tpLH/tpHL, in rounds of ngspice sessions.
#
# A chain study (lib/set/chain.tcl builds the chain) runs in four rounds of
# ngspice sessions, each round's sessions side by side (and, in the study,
# every chain's at once):
#   1 one session: tpLH/tpHL of every stage from a ramp, and the critical
#     charges of three struck nodes (INV001, an odd and an even node further
#     down) by geometric bisection;
#   2 one session: the widths at every node for each strike (factors on
#     INV001's critical I0), in windows (lib/set/window.tcl); and the fresh
#     single-point decks of the three critical charges;
#   3 one session: the propagated critical charge (the pulse still crosses
#     VDD/2 at the chain's last node), bisection bracketed by round 2 (where
#     no strike reached the last node, probed first near the estimate the
#     widths give, the probes deciding the steps they can);
#   4 its fresh single-point decks.

namespace eval cibra::rounds {
}

# Options of a chain, with defaults.
proc cibra::rounds::defaults {} {
    return [dict create -kit {} -corner {} -kind load1 -odd-cell {} \
        -length [cibra::spec::get chain_length] -input 0 -tb [cibra::spec::get tau_beta_1]]
}

# Check the options and build the study's setup: dict chain geometry kit
# corner vdd th td ta tb tmax q (the odd node further down, INVq; INVq+1
# the even one) p (where INVq sits in its window) ts (the corner's time
# scale of the chain's cells, lib/set/timescale.tcl: tmax, the tp ramp,
# the windows' allowances and the struck node's run are stretched by it)
# label.
proc cibra::rounds::setup {netlist cell o} {
    set kit [cibra::kit::resolve [dict get $o kit]]
    set c [cibra::kit::corner [cibra::kit::defaultcorner $kit [dict get $o corner]] $kit]
    set length [cibra::flags::number -length [dict get $o length] int 8 999]
    set tb [cibra::flags::number -tb [dict get $o tb] double 1e-12 1e-6 s]
    set ta [cibra::spec::get tau_alpha]
    if {$tb <= $ta} {
        cibra::report::raise BADVALUE "-tb ($tb s) must exceed tau_alpha ($ta s)"
    }
    cibra::chain::check [dict get $o kind] [dict get $o odd-cell] $length [dict get $o input]
    set corner [dict get $c name]
    set spine [cibra::chain::stagecell $kit $netlist $cell $corner]
    set odd {}
    if {[dict get $o odd-cell] ne ""} {
        set odd [cibra::chain::stagecell $kit $netlist [dict get $o odd-cell] $corner]
    }
    set chain [cibra::chain::make [dict get $o kind] $spine $odd $length [dict get $o input]]
    return [setupchain $chain $kit $corner $tb]
}

proc cibra::rounds::setupchain {chain kit corner tb} {
    set c [cibra::kit::corner $corner $kit]
    set vdd [dict get $c vdd]
    set g [cibra::window::geometry $chain]
    set length [dict get $chain length]
    # The odd node further down: the document's INV067 where the chain is
    # long enough, else the odd node nearest its middle.
    # In a windowed chain INVq sits at node p of a window that starts at
    # INV(q-p) and must end inside the chain.
    set q [expr {min(67, 2 * (($length / 2 - 1) / 2) + 1)}]
    set probe [cibra::spec::get chain_probe_stage]
    set m [dict get $g m]
    set p [expr {$m < $length ? $probe : $q}]
    if {$m < $length && $q - $p + $m > $length} {
        set q [expr {$length - $m + $p}]
        if {$q % 2 == 0} { incr q -1 }
    }
    # The times that follow the gates' speed, stretched at a slower corner
    # (lib/set/timescale.tcl): ts 1 at the kit's default corner.
    set ts [cibra::timescale::cells $kit $corner [dict values [dict get $chain cells]]]
    return [dict create chain $chain geometry $g kit $kit corner $corner vdd $vdd \
        th [expr {$vdd * [cibra::spec::get upset_fraction]}] td [cibra::spec::get strike_delay] \
        ta [cibra::spec::get tau_alpha] tb $tb tmax [expr {[cibra::spec::get set_tmax] * $ts}] q $q p $p \
        ts $ts label [cibra::chain::label $chain]]
}

# The struck nodes of a study: name -> local node in its window deck.
proc cibra::rounds::Struck {s} {
    set q [dict get $s q]
    set p [dict get $s p]
    return [dict create INV001 INV001 [cibra::chain::node $q] [cibra::chain::node $p] \
        [cibra::chain::node [expr {$q + 1}]] [cibra::chain::node [expr {$p + 1}]]]
}

# The window deck of a study: the chain's first m stages, a strike source
# (I0 = 0 unless given in i0s, a dict local-node -> A) at each struck node.
proc cibra::rounds::Deck {s purpose {i0s {}}} {
    set chain [dict get $s chain]
    set strikes [dict create]
    foreach local [lsort -unique [dict values [Struck $s]]] {
        set i [expr {[dict exists $i0s $local] ? [dict get $i0s $local] : 0}]
        dict set strikes $local [cibra::strike::strike $s $local [cibra::chain::rest $chain $local] $i]
    }
    return [cibra::chain::deck [dict get $s kit] [dict get $s corner] $chain \
        [dict get $s geometry m] $purpose $strikes]
}

proc cibra::rounds::conditions {s purpose args} {
    set chain [dict get $s chain]
    return [dict merge [dict create purpose $purpose kit [dict get $s kit] corner [dict get $s corner] \
        kind [dict get $chain kind] length [dict get $chain length] input [dict get $chain input] \
        tb [dict get $s tb] label [dict get $s label]] [dict create {*}$args]]
}

proc cibra::rounds::tag {s purpose} {
    return ${purpose}_[dict get $s label]_tb[format %.0f [expr {[dict get $s tb] * 1e12}]]
}

# The tp ramp at INV000: 0 -> VDD at t0, back to 0 after width.
proc cibra::rounds::Ramp {s} {
    set m [dict get $s geometry m]
    set ts [dict get $s ts]
    set allow [expr {[cibra::spec::get window_stage_allow] * $ts}]
    set t0 100e-12
    set ramp [expr {[cibra::spec::get tp_ramp] * $ts}]
    set width [expr {200e-12 * $ts + $m * $allow}]
    return [list $t0 $ramp $width [expr {$t0 + 2 * ($ramp + $width)}]]
}

# Lines of the ramp run: tplh__INVk__eE / tphl__INVk__eE of every stage k of
# the window deck for input edge E (0 rise, 1 fall), VDD/2 to VDD/2.
proc cibra::rounds::Tplines {s} {
    lassign [Ramp $s] t0 ramp width tstop
    set vdd [dict get $s vdd]
    set th [cibra::strike::num [dict get $s th]]
    set lines [list "alter @vdrv\[pwl\] = \[ 0 0 [cibra::strike::num $t0] 0 [cibra::strike::num [expr {$t0 + $ramp}]] [cibra::strike::num $vdd] [cibra::strike::num [expr {$t0 + $ramp + $width}]] [cibra::strike::num $vdd] [cibra::strike::num [expr {$t0 + 2 * $ramp + $width}]] 0 \]" \
        "tran 1p [cibra::strike::num $tstop] 0 [cibra::strike::num [dict get $s tmax]]"]
    set names {}
    for {set k 1} {$k <= [dict get $s geometry m]} {incr k} {
        foreach e {0 1} {
            set inrise [expr {(($k - 1) % 2 == 0) == ($e == 0)}]
            set q [expr {$inrise ? "tphl" : "tplh"}]
            set name [cibra::measure::name $q [cibra::chain::node $k] e$e]
            lappend names $name
            lappend lines "meas tran $name trig v([string tolower [cibra::chain::node [expr {$k - 1}]]]) val=$th [expr {$inrise ? "rise" : "fall"}]=1 targ v([string tolower [cibra::chain::node $k]]) val=$th [expr {$inrise ? "fall" : "rise"}]=1"
        }
    }
    set vin [cibra::strike::num [expr {[dict get $s chain input] ? $vdd : 0}]]
    lappend lines "destroy all" "alter @vdrv\[pwl\] = \[ 0 $vin 1 $vin \]"
    return [list $lines $names]
}

# Iterations of a geometric bisection from [lo, hi] to a bracket narrower
# than spec bisect_bound: a count, never a time.
proc cibra::rounds::iterations {lo hi} {
    set b [cibra::spec::get bisect_bound]
    return [expr {int(ceil(log(log($hi / $lo) / -log(1 - $b)) / log(2))) + 1}]
}

# The end of a struck node's run: strike_delay + qcrit_tstop_tb tau_beta,
# stretched by the corner's time scale (at a slow corner the node's own
# recovery, not the strike, sets when its extreme comes).
proc cibra::rounds::Qtstop {s} {
    return [expr {[dict get $s td] + [cibra::spec::get qcrit_tstop_tb] * [dict get $s tb] * [dict get $s ts]}]
}

# Lines of the in-session bisections on the struck nodes: per node the two
# ends checked (k0 must not upset, k1 must), then a fixed count of
# geometric halvings.  The run lasts strike_delay + qcrit_tstop_tb tb.
proc cibra::rounds::Bisectlines {s lo hi} {
    set chain [dict get $s chain]
    set tran [list "tran 1p [cibra::strike::num [Qtstop $s]] 0 [cibra::strike::num [dict get $s tmax]]"]
    set lines {}
    set names {}
    dict for {node local} [Struck $s] {
        lassign [bisect $node s0 [string tolower vi0_$local] v([string tolower $local]) \
            [cibra::chain::rest $chain $local] [dict get $s th] $lo $hi $tran] l n
        lappend lines {*}$l
        lappend names {*}$n
    }
    return [list $lines $names]
}

# Lines of one in-session bisection on I0 (the dc source vi0 of a strike)
# judged by the extreme of probe (a vector expression, v(NODE)) against th,
# the probe resting at level rest: the two ends run first (k0 must not
# upset, k1 must; vext__NODE__k0, vext__NODE__k1), then a fixed count of
# geometric halvings (iterations), which with guard 1 run only when k1
# upsets.  tran: the lines of one run.  The bracket is left in
# bisect_lo__NODE__PT and bisect_hi__NODE__PT.  Returns {lines names}.
proc cibra::rounds::bisect {node pt vi0 probe rest th lo hi tran {guard 0}} {
    lassign [cibra::strike::sense $rest] f cmp
    set th [cibra::strike::num $th]
    set n [iterations $lo $hi]
    set lines {}
    set names {}
    if {$guard} {
        # b_up, in the const plot, outlives the run that sets it.
        lappend lines "setplot const" "let b_up = 0"
    }
    foreach {k value} [list k0 $lo k1 $hi] {
        set name [cibra::measure::name vext $node $k]
        lappend names $name
        lappend lines "alter $vi0 dc = [cibra::strike::num $value]" {*}$tran "let $name = ${f}($probe)" "print $name"
        if {$guard && $k eq "k1"} {
            lappend lines "if $name $cmp $th" "  let b_up = 1" "end"
        }
        lappend lines "destroy all"
    }
    set loop [list "let b_n = 0" "while b_n lt $n" \
        "  let b_mid = sqrt(b_lo * b_hi)" "  alter $vi0 dc = b_mid" {*}[lmap l $tran {string cat "  " $l}] \
        "  let b_x = ${f}($probe)" "  if b_x $cmp $th" "    let b_hi = b_mid" "  else" "    let b_lo = b_mid" "  end" \
        "  destroy all" "  let b_n = b_n + 1" "end"]
    lappend lines "let b_lo = [cibra::strike::num $lo]" "let b_hi = [cibra::strike::num $hi]"
    if {$guard} {
        lappend lines "if b_up eq 1" {*}[lmap l $loop {string cat "  " $l}] "end"
    } else {
        lappend lines {*}$loop
    }
    lappend lines "alter $vi0 dc = 0"
    foreach e {lo hi} {
        set name [cibra::measure::name bisect_$e $node $pt]
        lappend names $name
        lappend lines "let $name = b_$e" "print $name"
    }
    return [list $lines $names]
}

proc cibra::rounds::Round1 {s} {
    set lo [cibra::spec::get strike_i0_lo]
    set hi [cibra::spec::get strike_i0_hi]
    lassign [Tplines $s] tl tn
    lassign [Bisectlines $s $lo $hi] bl bn
    set control [cibra::control::script [join [concat [cibra::window::head [dict get $s geometry m]] $tl $bl] \n]]
    return [dict create job [list [tag $s round1] [Deck $s "tpLH/tpHL and struck nodes"] $control \
        [conditions $s round1 lo $lo hi $hi]] names [concat $tn $bn] lo $lo hi $hi]
}

# Per stage k: {tplh tphl}; per kind (odd, even: stages p and p+1 of the
# ramp run, where each sees the chain's own edges) the same.
proc cibra::rounds::Collect1 {s plan dir text} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set chain [dict get $s chain]
    lassign [Tpcollect $s $v] tps kinds
    set qcrit [dict create]
    dict for {node local} [Struck $s] {
        set r [cibra::chain::rest $chain $local]
        lassign [bracketed $v $node s0 $r [dict get $s th] [dict get $plan lo] [dict get $plan hi]] lo hi
        converged $lo $hi "$node (struck node)"
        dict set qcrit $node [Qcrit $s $node $local $r $lo $hi struck]
    }
    return [dict create tps $tps kinds $kinds qcrit $qcrit dir1 $dir]
}

# From the ramp run's values: per stage k {tplh tphl}, and per kind (odd,
# even: stages p and p+1, where each sees the chain's own edges).
proc cibra::rounds::Tpcollect {s v} {
    set tps [dict create]
    for {set k 1} {$k <= [dict get $s geometry m]} {incr k} {
        foreach q {tplh tphl} {
            set e [expr {($q eq "tphl") == (($k - 1) % 2 == 0) ? 0 : 1}]
            dict set tps $k $q [dict get $v [cibra::measure::name $q [cibra::chain::node $k] e$e]]
        }
    }
    set probe [expr {min([cibra::spec::get chain_probe_stage], [dict get $s geometry m] - 1)}]
    if {$probe % 2 == 0} { incr probe -1 }
    return [list $tps [dict create odd [dict get $tps $probe] even [dict get $tps [expr {$probe + 1}]]]]
}

proc cibra::rounds::Qcrit {s node local r lo hi kind} {
    return [dict create node $node local $local rest $r pulse [cibra::strike::pulse $r] kind $kind \
        lo $lo hi $hi i0 $hi i0_uA [cibra::strike::i0 show $hi] q [expr {$hi * ([dict get $s tb] - [dict get $s ta])}] found 1]
}

# The ends of a bisection (bisect's values v): the lower end lo must not
# upset the node (resting at r), the upper end hi must, else BRACKET.
# Returns the final bracket {lo hi}.
proc cibra::rounds::bracketed {v node pt r th lo hi} {
    set v0 [dict get $v [cibra::measure::name vext $node k0]]
    set v1 [dict get $v [cibra::measure::name vext $node k1]]
    if {[cibra::strike::upset $r $v0 $th]} {
        cibra::report::raise BRACKET [format "I0 = %.6g uA already crosses VDD/2 at %s (rests %s): extreme %.4g V vs %.4g V; is the cell inverting?" \
            [cibra::strike::i0 show $lo] $node [expr {$r ? "high" : "low"}] $v0 $th]
    }
    if {![cibra::strike::upset $r $v1 $th]} {
        cibra::report::raise BRACKET [format "I0 = %.6g uA does not cross VDD/2 at %s: extreme %.4g V vs %.4g V; raise the upper end of the bracket" \
            [cibra::strike::i0 show $hi] $node $v1 $th]
    }
    return [list [dict get $v [cibra::measure::name bisect_lo $node $pt]] [dict get $v [cibra::measure::name bisect_hi $node $pt]]]
}

# The convergence check of a bisection: the final bracket must be narrower
# than spec bisect_bound relative to its upper end.
proc cibra::rounds::converged {lo hi what} {
    set bound [cibra::spec::get bisect_bound]
    if {!($hi > 0) || ($hi - $lo) / $hi >= $bound} {
        cibra::report::raise NOCONV [format "bisection on I0 for %s did not converge: bracket \[%.6g, %.6g\] uA is %.3g of its upper end, bound %.3g (the count of halvings follows spec bisect_bound)" \
            $what [cibra::strike::i0 show $lo] [cibra::strike::i0 show $hi] [expr {$hi > 0 ? ($hi - $lo) / $hi : 1.0}] $bound]
    }
    return 1
}

# The strikes: factors on INV001's critical I0, sorted; every one is
# scored (k is the corner's, lib/set/kinject.tcl).
proc cibra::rounds::Strikes {r1} {
    set icrit [dict get $r1 qcrit INV001 hi]
    return [lmap f [lsort -real [cibra::spec::get chain_strikes]] {expr {$f * $icrit}}]
}

proc cibra::rounds::Windowrun {s i0 point final} {
    return [cibra::window::run [dict create chain [dict get $s chain] geometry [dict get $s geometry] \
        vdd [dict get $s vdd] th [dict get $s th] td [dict get $s td] tb [dict get $s tb] \
        tmax [dict get $s tmax] ts [dict get $s ts] strike INV001 i0 $i0 point $point final $final]]
}

proc cibra::rounds::Widthjob {s i0s} {
    set lines [cibra::window::head [dict get $s geometry m]]
    set names {}
    set j 0
    foreach i $i0s {
        lappend lines {*}[Windowrun $s [cibra::strike::num $i] i$j 0]
        for {set k 1} {$k <= [dict get $s chain length]} {incr k} {
            lappend names [cibra::measure::name width [cibra::chain::node $k] i$j]
        }
        incr j
    }
    return [dict create job [list [tag $s widths] [Deck $s widths] [cibra::control::script [join $lines \n]] \
        [conditions $s widths i0 $i0s]] names $names]
}

# A fresh single-point deck: one strike at local node at I0 i, its own
# ngspice process; the extreme at node (local name) or, windowed, at the
# chain's last node.
proc cibra::rounds::Agreejob {s node local i pt windowed} {
    set chain [dict get $s chain]
    set name [cibra::measure::name vext $node agree_$pt]
    if {$windowed} {
        set lines [concat [cibra::window::head [dict get $s geometry m]] [Windowrun $s [cibra::strike::num $i] "" 1] \
            [list "let $name = w_final" "print $name"]]
        set deck [Deck $s "agreement $pt"]
    } else {
        lassign [cibra::strike::sense [cibra::chain::rest $chain $local]] f
        set lines [list "tran 1p [cibra::strike::num [Qtstop $s]] 0 [cibra::strike::num [dict get $s tmax]]" \
            "let $name = ${f}(v([string tolower $local]))" "set numdgt=10" "print $name"]
        set deck [Deck $s "agreement $pt" [dict create $local $i]]
    }
    return [dict create job [list [tag $s agree_${node}_$pt] $deck [cibra::control::script [join $lines \n]] \
        [conditions $s agree node $node point $pt i0 $i]] name $name node $node pt $pt i0 $i]
}

# The agreement plans of the critical charges in qcrit (a dict node ->
# Qcrit dict).  I0 is read back from the reported figure (uA).
proc cibra::rounds::agreeplans {s qcrit} {
    set a [cibra::spec::get qcrit_agree]
    set plans {}
    dict for {node q} $qcrit {
        if {![dict get $q found]} continue
        set i0 [cibra::strike::i0 read [dict get $q i0_uA]]
        foreach {pt factor} [list up [expr {1 + $a}] dn [expr {1 - $a}]] {
            lappend plans [Agreejob $s $node [dict get $q local] [expr {$i0 * $factor}] $pt \
                [expr {[dict get $q kind] eq "propagated"}]]
        }
    }
    return $plans
}

# Judge the fresh decks: at Q x 1.02 an upset, at Q x 0.98 none (the
# limit qcrit_agree); the node's agree verdict PASS or FAIL.
proc cibra::rounds::agreecollect {s qcrit plans runs} {
    set a [cibra::spec::get qcrit_agree]
    foreach p $plans run $runs {
        lassign $run dir text
        cibra::window::check $dir $text
        set node [dict get $p node]
        set vext [dict get [cibra::measure::collect $dir $text [list [dict get $p name]]] [dict get $p name]]
        set q [dict get $qcrit $node]
        set r [expr {[dict get $q kind] eq "propagated" ? [cibra::chain::rest [dict get $s chain] [dict get $s chain length]] : [dict get $q rest]}]
        set up [cibra::strike::upset $r $vext [dict get $s th]]
        set pt [dict get $p pt]
        dict set qcrit $node agree $pt [dict create i0 [dict get $p i0] vext $vext upset $up dir $dir]
        if {[cibra::gate::bound $up [expr {$pt eq "up" ? 1 : 0}] eq] ne "PASS"} {
            dict set qcrit $node agree verdict FAIL
            # agree_bad: the node's list of messages, one per failed deck.
            set bad [expr {[dict exists $qcrit $node agree_bad] ? [dict get $qcrit $node agree_bad] : {}}]
            lappend bad [format "%s at Q x %.2f (I0 = %.6g uA): %s (extreme %.4g V vs VDD/2 = %.4g V)" \
                $node [expr {$pt eq "up" ? 1 + $a : 1 - $a}] [cibra::strike::i0 show [dict get $p i0]] \
                [expr {$up ? "upsets, must not" : "does not upset, must"}] $vext [dict get $s th]]
            dict set qcrit $node agree_bad $bad
        } elseif {![dict exists $qcrit $node agree verdict]} {
            dict set qcrit $node agree verdict PASS
        }
    }
    return $qcrit
}

# Bracket of the propagated critical I0 from the widths: below, the largest
# strike whose pulse did not reach the last node (or INV001's own lower
# end); above, the smallest that did.  No strike reached: candidates
# doubling from the largest strike up to strike_i0_hi, tried in the session.
proc cibra::rounds::Bracket3 {s r1 i0s widths} {
    set last [cibra::chain::node [dict get $s chain length]]
    set lo [dict get $r1 qcrit INV001 lo]
    set hi {}
    set j 0
    foreach i $i0s {
        if {[dict get $widths [cibra::measure::name width $last i$j]] > 0} {
            if {$hi eq "" || $i < $hi} { set hi $i }
        } elseif {$i > $lo} {
            set lo $i
        }
        incr j
    }
    set candidates {}
    if {$hi eq ""} {
        set c [lindex $i0s end]
        while {[set c [expr {2 * $c}]] < [cibra::spec::get strike_i0_hi]} { lappend candidates $c }
        lappend candidates [cibra::spec::get strike_i0_hi]
    }
    return [list $lo $hi $candidates]
}

# The propagated critical I0 estimated from the widths when no strike
# reached the last node: the node each strike's pulse last reached against
# ln I0, on the line through the two largest strikes, carried to the last
# node.  {} when those two give no rising line.
proc cibra::rounds::Reach3 {s i0s widths} {
    set length [dict get $s chain length]
    set pts {}
    set j 0
    foreach i $i0s {
        for {set k $length} {$k >= 1} {incr k -1} {
            if {[dict get $widths [cibra::measure::name width [cibra::chain::node $k] i$j]] > 0} break
        }
        if {$k >= 1} { lappend pts $i $k }
        incr j
    }
    if {[llength $pts] < 4} { return {} }
    lassign [lrange $pts end-3 end] ia ka ib kb
    if {!($ib > $ia && $kb > $ka)} { return {} }
    return [expr {$ib * exp(($length - $kb) * log($ib / $ia) / ($kb - $ka))}]
}

# Probes of the propagated critical I0 (no strike reached): the estimate
# divided and multiplied by spec prop_probe_step, those above lo and not
# above strike_i0_hi.  Run before the candidates and the bisection, they
# decide the steps whose I0 lies at or under a probe that did not reach or
# at or over one that did, which are then not simulated: the bracket at
# the end is the plain bisection's.
proc cibra::rounds::Probes3 {s lo i0s widths} {
    set est [Reach3 $s $i0s $widths]
    if {$est eq ""} { return {} }
    set g [cibra::spec::get prop_probe_step]
    return [lmap p [list [expr {$est / $g}] [expr {$est * $g}]] {
        expr {$p > $lo && $p <= [cibra::spec::get strike_i0_hi] ? $p : [continue]}
    }]
}

# One trial of round 3 at I0 x (a number or a vector name): {lines test},
# test the ngspice condition true when the pulse reaches the last node.
# Without probes a windowed run; with them, the probes' verdict where one
# decides it (b_up), else the windowed run.
proc cibra::rounds::Trial3 {s x cmp th probed} {
    if {!$probed} { return [list [Windowrun $s $x "" 1] "w_final $cmp $th"] }
    return [list [list "let b_x = $x" "if b_x le p_lo" "  let b_up = 0" "else" "  let b_up = 1" "  if b_x lt p_hi" \
        {*}[lmap l [Windowrun $s b_x "" 1] {string cat "    " $l}] \
        "    let b_up = 0" "    if w_final $cmp $th" "      let b_up = 1" "    end" "  end" "end"] "b_up eq 1"]
}

# Lines of the probes: p_lo the largest I0 known not to reach the last
# node, p_hi the smallest known to; each probe between them run.
proc cibra::rounds::Probelines3 {s lo probes cmp th} {
    set lines [list "let p_lo = [cibra::strike::num $lo]" "let p_hi = [cibra::strike::num [expr {2 * [cibra::spec::get strike_i0_hi]}]]"]
    foreach p [lmap p $probes {cibra::strike::num $p}] {
        lappend lines "if $p gt p_lo" "  if $p lt p_hi" {*}[lmap l [Windowrun $s $p "" 1] {string cat "    " $l}] \
            "    if w_final $cmp $th" "      let p_hi = $p" "    else" "      let p_lo = $p" "    end" "  end" "end"
    }
    return $lines
}

proc cibra::rounds::Round3 {s r1 i0s widths} {
    lassign [Bracket3 $s $r1 $i0s $widths] lo hi candidates
    set probes [expr {$hi eq "" ? [Probes3 $s $lo $i0s $widths] : {}}]
    set probed [expr {[llength $probes] > 0}]
    set chain [dict get $s chain]
    set last [cibra::chain::node [dict get $chain length]]
    lassign [cibra::strike::sense [cibra::chain::rest $chain [dict get $chain length]]] f cmp
    set th [cibra::strike::num [dict get $s th]]
    set lines [cibra::window::head [dict get $s geometry m]]
    if {$probed} { lappend lines {*}[Probelines3 $s $lo $probes $cmp $th] }
    lappend lines "let b_lo = [cibra::strike::num $lo]"
    if {$hi ne ""} {
        lappend lines "let b_hi = [cibra::strike::num $hi]" "let b_found = 1"
        set n [iterations $lo $hi]
    } else {
        # Candidates in turn until one reaches the last node.
        lappend lines "let b_hi = 0" "let b_found = 0"
        foreach c $candidates {
            lassign [Trial3 $s [cibra::strike::num $c] $cmp $th $probed] trial test
            lappend lines "if b_found eq 0" {*}[lmap l $trial {string cat "  " $l}] \
                "  if $test" "    let b_hi = [cibra::strike::num $c]" "    let b_found = 1" "  else" "    let b_lo = [cibra::strike::num $c]" "  end" "end"
        }
        set n [iterations 1 2]
    }
    lassign [Trial3 $s b_mid $cmp $th $probed] trial test
    lappend lines "if b_found eq 1" "  let b_n = 0" "  while b_n lt $n" "    let b_mid = sqrt(b_lo * b_hi)" \
        {*}[lmap l $trial {string cat "    " $l}] \
        "    if $test" "      let b_hi = b_mid" "    else" "      let b_lo = b_mid" "    end" \
        "    let b_n = b_n + 1" "  end" "end"
    set names {}
    foreach e {lo hi found} {
        set name [cibra::measure::name bisect_$e $last p0]
        lappend names $name
        lappend lines "let $name = b_$e" "print $name"
    }
    set more [expr {$probed ? [list probes $probes] : {}}]
    return [dict create job [list [tag $s round3] [Deck $s "propagated critical charge"] \
        [cibra::control::script [join $lines \n]] [conditions $s round3 lo $lo hi $hi candidates $candidates {*}$more]] \
        names $names lo $lo hi $hi candidates $candidates probes $probes]
}

proc cibra::rounds::Collect3 {s plan dir text} {
    cibra::window::check $dir $text
    set last [cibra::chain::node [dict get $s chain length]]
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set found [expr {[dict get $v [cibra::measure::name bisect_found $last p0]] > 0.5}]
    set lo [dict get $v [cibra::measure::name bisect_lo $last p0]]
    set hi [dict get $v [cibra::measure::name bisect_hi $last p0]]
    if {!$found} {
        return [dict create node $last local INV001 rest 1 kind propagated found 0 lo $lo hi {} \
            cibra::strike::i0 {} i0_uA {} q {} above [expr {$lo * ([dict get $s tb] - [dict get $s ta])}]]
    }
    converged $lo $hi "$last (propagated from INV001)"
    set q [Qcrit $s $last INV001 [cibra::chain::rest [dict get $s chain] INV001] $lo $hi propagated]
    return $q
}

# Run the chain studies of setups (a list of Setup dicts) round by round,
# each round's sessions of every chain side by side; each with the corner's
# k (its kfit, else cibra::kinject::attach's).  Returns a list of
# result dicts (Analyse), in the order of setups.  With a tag, a progress
# line on stderr as each of the four rounds starts.
proc cibra::rounds::studies {setups {tag {}}} {
    set setups [lmap s $setups {cibra::kinject::attach $s}]
    # Round 1.
    Progress $tag 1 "tpLH/tpHL and the struck nodes' critical charges"
    set plans [lmap s $setups {Round1 $s}]
    set r1s [lmap s $setups p $plans run [cibra::runner::batch [lmap p $plans {dict get $p job}]] {
        Collect1 $s $p {*}$run
    }]
    # Round 2: widths, and the fresh decks of the struck nodes.
    Progress $tag 2 "widths at every node per strike, fresh decks of the struck nodes"
    set jobs {}
    set w2 {}
    set a2 {}
    foreach s $setups r1 $r1s {
        set i0s [Strikes $r1]
        set wp [Widthjob $s $i0s]
        set ap [agreeplans $s [dict get $r1 qcrit]]
        lappend w2 [list $i0s $wp]
        lappend a2 $ap
        lappend jobs [dict get $wp job] {*}[lmap p $ap {dict get $p job}]
    }
    set runs [cibra::runner::batch $jobs]
    set r2s {}
    foreach s $setups r1 $r1s w $w2 ap $a2 {
        lassign $w i0s wp
        lassign [lindex $runs 0] dir text
        cibra::window::check $dir $text
        set widths [cibra::measure::collect $dir $text [dict get $wp names]]
        set n [llength $ap]
        set qcrit [agreecollect $s [dict get $r1 qcrit] $ap [lrange $runs 1 $n]]
        set runs [lrange $runs [expr {$n + 1}] end]
        lappend r2s [dict create i0s $i0s widths $widths qcrit $qcrit dir2 $dir]
    }
    # Round 3: the propagated critical charge.
    Progress $tag 3 "the propagated critical charge"
    set plans [lmap s $setups r1 $r1s r2 $r2s {Round3 $s $r1 [dict get $r2 i0s] [dict get $r2 widths]}]
    set r3s [lmap s $setups p $plans run [cibra::runner::batch [lmap p $plans {dict get $p job}]] {
        Collect3 $s $p {*}$run
    }]
    # Round 4: its fresh decks.
    Progress $tag 4 "fresh decks of the propagated critical charge"
    set jobs {}
    set a4 {}
    foreach s $setups q $r3s {
        set last [dict get $q node]
        set ap [agreeplans $s [dict create $last $q]]
        lappend a4 $ap
        lappend jobs {*}[lmap p $ap {dict get $p job}]
    }
    set runs [cibra::runner::batch $jobs]
    set out {}
    foreach s $setups r1 $r1s r2 $r2s q $r3s ap $a4 {
        set n [llength $ap]
        set qcrit [dict get $r2 qcrit]
        dict set qcrit [dict get $q node] $q
        if {$n} {
            set qcrit [agreecollect $s $qcrit $ap [lrange $runs 0 [expr {$n - 1}]]]
            set runs [lrange $runs $n end]
        }
        lappend out [cibra::chainfit::analyse $s $r1 [dict replace $r2 qcrit $qcrit]]
    }
    return $out
}

# Round k of a study's four starts: a progress line when tag is given.
proc cibra::rounds::Progress {tag k what} {
    if {$tag ne ""} { cibra::report::progress $tag $k 4 "round $k: $what" }
}

# The session of one strike at INV001 (I0 in A): dict job names.
proc cibra::rounds::onejob {s i0} {
    lassign [Tplines $s] tl tn
    set lines [concat [cibra::window::head [dict get $s geometry m]] $tl [Windowrun $s [cibra::strike::num $i0] i0 0]]
    set names $tn
    for {set k 1} {$k <= [dict get $s chain length]} {incr k} {
        lappend names [cibra::measure::name width [cibra::chain::node $k] i0]
    }
    return [dict create job [list [tag $s one_[format %.6g [cibra::strike::i0 show $i0]]uA] [Deck $s "one strike"] \
        [cibra::control::script [join $lines \n]] [conditions $s one i0 $i0]] names $names]
}

# One strike at INV001 (I0 in A): widths at every node (in windows) and the
# tpLH/tpHL of every stage of the window deck, in one session.
proc cibra::rounds::one {s i0} {
    set plan [onejob $s $i0]
    lassign [cibra::runner::run {*}[dict get $plan job]] dir text
    cibra::window::check $dir $text
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    lassign [Tpcollect $s $v] tps kinds
    return [dict create widths [dict filter $v key width__*] tps $tps kinds $kinds dir $dir]
}
