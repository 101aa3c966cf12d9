# set.tcl -- single-event transients (SET): the strike, the Load1 chain,
# critical charge by bisection, pulse widths, tpLH/tpHL, the model study and
# the seegen cross-check.
#
# SIGN CONVENTION.  The strike is
#     I(t) = I0 (e^-(t-td)/tb - e^-(t-td)/ta)   for t >= td, 0 before,
# with ta = tau_alpha = 10 ps < tb = tau_beta, so the bracket is never
# negative and the strike carries Q = I0 (tb - ta).  I0 > 0 always; the
# direction of the current comes from the struck node's rest level, never
# from the sign of I0:
#   - a node that rests HIGH has the current drawn OUT of it, toward 0 V:
#     the 1->0->1 transient of a struck NMOS drain;
#   - a node that rests LOW has the current pushed INTO it, toward VDD: the
#     0->1->0 transient of a struck PMOS drain.
# The statement writes I0 (e^-t/ta - e^-t/tb), which is negative for
# ta < tb; Cibra keeps the magnitude and sets the direction as above.
#
# UNITS.  Inside Cibra I0 is in amperes (as ngspice takes and prints it).
# I0 as the user gives or reads it is in uA; it crosses that boundary only
# through [cibra::set::i0 read TEXT] (uA -> A) and [cibra::set::i0 show A]
# (A -> uA).  The 2% agreement check builds its fresh decks from the
# reported figure read back through [i0 read], so a unit read wrong there
# (mA for uA: Q off by 1000) fails on a value.
#
# Nodes of the Load1 chain: N0 (input, held at 0 or 1) ... Nn, NL the extra
# stage that loads Nn.  Node Nk rests at input XOR (k odd).

namespace eval cibra::set {
    # The user's unit of I0: name and amperes per unit.
    variable userunit {uA 1e-6}
}

# The one I0 unit conversion: "read" a user value (uA) into amperes, or
# "show" amperes as a user value (uA).
proc cibra::set::i0 {direction value} {
    variable userunit
    lassign $userunit name scale
    if {![string is double -strict $value]} {
        cibra::report::error BADVALUE "I0 must be a number (in $name), got \"$value\""
    }
    switch -- $direction {
        read { return [expr {$value * $scale}] }
        show { return [expr {$value / $scale}] }
    }
    cibra::report::error BADVALUE "i0 direction must be read or show, got \"$direction\""
}

# ---- the chain ------------------------------------------------------------------

# Options shared by the SET procs, with their defaults.
proc cibra::set::Defaults {} {
    return [dict create -kit {} -corner {} \
        -length [cibra::spec::get chain_length_ci] -input 0 -node N1 \
        -tb [cibra::spec::get tau_beta_1]]
}

# Check the options and build the chain description:
# dict netlist cell kit corner vdd length input node tb ta td tstop thresh
#      sub inpin outpin
proc cibra::set::Setup {netlist cell o} {
    set kit [cibra::kit::resolve [dict get $o kit]]
    set c [cibra::kit::corner [cibra::kit::defaultcorner $kit [dict get $o corner]] $kit]
    set length [cibra::flags::number -length [dict get $o length] int 2 1000]
    set input [dict get $o input]
    if {$input ni {0 1}} {
        cibra::report::error BADVALUE "-input must be 0 or 1, got \"$input\""
    }
    set node [string toupper [dict get $o node]]
    if {![regexp {^N([0-9]+)$} $node -> k] || [scan $k %d] < 1 || [scan $k %d] > $length} {
        cibra::report::error BADVALUE "-node must be one of N1..N$length, got \"[dict get $o node]\""
    }
    set node N[scan $k %d]
    set tb [cibra::flags::number -tb [dict get $o tb] double 1e-12 1e-6]
    set ta [cibra::spec::get tau_alpha]
    if {$tb <= $ta} {
        cibra::report::error BADVALUE "-tb ($tb s) must exceed tau_alpha ($ta s)"
    }
    set sub [cibra::deck::cell $kit $netlist $cell]
    set roles [dict get $sub roles]
    if {[llength [dict get $roles inputs]] != 1 || [llength [dict get $roles outputs]] != 1} {
        cibra::report::error BADNETLIST "a chain stage needs one input and one output; $cell has inputs \"[dict get $roles inputs]\" and outputs \"[dict get $roles outputs]\""
    }
    set vdd [dict get $c vdd]
    set td [cibra::spec::get strike_delay]
    set tstop [expr {$td + [cibra::spec::get strike_tstop_tb] * $tb + $length * [cibra::spec::get strike_tstop_stage]}]
    return [dict create netlist [file normalize $netlist] cell [dict get $sub name] kit $kit \
        corner [dict get $c name] vdd $vdd length $length input $input node $node \
        tb $tb ta $ta td $td tstop $tstop \
        thresh [expr {$vdd * [cibra::spec::get upset_fraction]}] \
        sub $sub inpin [lindex [dict get $roles inputs] 0] outpin [lindex [dict get $roles outputs] 0]]
}

# Rest level (0 or 1) of node Nk of a chain whose input is held at input.
proc cibra::set::rest {input node} {
    if {$node eq "NL"} {
        cibra::report::error BADVALUE "rest level of NL needs the chain length"
    }
    if {![regexp {^N([0-9]+)$} $node -> k]} {
        cibra::report::error BADVALUE "node \"$node\" is not Nk"
    }
    return [expr {($input + [scan $k %d]) % 2}]
}

# Pulse at a node from its rest level: 101 (rests high) or 010 (rests low).
proc cibra::set::pulse {restlevel} {
    if {$restlevel} { return 101 }
    return 010
}

# How an upset at a node shows: {extreme-function comparison first-edge second-edge}.
proc cibra::set::Sense {restlevel} {
    if {$restlevel} {
        return {vecmin le fall rise}
    }
    return {vecmax ge rise fall}
}

# Does an extreme voltage mean an upset (a change of VDD/2 or more)?
proc cibra::set::upset {restlevel vext thresh} {
    if {$restlevel} {
        return [expr {$vext <= $thresh}]
    }
    return [expr {$vext >= $thresh}]
}

proc cibra::set::Num {x} {
    return [format %.10g $x]
}

# The strike text (decks/strike.sp, or decks/strike_seegen.sp for kind
# seegen) at node with rest level restlevel, I0 in amperes.
proc cibra::set::strike {setup node restlevel i0 {kind bsource}} {
    if {$restlevel} {
        set from $node; set to 0
    } else {
        set from 0; set to $node
    }
    set map [dict create NODE $node REST [expr {$restlevel ? "high" : "low"}] FROM $from TO $to \
        I0 [Num $i0] TD [Num [dict get $setup td]] TA [Num [dict get $setup ta]] \
        TB [Num [dict get $setup tb]]]
    switch -- $kind {
        bsource { return [cibra::deck::fill strike $map] }
        seegen {
            # tperiod > (tstop - tdelay)/0.9 so the one pulse is not cut.
            set tperiod [expr {max([cibra::spec::get seegen_tperiod], 2 * [dict get $setup tstop])}]
            dict set map TPERIOD [Num $tperiod]
            return [cibra::deck::fill strike_seegen $map]
        }
    }
    cibra::report::error BADVALUE "strike kind must be bsource or seegen, got \"$kind\""
}

# The chain deck.  input: hold (N0 at the chain's input level) or ramp (a
# pulse 0 -> VDD -> 0 for tpLH/tpHL); strike: text (may be empty).
proc cibra::set::deck {setup purpose input strike} {
    set m [cibra::deck::corner_map [dict get $setup kit] [dict get $setup corner]]
    set vdd [dict get $setup vdd]
    set length [dict get $setup length]
    dict set m LENGTH $length
    dict set m CELL [dict get $setup cell]
    dict set m CORNER [dict get $setup corner]
    dict set m PURPOSE $purpose
    dict set m NETLIST [dict get $setup netlist]
    switch -- $input {
        hold {
            dict set m INPUT "VIN N0 0 DC [Num [expr {[dict get $setup input] ? $vdd : 0}]]"
        }
        ramp {
            lassign [Ramp $setup] t0 ramp width
            dict set m INPUT "VIN N0 0 pulse(0 [Num $vdd] [Num $t0] [Num $ramp] [Num $ramp] [Num $width] 1)"
        }
        default { cibra::report::error BADVALUE "chain input must be hold or ramp, got \"$input\"" }
    }
    set sub [dict get $setup sub]
    set lines {}
    for {set k 1} {$k <= $length} {incr k} {
        lappend lines [cibra::deck::instance [dict get $setup kit] s$k [dict get $sub name] [dict get $sub pins] \
            [dict create [dict get $setup inpin] N[expr {$k - 1}] [dict get $setup outpin] N$k]]
    }
    lappend lines [cibra::deck::instance [dict get $setup kit] sL [dict get $sub name] [dict get $sub pins] \
        [dict create [dict get $setup inpin] N$length [dict get $setup outpin] NL]]
    dict set m STAGES [join $lines \n]
    dict set m STRIKE $strike
    return [cibra::deck::fill chain $m]
}

# The tp ramp: {t0 ramp width}, and the tran of the tp run.
proc cibra::set::Ramp {setup} {
    set n [dict get $setup length]
    set stage [cibra::spec::get strike_tstop_stage]
    return [list 100e-12 [cibra::spec::get tp_ramp] [expr {500e-12 + $n * $stage}]]
}

proc cibra::set::Tran {setup {tstop {}}} {
    if {$tstop eq ""} { set tstop [dict get $setup tstop] }
    return "tran 1p [Num $tstop] 0 [Num [cibra::spec::get set_tmax]]"
}

proc cibra::set::Conditions {setup purpose args} {
    set c [dict create purpose $purpose]
    foreach key {kit corner cell length input node tb} {
        dict set c $key [dict get $setup $key]
    }
    return [dict merge $c [dict create {*}$args]]
}

proc cibra::set::Tag {setup purpose} {
    return [format %s_%s_L%d_in%d_%s $purpose [dict get $setup cell] [dict get $setup length] \
        [dict get $setup input] [dict get $setup node]]
}

# ---- critical charge -----------------------------------------------------------

# Control body of the bisection session: the bracket (I0 = 0 and I0 = hi),
# then per criterion (c0: the struck node, c1: the chain output) a while loop
# of a fixed count on I0.  Vectors live in the const plot so they survive
# each tran; "destroy all" after each tran bounds memory.
proc cibra::set::BisectControl {setup iterations hi} {
    set out N[dict get $setup length]
    set input [dict get $setup input]
    set th [Num [dict get $setup thresh]]
    set crit [list c0 [dict get $setup node] c1 $out]
    set lines [list "set numdgt=10" "setplot const"]
    foreach {k value} [list k0 0 k1 [Num $hi]] {
        lappend lines "alter vi0 dc = $value" [Tran $setup]
        foreach {c node} $crit {
            set f [lindex [Sense [rest $input $node]] 0]
            set name [cibra::measure::name vext $node ${c}_$k]
            lappend lines "let $name = ${f}(v([string tolower $node]))" "print $name"
        }
        lappend lines "destroy all"
    }
    foreach {c node} $crit {
        lassign [Sense [rest $input $node]] f cmp
        lappend lines "let lo = 0" "let hi = [Num $hi]" "let n = 0" \
            "while n lt $iterations" \
            "  let mid = (lo + hi) / 2" \
            "  alter vi0 dc = mid" \
            "  [Tran $setup]" \
            "  let vx = ${f}(v([string tolower $node]))" \
            "  if vx $cmp $th" \
            "    let hi = mid" \
            "  else" \
            "    let lo = mid" \
            "  end" \
            "  destroy all" \
            "  let n = n + 1" \
            "end"
        foreach v {lo hi} {
            set name [cibra::measure::name bisect_$v $node $c]
            lappend lines "let $name = $v" "print $name"
        }
    }
    return [join $lines \n]
}

# The convergence check of a bisection: the final bracket must be narrower
# than spec bisect_bound relative to its upper end.
proc cibra::set::converged {lo hi what} {
    set bound [cibra::spec::get bisect_bound]
    if {!($hi > 0) || ($hi - $lo) / $hi >= $bound} {
        cibra::report::error NOCONV [format "bisection on I0 for %s did not converge: bracket \[%.6g, %.6g\] A is %.3g of its upper end, bound %.3g; raise bisect_iterations" \
            $what $lo $hi [expr {$hi > 0 ? ($hi - $lo) / $hi : 1.0}] $bound]
    }
    return 1
}

# Run the bisection session; returns dict {node {lo hi} out {lo hi}} in A.
proc cibra::set::Bisect {setup iterations hi} {
    set deck [deck $setup bisection hold [strike $setup [dict get $setup node] \
        [rest [dict get $setup input] [dict get $setup node]] 0]]
    set control [cibra::control::script [BisectControl $setup $iterations $hi]]
    lassign [cibra::runner::run [Tag $setup qcrit] $deck $control \
        [Conditions $setup qcrit iterations $iterations hi $hi]] dir text
    set input [dict get $setup input]
    set out N[dict get $setup length]
    set names {}
    foreach {c node} [list c0 [dict get $setup node] c1 $out] {
        foreach k {k0 k1} { lappend names [cibra::measure::name vext $node ${c}_$k] }
        foreach v {lo hi} { lappend names [cibra::measure::name bisect_$v $node $c] }
    }
    set v [cibra::measure::collect $dir $text $names]
    set result [dict create]
    foreach {c node key what} [list c0 [dict get $setup node] node "the struck node" c1 $out out "the chain output"] {
        set r [rest $input $node]
        set th [dict get $setup thresh]
        set v0 [dict get $v [cibra::measure::name vext $node ${c}_k0]]
        set v1 [dict get $v [cibra::measure::name vext $node ${c}_k1]]
        if {[upset $r $v0 $th]} {
            cibra::report::error BRACKET [format "I0 = 0 already crosses VDD/2 at %s (%s, should rest %s): extreme %.4g V vs %.4g V; is the cell inverting?" \
                $node $what [expr {$r ? "high" : "low"}] $v0 $th]
        }
        if {![upset $r $v1 $th]} {
            cibra::report::error BRACKET [format "I0 = %.6g uA does not cross VDD/2 at %s (%s): extreme %.4g V vs %.4g V; raise the upper end of the bracket" \
                [i0 show $hi] $node $what $v1 $th]
        }
        set lo [dict get $v [cibra::measure::name bisect_lo $node $c]]
        set hi1 [dict get $v [cibra::measure::name bisect_hi $node $c]]
        converged $lo $hi1 "$node ($what)"
        dict set result $key [dict create node $node rest $r lo $lo hi $hi1 vext0 $v0 vext1 $v1 dir $dir]
    }
    return $result
}

# Critical charges of a chain:
#   cibra::set::qcrit NETLIST CELL ?-kit K? ?-corner C? ?-length N? ?-input 0|1?
#       ?-node Nk? ?-tb S? ?-iterations N? ?-hi A? ?-gate 1|0?
# Returns a dict: the chain, and for the struck node (i0, i0_uA, q) and the
# chain output (i0_out, i0_out_uA, q_out), the bracket, and "agree", the
# fresh batch-deck verdicts.  With -gate 1 (default) a failed agreement
# raises TOLERANCE.
proc cibra::set::qcrit {netlist cell args} {
    set o [cibra::flags::parse $args [dict merge [Defaults] \
        [dict create -iterations [cibra::spec::get bisect_iterations] -hi [cibra::spec::get strike_i0_hi] -gate 1]] {0 0}]
    set setup [Setup $netlist $cell $o]
    set iterations [cibra::flags::number -iterations [dict get $o iterations] int 1 200]
    set hi [cibra::flags::number -hi [dict get $o hi] double 1e-9 1]
    set b [Bisect $setup $iterations $hi]
    set w [expr {[dict get $setup tb] - [dict get $setup ta]}]
    set result [dict create netlist [dict get $setup netlist] cell [dict get $setup cell] \
        kit [dict get $setup kit] corner [dict get $setup corner] length [dict get $setup length] \
        input [dict get $setup input] node [dict get $setup node] tb [dict get $setup tb] \
        ta [dict get $setup ta] iterations $iterations hi $hi]
    foreach {key suffix} {node {} out _out} {
        set r [dict get $b $key]
        set i [dict get $r hi]
        dict set result node$suffix [dict get $r node]
        dict set result rest$suffix [dict get $r rest]
        dict set result pulse$suffix [pulse [dict get $r rest]]
        dict set result i0$suffix $i
        dict set result i0${suffix}_uA [i0 show $i]
        dict set result q$suffix [expr {$i * $w}]
        dict set result bracket$suffix [list [dict get $r lo] [dict get $r hi]]
    }
    dict set result agree [agree $result]
    if {[dict get $o gate] && [dict get $result agree verdict] ne "pass"} {
        cibra::report::error TOLERANCE [dict get $result agree message]
    }
    return $result
}

# The 2% agreement: fresh single-point batch decks, each its own ngspice
# process, at Q x (1 + qcrit_agree) must upset and at Q x (1 - qcrit_agree)
# must not, for the struck node and for the chain output.  I0 is read back
# from the reported figure (uA) through [i0 read].  criteria: node (the
# struck node), out (the chain output) or both.  Returns a dict: per
# criterion {up dn}, each {i0 vext upset dir}; verdict pass|fail; message.
proc cibra::set::agree {result {criteria {node out}}} {
    set o [dict create]
    foreach key {kit corner length input node tb} {
        dict set o $key [dict get $result $key]
    }
    set setup [Setup [dict get $result netlist] [dict get $result cell] $o]
    set a [cibra::spec::get qcrit_agree]
    set jobs {}
    set plan {}
    foreach {key suffix} {node {} out _out} {
        if {$key ni $criteria} continue
        set i0 [i0 read [dict get $result i0${suffix}_uA]]
        set node [dict get $result node$suffix]
        set r [dict get $result rest$suffix]
        foreach {pt factor} [list up [expr {1 + $a}] dn [expr {1 - $a}]] {
            set i [expr {$i0 * $factor}]
            set name [cibra::measure::name vext $node ${key}_${pt}0]
            set f [lindex [Sense $r] 0]
            set deck [deck $setup "agreement $pt" hold [strike $setup [dict get $setup node] \
                [rest [dict get $setup input] [dict get $setup node]] $i]]
            set control [cibra::control::script [join [list [Tran $setup] \
                "let $name = ${f}(v([string tolower $node]))" "set numdgt=10" "print $name"] \n]]
            lappend jobs [list [Tag $setup agree_${key}_$pt] $deck $control \
                [Conditions $setup agree criterion $key point $pt i0 $i]]
            lappend plan [list $key $pt $i $name $r]
        }
    }
    set runs [cibra::runner::batch $jobs]
    set out [dict create verdict pass message {}]
    set bad {}
    foreach p $plan run $runs {
        lassign $p key pt i name r
        lassign $run dir text
        set vext [dict get [cibra::measure::collect $dir $text [list $name]] $name]
        set up [upset $r $vext [dict get $setup thresh]]
        dict set out $key $pt [dict create i0 $i vext $vext upset $up dir $dir]
        set want [expr {$pt eq "up"}]
        if {$up != $want} {
            dict set out verdict fail
            lappend bad [format "%s (%s) at Q x %.2f (I0 = %.6g uA): %s (extreme %.4g V vs VDD/2 = %.4g V)" \
                [dict get $result node[expr {$key eq "out" ? "_out" : ""}]] \
                [expr {$key eq "out" ? "chain output" : "struck node"}] \
                [expr {$pt eq "up" ? 1 + $a : 1 - $a}] [i0 show $i] \
                [expr {$up ? "upsets, must not" : "does not upset, must"}] $vext [dict get $setup thresh]]
        }
    }
    if {[llength $bad]} {
        dict set out message "critical charge from the in-session bisection does not match fresh single-point batch decks within [format %g [expr {$a * 100}]]%: [join $bad {; }]"
    }
    return $out
}

# ---- pulse widths and delays -------------------------------------------------------

# Lines measuring the width of the pulse at node (time its change exceeds
# VDD/2) into name: a crossing measure when the node crosses VDD/2, else 0.
# Both crossings are counted from the strike time.
proc cibra::set::WidthLines {setup node restlevel name} {
    lassign [Sense $restlevel] f cmp e1 e2
    set th [Num [dict get $setup thresh]]
    set td [Num [dict get $setup td]]
    set v v([string tolower $node])
    return [list "let vx = ${f}($v)" "if vx $cmp $th" \
        "  meas tran $name trig $v val=$th $e1=1 td=$td targ $v val=$th $e2=1 td=$td" \
        "else" "  let $name = 0" "  print $name" "end"]
}

# Nodes from the struck one to the chain output.
proc cibra::set::Downstream {setup} {
    set first [string range [dict get $setup node] 1 end]
    set nodes {}
    for {set k $first} {$k <= [dict get $setup length]} {incr k} {
        lappend nodes N$k
    }
    return $nodes
}

# The strike session: for each I0 (amperes) the width at every node from the
# struck one on, in one session (foreach + alter).  Measure width__Nk__iS for
# strike S.  Returns the job {tag deck control conditions} and the names.
proc cibra::set::WidthJob {setup i0s} {
    set input [dict get $setup input]
    set deck [deck $setup widths hold [strike $setup [dict get $setup node] \
        [rest $input [dict get $setup node]] 0]]
    set lines [list "set numdgt=10" "let i = 0" "foreach val [join [lmap i $i0s {Num $i}]]" \
        "  alter vi0 dc = \$val" "  [Tran $setup]"]
    foreach node [Downstream $setup] {
        foreach l [WidthLines $setup $node [rest $input $node] "width__${node}__i{\$&i}"] {
            lappend lines "  $l"
        }
    }
    lappend lines "  destroy all" "  let i = i + 1" "end"
    set names {}
    for {set s 0} {$s < [llength $i0s]} {incr s} {
        foreach node [Downstream $setup] {
            lappend names [cibra::measure::name width $node i$s]
        }
    }
    set control [cibra::control::script [join $lines \n]]
    return [list [list [Tag $setup widths] $deck $control [Conditions $setup widths i0 $i0s]] $names]
}

# tpLH and tpHL of every stage, on the transistor netlist: the chain driven by
# a ramp at N0 (rise, then fall), VDD/2 to VDD/2 from Nk-1 to Nk, per-stage
# names tplh__Nk__eE / tphl__Nk__eE for input edge E (0 rise, 1 fall).
proc cibra::set::TpJob {setup} {
    set deck [deck $setup "tpLH and tpHL" ramp ""]
    lassign [Ramp $setup] t0 ramp width
    set th [Num [dict get $setup thresh]]
    set length [dict get $setup length]
    set tstop [expr {$t0 + 2 * ($ramp + $width) + $length * [cibra::spec::get strike_tstop_stage]}]
    set lines [list [Tran $setup $tstop]]
    set names {}
    for {set k 1} {$k <= $length} {incr k} {
        foreach e {0 1} {
            # Edge of Nk-1 for input edge e: the input rises at e0; each stage inverts.
            set inrise [expr {(($k - 1) % 2 == 0) == ($e == 0)}]
            set inedge [expr {$inrise ? "rise" : "fall"}]
            set outedge [expr {$inrise ? "fall" : "rise"}]
            set q [expr {$inrise ? "tphl" : "tplh"}]
            set name [cibra::measure::name $q N$k e$e]
            lappend names $name
            lappend lines "meas tran $name trig v(n[expr {$k - 1}]) val=$th $inedge=1 targ v(n$k) val=$th $outedge=1"
        }
    }
    set control [cibra::control::script [join $lines \n]]
    return [list [list tp_[dict get $setup cell]_L$length $deck $control [Conditions $setup tp]] $names]
}

# Per stage k (1..length): dict k -> {tplh T tphl T}.
proc cibra::set::Tps {values length} {
    set out [dict create]
    dict for {name v} $values {
        set d [cibra::measure::decode $name]
        set k [string range [dict get $d where] 1 end]
        dict set out $k [dict get $d quantity] $v
    }
    return $out
}

# ---- the chain study ---------------------------------------------------------------

# SET widths along a chain and the models:
#   cibra::set::chain NETLIST CELL ?-kit K? ?-corner C? ?-length N? ?-input 0|1?
#       ?-node Nk? ?-tb S? ?-gate 1|0?
# Strikes: spec chain_strikes, factors on the chain output's critical I0 (from
# the bisection session), sorted and split alternately into a fitting set
# (even) and a scored set (odd): k is fitted on the first, the models scored
# on the second.  Returns a dict (see the keys set below).  With -gate 1 a
# region-2 miss raises TOLERANCE.
proc cibra::set::chain {netlist cell args} {
    set o [cibra::flags::parse $args [dict merge [Defaults] [dict create -gate 1]] {0 0}]
    set setup [Setup $netlist $cell $o]
    set last [expr {[dict get $setup length] - 1 - [cibra::spec::get region2_first_stage]}]
    if {[string range [dict get $setup node] 1 end] > $last} {
        cibra::report::error BADVALUE "chain: the struck node must leave a gated stage; strike at N1..N$last for length [dict get $setup length]"
    }
    set b [Bisect $setup [cibra::spec::get bisect_iterations] [cibra::spec::get strike_i0_hi]]
    set icrit [dict get $b out hi]
    set i0s [lmap f [lsort -real [cibra::spec::get chain_strikes]] {expr {$f * $icrit}}]
    lassign [WidthJob $setup $i0s] wjob wnames
    lassign [TpJob $setup] tjob tnames
    lassign [cibra::runner::batch [list $wjob $tjob]] wrun trun
    set widths [cibra::measure::collect {*}$wrun $wnames]
    set tps [Tps [cibra::measure::collect {*}$trun $tnames] [dict get $setup length]]
    set input [dict get $setup input]
    set struck [dict get $setup node]
    set nodes [Downstream $setup]
    # Stages n -> n+1 from the struck node to the output; the first
    # region2_first_stage of them are the strike's own (reported, not gated).
    set first [cibra::spec::get region2_first_stage]
    set stages {}
    foreach n [lrange $nodes 0 end-1] next [lrange $nodes 1 end] {
        set k [string range $next 1 end]
        set p [pulse [rest $input $n]]
        set tplh [dict get $tps $k tplh]
        set tphl [dict get $tps $k tphl]
        lappend stages [dict create node $n next $next pulse $p tplh $tplh tphl $tphl \
            tp [cibra::model::tp $p $tplh $tphl] dtp [cibra::model::dtp $p $tplh $tphl] \
            kind [expr {[string range $n 1 end] - [string range $struck 1 end] < $first ? "strike" : "gate"}]]
    }
    # Points: one per strike and stage with a pulse at node n.
    set fitpts {}; set scorepts {}; set strikepts {}
    for {set s 0} {$s < [llength $i0s]} {incr s} {
        set set [expr {$s % 2 ? "score" : "fit"}]
        foreach st $stages {
            set tau [dict get $widths [cibra::measure::name width [dict get $st node] i$s]]
            if {$tau <= 0} continue
            set p [dict create id i$s/[dict get $st node] strike i$s set $set node [dict get $st node] \
                stage [dict get $st kind] tau $tau \
                next [dict get $widths [cibra::measure::name width [dict get $st next] i$s]] \
                tp [dict get $st tp] dtp [dict get $st dtp]]
            if {[dict get $st kind] eq "strike"} {
                lappend strikepts $p
            } elseif {$set eq "fit"} {
                lappend fitpts $p
            } else {
                lappend scorepts $p
            }
        }
    }
    set fit [cibra::model::fitk $fitpts]
    set scored [cibra::model::score $scorepts $fit]
    # The strike stages, reported only (spec region2_first_stage).
    set strikescored [cibra::model::score [lmap p $strikepts {
        if {[dict get $p set] ne "score"} continue
        set p
    }] $fit]
    # Whole chain, propagated from the struck node's simulated width (from)
    # and from the first gated node's (from_gate), for the scored strikes.
    set chainerr {}
    set gated [lsearch -all -inline -index end [lmap st $stages {list $st [dict get $st kind]}] gate]
    set gated [lmap g $gated {lindex $g 0}]
    set gatenode [expr {[llength $gated] ? [dict get [lindex $gated 0] node] : ""}]
    for {set s 1} {$s < [llength $i0s]} {incr s 2} {
        set simout [dict get $widths [cibra::measure::name width [lindex $nodes end] i$s]]
        set c [dict create strike i$s i0 [lindex $i0s $s] sim $simout]
        foreach {key from sts} [list from $struck $stages from_gate $gatenode $gated] {
            if {![llength $sts]} continue
            set tau1 [dict get $widths [cibra::measure::name width $from i$s]]
            dict set c $key [dict create node $from tau $tau1 \
                four [lindex [cibra::model::propagate $tau1 $sts four [dict get $fit k]] end] \
                bare [lindex [cibra::model::propagate $tau1 $sts bare] end]]
        }
        lappend chainerr $c
    }
    set result [dict create setup [dict remove $setup sub] qcrit $b i0s $i0s widths $widths \
        tps $tps stages $stages fit $fit scored $scored strikestage $strikescored chainerr $chainerr \
        nfit [llength $fitpts] nscore [llength $scorepts] \
        summary [cibra::model::summary $scored] strikesummary [cibra::model::summary $strikescored]]
    if {[catch {cibra::model::gate $scored} n opts]} {
        if {[lindex [dict get $opts -errorcode] 1] ne "TOLERANCE"} {
            return -options $opts $n
        }
        dict set result verdict fail
        dict set result message [regsub {^TOLERANCE: } $n {}]
        dict set result region2 -1
        if {[dict get $o gate]} {
            return -options $opts $n
        }
    } else {
        dict set result verdict pass
        dict set result message {}
        dict set result region2 $n
    }
    return $result
}

# ---- seegen cross-check ----------------------------------------------------------

# The hand-made strike against XSPICE seegen at the same I0, ta, tb, td, on
# the same chain: extreme voltage and width at the struck node, each from its
# own deck (an A device lowers trtol for the whole circuit).
#   cibra::set::seegen NETLIST CELL ?-i0 UA? ?chain options?
# Returns {i0 A bsource {vext V width S} seegen {vext V width S} swing_rel R
#          width_diff S}.
proc cibra::set::seegen {netlist cell args} {
    set o [cibra::flags::parse $args [dict merge [Defaults] \
        [dict create -i0 [i0 show [cibra::spec::get seegen_i0]]]] {0 0}]
    set setup [Setup $netlist $cell $o]
    set i [i0 read [dict get $o i0]]
    set node [dict get $setup node]
    set r [rest [dict get $setup input] $node]
    set jobs {}
    set names {}
    foreach kind {bsource seegen} {
        set vname [cibra::measure::name vext $node ${kind}0]
        set wname [cibra::measure::name width $node ${kind}0]
        set lines [list "set numdgt=10" [Tran $setup] {*}[WidthLines $setup $node $r $wname] \
            "let $vname = [lindex [Sense $r] 0](v([string tolower $node]))" "print $vname"]
        lappend jobs [list [Tag $setup $kind] [deck $setup "$kind strike" hold [strike $setup $node $r $i $kind]] \
            [cibra::control::script [join $lines \n]] [Conditions $setup $kind i0 $i]]
        lappend names [list $vname $wname]
    }
    set out [dict create i0 $i node $node rest $r]
    foreach kind {bsource seegen} run [cibra::runner::batch $jobs] n $names {
        set v [cibra::measure::collect {*}$run $n]
        dict set out $kind [dict create vext [dict get $v [lindex $n 0]] width [dict get $v [lindex $n 1]]]
    }
    set restv [expr {$r ? [dict get $setup vdd] : 0.0}]
    set sb [expr {abs($restv - [dict get $out bsource vext])}]
    set ss [expr {abs($restv - [dict get $out seegen vext])}]
    dict set out swing_rel [expr {($ss - $sb) / $sb}]
    dict set out width_diff [expr {[dict get $out seegen width] - [dict get $out bsource width]}]
    return $out
}

# Gate the seegen check: the voltage swing within spec tol_rel, the width
# within tol_rel or tol_abs, whichever is larger.  Raises TOLERANCE.
proc cibra::set::seegen_gate {check} {
    set rel [cibra::spec::get tol_rel]
    set abs [cibra::spec::get tol_abs]
    set wb [dict get $check bsource width]
    set wlim [expr {max($rel * $wb, $abs)}]
    set bad {}
    if {abs([dict get $check swing_rel]) > $rel} {
        lappend bad [format "voltage swing differs by %.3g%% (limit %.3g%%)" [expr {100 * [dict get $check swing_rel]}] [expr {100 * $rel}]]
    }
    if {abs([dict get $check width_diff]) > $wlim} {
        lappend bad [format "width differs by %.3f ps (limit %.3f ps)" [expr {[dict get $check width_diff] * 1e12}] [expr {$wlim * 1e12}]]
    }
    if {[llength $bad]} {
        cibra::report::error TOLERANCE "seegen and the hand-made strike disagree at [dict get $check node]: [join $bad {; }]"
    }
    return 1
}

# ---- command line ----------------------------------------------------------------

proc cibra::set::Cliopts {argv extra} {
    set o [cibra::flags::parse $argv [dict merge [dict create -cell required] [Defaults] $extra] {1 1}]
    set netlist [lindex [dict get $o args] 0]
    set opts {}
    dict for {k v} $o {
        if {$k in {args cell}} continue
        lappend opts -$k $v
    }
    return [list $netlist [dict get $o cell] $opts]
}

# cibra qcrit NETLIST -cell NAME [-length N] [-input 0|1] [-node Nk] [-tb S]
#   [-kit K] [-corner C] [-iterations N] [-hi UA]
proc cibra::set::qcrit_cmd {argv} {
    lassign [Cliopts $argv [dict create -iterations [cibra::spec::get bisect_iterations] \
        -hi [i0 show [cibra::spec::get strike_i0_hi]]]] netlist cell opts
    dict set opts -hi [i0 read [dict get $opts -hi]]
    dict set opts -gate 0
    set r [qcrit $netlist $cell {*}$opts]
    puts [format "chain %s x %d, input %d, struck node %s (rests %s, %s pulse), output %s (rests %s), tb %.4g s, VDD/2 crossing is the upset" \
        [dict get $r cell] [dict get $r length] [dict get $r input] [dict get $r node] \
        [expr {[dict get $r rest] ? "high" : "low"}] [dict get $r pulse] [dict get $r node_out] \
        [expr {[dict get $r rest_out] ? "high" : "low"}] [dict get $r tb]]
    foreach {key suffix what} {node {} "struck node" out _out "chain output (propagated)"} {
        puts [format "critical %-26s I0 %.6f uA  Q %.6g C (%.4f fC)  bracket %.10g..%.10g A" $what \
            [dict get $r i0${suffix}_uA] [dict get $r q$suffix] [expr {[dict get $r q$suffix] * 1e15}] \
            {*}[dict get $r bracket$suffix]]
        foreach pt {up dn} {
            set a [dict get $r agree $key $pt]
            puts [format "  batch deck %s I0 %.6f uA: extreme %.4f V, %s" [expr {$pt eq "up" ? "Q x 1.02" : "Q x 0.98"}] \
                [i0 show [dict get $a i0]] [dict get $a vext] [expr {[dict get $a upset] ? "upset" : "no upset"}]]
        }
    }
    puts "2% agreement: [dict get $r agree verdict]"
    if {[dict get $r agree verdict] ne "pass"} {
        cibra::report::error TOLERANCE [dict get $r agree message]
    }
    return 0
}

# cibra chain NETLIST -cell NAME [-length N] [-input 0|1] [-node Nk] [-tb S] [-kit K] [-corner C]
proc cibra::set::chain_cmd {argv} {
    lassign [Cliopts $argv {}] netlist cell opts
    dict set opts -gate 0
    set r [chain $netlist $cell {*}$opts]
    puts [report $r]
    if {[dict get $r verdict] ne "pass"} {
        cibra::report::error TOLERANCE [dict get $r message]
    }
    return 0
}

# Text report of a chain result.
proc cibra::set::report {r} {
    set s [dict get $r setup]
    set nodes [Downstream $s]
    set out {}
    lappend out [format "Load1 chain of %s x %d, input %d, strike at %s, tb %.4g s, output critical I0 %.6f uA" \
        [dict get $s cell] [dict get $s length] [dict get $s input] [dict get $s node] [dict get $s tb] \
        [i0 show [dict get $r qcrit out hi]]]
    lappend out "stage  tpLH(ps)  tpHL(ps)  pulse  tp(ps)  dtp(ps)"
    foreach st [dict get $r stages] {
        lappend out [format "%-3s->%-3s %8.3f %8.3f  %s %8.3f %8.3f%s" [dict get $st node] [dict get $st next] \
            [expr {[dict get $st tplh] * 1e12}] [expr {[dict get $st tphl] * 1e12}] [dict get $st pulse] \
            [expr {[dict get $st tp] * 1e12}] [expr {[dict get $st dtp] * 1e12}] \
            [expr {[dict get $st kind] eq "strike" ? "  (strike stage: reported, not gated)" : ""}]]
    }
    lappend out "width (ps) per strike: set I0(uA) [join $nodes { }]"
    set s0 0
    foreach i [dict get $r i0s] {
        set row [format "i%-2d %-5s %9.4f" $s0 [expr {$s0 % 2 ? "score" : "fit"}] [i0 show $i]]
        foreach n $nodes {
            append row [format " %8.2f" [expr {[dict get $r widths [cibra::measure::name width $n i$s0]] * 1e12}]]
        }
        lappend out $row
        incr s0
    }
    set f [dict get $r fit]
    lappend out [format "k fitted %.4f on %d points (start %.2f; SSE %.4g s^2 at the start, %.4g at the fit); scored on %d points" \
        [dict get $f k] [dict get $r nfit] [dict get $f start] [dict get $f sse_start] [dict get $f sse] [dict get $r nscore]]
    lappend out "scored point   region  tau(ps)  sim(ps)  four(ps)  err    bare(ps)  err    limit(ps)"
    foreach p [concat [dict get $r strikestage] [dict get $r scored]] {
        lappend out [format "%-12s %-6s %d %8.2f %8.2f %8.2f %+7.2f %8.2f %+7.2f %7.2f%s" [dict get $p id] \
            [dict get $p stage] [dict get $p region] \
            {*}[lmap k {tau next four err_four bare err_bare limit} {expr {[dict get $p $k] * 1e12}}] \
            [expr {[dict get $p region] == 2 && [dict get $p stage] eq "gate" ? ([dict get $p ok_four] && [dict get $p ok_bare] ? "  ok" : "  MISS") : ""}]]
    }
    foreach key {from from_gate} what {"the struck node" "the first gated node"} {
        lappend out "whole chain, propagated from $what: strike  node  tau(ps)  sim out(ps)  four(ps)  bare(ps)"
        foreach c [dict get $r chainerr] {
            if {![dict exists $c $key]} continue
            set f [dict get $c $key]
            lappend out [format "  %-4s %-4s %8.2f %8.2f %8.2f %8.2f" [dict get $c strike] [dict get $f node] \
                [expr {[dict get $f tau] * 1e12}] [expr {[dict get $c sim] * 1e12}] \
                [expr {[dict get $f four] * 1e12}] [expr {[dict get $f bare] * 1e12}]]
        }
    }
    lappend out "errors by region (scored strikes): region model n max|err|(ps) mean|err|(ps) worst(err/limit)"
    foreach {label key} {"" summary "strike stages (not gated): " strikesummary} {
        dict for {reg models} [dict get $r $key] {
            dict for {m v} $models {
                if {![dict get $v n]} continue
                lappend out [format "  %s%d %-4s %3d %8.2f %8.2f %6.2f" $label $reg $m [dict get $v n] \
                    [expr {[dict get $v maxabs] * 1e12}] [expr {[dict get $v meanabs] * 1e12}] [dict get $v worst]]
            }
        }
    }
    lappend out "region-2 gate (5% or 2 ps, both models): [dict get $r verdict] [dict get $r message]"
    return [join $out \n]
}
