# adderset.tcl -- the SET study of the three-bit adder (lib/set/adder.tcl):
# the first document's Table 7 of our own, the critical charge of every
# node and the one propagated to each output.
#
# The study strikes the adder under input vectors that sensitise Table 7's
# path (cibra::adder::sensitise): the document's (010 100 1) and, with
# scope "all", every other within spec adder_vector_flips input flips of
# it.  In rounds of ngspice sessions, each round's side by side:
#   1 per vector one session: tpLH/tpHL of every gate of the path in place
#     (one transient, the vector's toggle input ramped there and back), the
#     critical I0 of inv1 by bisection, then the widths at every node of
#     the path and at the outputs for strikes at inv1 that are factors
#     (spec chain_strikes) on that I0; and, under the document's inputs,
#     the critical charges of the struck nodes (the path's, or with scope
#     "all" every net), spec adder_nodes_per_session nodes a session;
#   2 the propagated critical charge at each output for a strike at inv1,
#     one session an output, bracketed by round 1's widths; and the fresh
#     single-point decks of round 1's charges;
#   3 the fresh decks of round 2's.
# Every transient echoes "CIBRA TRAN strike" or "CIBRA TRAN quiet" before
# it runs, so the study's cost is counted from ngspice's own output.

namespace eval cibra::adderset {}

# The study's setup: dict kit corner net vdd th td ta tb tmax scope stages
# path outputs vectors (cibra::adder::sensitise's, the document's first)
# nodes (the nets whose critical charge is found).
proc cibra::adderset::setup {kit corner net tb scope} {
    if {$scope ni {doc all}} {
        cibra::report::raise BADVALUE "adder scope must be doc or all, got \"$scope\""
    }
    set c [cibra::kit::corner $corner $kit]
    set vdd [dict get $c vdd]
    set doc $cibra::adder::struck
    set cands [expr {$scope eq "all" ? [cibra::adder::near $doc [cibra::spec::get adder_vector_flips]] : [list $doc]}]
    set vectors {}
    foreach v [cibra::adder::sensitise $kit $corner $net $cands] {
        if {[dict get $v toggle] ne ""} { lappend vectors $v }
    }
    if {![llength $vectors] || [dict get [lindex $vectors 0] vector] ne $doc} {
        cibra::report::raise BADNETLIST "[dict get $net name]: the first document's inputs ([cibra::adder::label $doc]) do not sensitise Table 7's path"
    }
    set nodes [expr {$scope eq "all" ? [cibra::adder::nets $net] : $cibra::adder::path}]
    return [dict create kit $kit corner $corner net $net vdd $vdd \
        th [expr {$vdd * [cibra::spec::get upset_fraction]}] td [cibra::spec::get strike_delay] \
        ta [cibra::spec::get tau_alpha] tb $tb tmax [cibra::spec::get set_tmax] scope $scope \
        stages [cibra::adder::stages $net] path $cibra::adder::path outputs $cibra::adder::outputs \
        vectors $vectors nodes $nodes]
}

# A net as the deck names it (xadd.NET inside the adder, a port as is).
proc cibra::adderset::Node {s net} {
    return [cibra::adder::node [dict get $s net] $net]
}

# The vi0 source of the strike at a net.
proc cibra::adderset::Vi0 {s net} {
    return [string tolower vi0_[Node $s $net]]
}

# The deck of a session: the adder with PWL inputs and a strike source
# (I0 from i0s, net -> A, else 0) at each net of struck.
proc cibra::adderset::Deck {s purpose struck rest {i0s {}}} {
    set strikes {}
    foreach n $struck {
        set i [expr {[dict exists $i0s $n] ? [dict get $i0s $n] : 0}]
        lappend strikes [cibra::strike::strike $s [Node $s $n] [dict get $rest $n] $i]
    }
    return [cibra::adder::deck [dict get $s kit] [dict get $s corner] [dict get $s net] $purpose pwl [join $strikes \n]]
}

# Lines setting every input to its level in vector (flat PWL sources).
proc cibra::adderset::Levels {s vector} {
    set lines {}
    dict for {p l} $vector {
        set v [cibra::strike::num [expr {$l ? [dict get $s vdd] : 0}]]
        lappend lines "alter @[cibra::adder::source $p]\[pwl\] = \[ 0 $v 1 $v \]"
    }
    return $lines
}

# The lines of one transient: its echo for the count, then the run.  kind:
# decide (strike_delay + qcrit_tstop_tb tau_beta: an upset at the struck
# node), path (strike_delay + adder_run_tb tau_beta: a pulse along the
# path to the outputs).
proc cibra::adderset::Tran {s kind} {
    set tb [dict get $s tb]
    set n [dict get {decide qcrit_tstop_tb path adder_run_tb} $kind]
    set tstop [expr {[dict get $s td] + [cibra::spec::get $n] * $tb}]
    return [list "echo CIBRA TRAN strike" \
        "tran 1p [cibra::strike::num $tstop] 0 [cibra::strike::num [dict get $s tmax]]"]
}

proc cibra::adderset::conditions {s purpose args} {
    return [dict merge [dict create purpose $purpose kit [dict get $s kit] corner [dict get $s corner] \
        top [dict get $s net name] tb [dict get $s tb]] [dict create {*}$args]]
}

proc cibra::adderset::Tag {s purpose} {
    return adder_${purpose}_tb[format %.0f [expr {[dict get $s tb] * 1e12}]]
}

# The tp run of a vector: its toggle input ramped (spec tp_ramp) away from
# its level at t0 and back after spec adder_tp_hold; each gate of the path
# measured on both edges, VDD/2 of its path input to VDD/2 of its output:
# tplh__TO__vJ where the output rises, tphl__TO__vJ where it falls.
proc cibra::adderset::Tplines {s vj j} {
    set vdd [dict get $s vdd]
    set rest [dict get $vj rest]
    set toggle [dict get $vj toggle]
    set l [dict get $vj vector $toggle]
    set from [cibra::strike::num [expr {$l ? $vdd : 0}]]
    set to [cibra::strike::num [expr {$l ? 0 : $vdd}]]
    set t0 100e-12
    set ramp [cibra::spec::get tp_ramp]
    set hold [cibra::spec::get adder_tp_hold]
    set ts [lmap t [list $t0 [expr {$t0 + $ramp}] [expr {$t0 + $ramp + $hold}] [expr {$t0 + 2 * $ramp + $hold}]] {cibra::strike::num $t}]
    set src @[cibra::adder::source $toggle]\[pwl\]
    set lines [list "alter $src = \[ 0 $from [lindex $ts 0] $from [lindex $ts 1] $to [lindex $ts 2] $to [lindex $ts 3] $from \]" \
        "echo CIBRA TRAN quiet" \
        "tran 1p [cibra::strike::num [expr {$t0 + 2 * ($ramp + $hold)}]] 0 [cibra::strike::num [dict get $s tmax]]"]
    set names {}
    set th [cibra::strike::num [dict get $s th]]
    foreach st [dict get $s stages] {
        set a [dict get $st from]
        set b [dict get $st to]
        # Edge 1 takes every node away from its rest level, edge 2 back.
        foreach e {1 2} {
            set ea [expr {[dict get $rest $a] == ($e == 1) ? "fall" : "rise"}]
            set eb [expr {[dict get $rest $b] == ($e == 1) ? "fall" : "rise"}]
            set name [cibra::measure::name [expr {$eb eq "rise" ? "tplh" : "tphl"}] $b v$j]
            lappend names $name
            lappend lines "meas tran $name trig v([Node $s $a]) val=$th $ea=1 targ v([Node $s $b]) val=$th $eb=1"
        }
    }
    lappend lines "destroy all" "alter $src = \[ 0 $from 1 $from \]"
    return [list $lines $names]
}

# The nets whose widths a strike run measures: the path's and the outputs.
proc cibra::adderset::Widthnets {s} {
    return [concat [dict get $s path] [lmap o [dict get $s outputs] {
        if {$o in [dict get $s path]} continue
        set o
    }]]
}

# The width runs of a vector: strikes at inv1 at each factor (spec
# chain_strikes, sorted) on the critical I0 the session found (b_hi); the
# I0 of strike i is istrike__inv1__vJ_iI, its widths width__NET__vJ_iI.
proc cibra::adderset::Widthlines {s vj j} {
    set first [lindex [dict get $s path] 0]
    set rest [dict get $vj rest]
    set lines {}
    set names {}
    set i 0
    foreach f [lsort -real [cibra::spec::get chain_strikes]] {
        set pt v${j}_i$i
        set iname [cibra::measure::name istrike $first $pt]
        lappend names $iname
        lappend lines "let $iname = [cibra::strike::num $f] * b_crit" "print $iname" \
            "alter [Vi0 $s $first] dc = $iname" {*}[Tran $s path]
        foreach n [Widthnets $s] {
            set name [cibra::measure::name width $n $pt]
            lappend names $name
            lappend lines {*}[cibra::window::widthlines [Node $s $n] [dict get $rest $n] $name [dict get $s th] [dict get $s td]]
        }
        lappend lines "destroy all"
        incr i
    }
    lappend lines "alter [Vi0 $s $first] dc = 0"
    return [list $lines $names]
}

# Round 1's session of vector j: tp run, inv1's critical I0, widths.
proc cibra::adderset::Vectorjob {s j} {
    set vj [lindex [dict get $s vectors] $j]
    set first [lindex [dict get $s path] 0]
    set rest [dict get $vj rest]
    lassign [Tplines $s $vj $j] tl tn
    lassign [cibra::rounds::bisect $first v$j [Vi0 $s $first] v([Node $s $first]) [dict get $rest $first] \
        [dict get $s th] [cibra::spec::get strike_i0_lo] [cibra::spec::get strike_i0_hi] [Tran $s decide]] bl bn
    lassign [Widthlines $s $vj $j] wl wn
    set lines [concat [list "set numdgt=10"] [Levels $s [dict get $vj vector]] $tl $bl [list "let b_crit = b_hi"] $wl]
    set label [cibra::adder::label [dict get $vj vector]]
    return [dict create job [list [Tag $s vector_$label] [Deck $s "vector $label: tp, inv1, widths" [list $first] $rest] \
        [cibra::control::script [join $lines \n]] [conditions $s vector vector $label]] names [concat $tn $bn $wn] j $j]
}

# Round 1's sessions of the struck nodes' critical charges under the
# document's inputs, spec adder_nodes_per_session nodes a session.
proc cibra::adderset::Qcritjobs {s} {
    set v0 [lindex [dict get $s vectors] 0]
    set rest [dict get $v0 rest]
    set per [cibra::spec::get adder_nodes_per_session]
    set nodes [dict get $s nodes]
    set jobs {}
    for {set a 0} {$a < [llength $nodes]} {incr a $per} {
        set group [lrange $nodes $a [expr {$a + $per - 1}]]
        set lines [concat [list "set numdgt=10"] [Levels $s [dict get $v0 vector]]]
        set names {}
        foreach n $group {
            lassign [cibra::rounds::bisect $n s0 [Vi0 $s $n] v([Node $s $n]) [dict get $rest $n] [dict get $s th] \
                [cibra::spec::get strike_i0_lo] [cibra::spec::get strike_i0_hi] [Tran $s decide]] l nm
            lappend lines {*}$l
            lappend names {*}$nm
        }
        lappend jobs [dict create job [list [Tag $s qcrit_[join $group _]] [Deck $s "critical charges" $group $rest] \
            [cibra::control::script [join $lines \n]] [conditions $s qcrit nodes $group]] names $names nodes $group]
    }
    return $jobs
}

# Round 1's values of vector j's session: dict label vector toggle rest
# tps (TO -> {tplh tphl}) qcrit (inv1's) i0s (A, per strike) widths
# (NET -> list per strike) dir.
proc cibra::adderset::Collectvector {s plan dir text} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set j [dict get $plan j]
    set vj [lindex [dict get $s vectors] $j]
    set rest [dict get $vj rest]
    set first [lindex [dict get $s path] 0]
    set tps [dict create]
    foreach st [dict get $s stages] {
        set b [dict get $st to]
        foreach q {tplh tphl} { dict set tps $b $q [dict get $v [cibra::measure::name $q $b v$j]] }
    }
    set r [dict get $rest $first]
    lassign [cibra::rounds::bracketed $v $first v$j $r [dict get $s th] \
        [cibra::spec::get strike_i0_lo] [cibra::spec::get strike_i0_hi]] lo hi
    cibra::rounds::converged $lo $hi "$first (struck node, inputs [cibra::adder::label [dict get $vj vector]])"
    set i0s {}
    set widths [dict create]
    set n [llength [cibra::spec::get chain_strikes]]
    for {set i 0} {$i < $n} {incr i} {
        lappend i0s [dict get $v [cibra::measure::name istrike $first v${j}_i$i]]
        foreach net [Widthnets $s] {
            dict lappend widths $net [dict get $v [cibra::measure::name width $net v${j}_i$i]]
        }
    }
    return [dict create label [cibra::adder::label [dict get $vj vector]] vector [dict get $vj vector] \
        toggle [dict get $vj toggle] rest $rest tps $tps \
        qcrit [cibra::rounds::Qcrit $s $first [Node $s $first] $r $lo $hi struck] i0s $i0s widths $widths dir $dir]
}

# Round 1's critical charges of a node session: net -> Qcrit dict.
proc cibra::adderset::Collectqcrit {s plan dir text} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set rest [dict get [lindex [dict get $s vectors] 0] rest]
    set out [dict create]
    foreach n [dict get $plan nodes] {
        set r [dict get $rest $n]
        lassign [cibra::rounds::bracketed $v $n s0 $r [dict get $s th] \
            [cibra::spec::get strike_i0_lo] [cibra::spec::get strike_i0_hi]] lo hi
        cibra::rounds::converged $lo $hi "$n (struck node)"
        dict set out $n [cibra::rounds::Qcrit $s $n [Node $s $n] $r $lo $hi struck]
    }
    return $out
}

# The bracket of the propagated critical I0 at output o from the document's
# vector's widths (v0, Collectvector's): below, inv1's own lower end or the
# largest strike whose pulse missed o; above, the smallest that reached it,
# else strike_i0_hi (whose run then decides whether any strike does).
proc cibra::adderset::Bracketout {s v0 o} {
    set lo [dict get $v0 qcrit lo]
    set hi {}
    foreach i [dict get $v0 i0s] w [dict get $v0 widths $o] {
        if {$w > 0} {
            if {$hi eq "" || $i < $hi} { set hi $i }
        } elseif {$i > $lo} {
            set lo $i
        }
    }
    if {$hi eq ""} { set hi [cibra::spec::get strike_i0_hi] }
    return [list $lo $hi]
}

# Round 2's session of output o: the propagated critical I0 of a strike at
# inv1, by bisection judged at o, under the document's inputs.
proc cibra::adderset::Outjob {s v0 o} {
    lassign [Bracketout $s $v0 $o] lo hi
    set first [lindex [dict get $s path] 0]
    set rest [dict get $v0 rest]
    lassign [cibra::rounds::bisect $o p0 [Vi0 $s $first] v([Node $s $o]) [dict get $rest $o] [dict get $s th] \
        $lo $hi [Tran $s path] 1] l names
    set lines [concat [list "set numdgt=10"] [Levels $s [dict get $v0 vector]] $l]
    return [dict create job [list [Tag $s out_$o] [Deck $s "propagated critical charge at $o" [list $first] $rest] \
        [cibra::control::script [join $lines \n]] [conditions $s out output $o lo $lo hi $hi]] \
        names $names output $o lo $lo hi $hi]
}

# Round 2's value of an output session: a Qcrit dict of kind propagated,
# or found 0 with above (the charge of strike_i0_hi) when no strike up to
# the bracket's upper end reaches o.
proc cibra::adderset::Collectout {s plan dir text} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set o [dict get $plan output]
    set first [lindex [dict get $s path] 0]
    set r [dict get [lindex [dict get $s vectors] 0] rest $o]
    set v1 [dict get $v [cibra::measure::name vext $o k1]]
    if {![cibra::strike::upset $r $v1 [dict get $s th]]} {
        return [dict create node $o local [Node $s $first] rest $r kind propagated found 0 \
            lo [dict get $plan hi] hi {} i0 {} i0_uA {} q {} \
            above [expr {[dict get $plan hi] * ([dict get $s tb] - [dict get $s ta])}]]
    }
    lassign [cibra::rounds::bracketed $v $o p0 $r [dict get $s th] [dict get $plan lo] [dict get $plan hi]] lo hi
    cibra::rounds::converged $lo $hi "$o (propagated from $first)"
    set q [cibra::rounds::Qcrit $s $o [Node $s $first] $r $lo $hi propagated]
    return [dict replace $q rest $r]
}

# The fresh single-point decks of critical charges qcrit (net -> Qcrit
# dict): each at Q x (1 +- spec qcrit_agree), its own ngspice process, the
# strike at the Qcrit's struck node (local), the extreme at its node.  I0 is
# read back from the reported figure (uA).
proc cibra::adderset::Agreeplans {s qcrit} {
    set a [cibra::spec::get qcrit_agree]
    set rest [dict get [lindex [dict get $s vectors] 0] rest]
    set vector [dict get [lindex [dict get $s vectors] 0] vector]
    set first [lindex [dict get $s path] 0]
    set plans {}
    dict for {n q} $qcrit {
        if {![dict get $q found]} continue
        set struck [expr {[dict get $q kind] eq "propagated" ? $first : $n}]
        set i0 [cibra::strike::i0 read [dict get $q i0_uA]]
        lassign [cibra::strike::sense [dict get $q rest]] f
        foreach {pt factor} [list up [expr {1 + $a}] dn [expr {1 - $a}]] {
            set i [expr {$i0 * $factor}]
            set name [cibra::measure::name vext $n agree_$pt]
            set lines [concat [list "set numdgt=10"] [Levels $s $vector] \
                [Tran $s [expr {[dict get $q kind] eq "propagated" ? "path" : "decide"}]] \
                [list "let $name = ${f}(v([Node $s $n]))" "print $name"]]
            lappend plans [dict create job [list [Tag $s agree_[dict get $q kind]_${n}_$pt] \
                [Deck $s "agreement $pt" [list $struck] $rest [dict create $struck $i]] \
                [cibra::control::script [join $lines \n]] [conditions $s agree node $n point $pt i0 $i]] \
                name $name node $n pt $pt i0 $i]
        }
    }
    return $plans
}

# Judge the fresh decks: at Q x 1.02 an upset, at Q x 0.98 none; each
# Qcrit dict gains agree {up {...} dn {...} verdict PASS|FAIL}.
proc cibra::adderset::Agreecollect {s qcrit plans runs} {
    foreach p $plans run $runs {
        lassign $run dir text
        set n [dict get $p node]
        set vext [dict get [cibra::measure::collect $dir $text [list [dict get $p name]]] [dict get $p name]]
        set up [cibra::strike::upset [dict get $qcrit $n rest] $vext [dict get $s th]]
        set pt [dict get $p pt]
        dict set qcrit $n agree $pt [dict create i0 [dict get $p i0] vext $vext upset $up dir $dir]
        set ok [expr {[cibra::gate::bound $up [expr {$pt eq "up" ? 1 : 0}] eq] eq "PASS"}]
        if {!$ok || ![dict exists $qcrit $n agree verdict]} {
            dict set qcrit $n agree verdict [expr {$ok ? "PASS" : "FAIL"}]
        }
    }
    return $qcrit
}

# The transients of runs, counted from their echoes: dict strike N quiet N.
proc cibra::adderset::Count {runs} {
    set c [dict create strike 0 quiet 0]
    foreach run $runs {
        foreach e [cibra::measure::echoes [lindex $run 1] TRAN] {
            dict incr c [lindex $e 0]
        }
    }
    return $c
}

# Run the adder study of setup s round by round, with the corner's k (the
# setup's, else cibra::kinject::attach's); with a tag, a progress line as
# each round starts.  Returns cibra::addermodel::analyse's result.
proc cibra::adderset::study {s {tag {}}} {
    set s [cibra::kinject::attach $s]
    Progress $tag 1 "tpLH/tpHL, inv1's critical I0 and the widths per vector; the nodes' critical charges"
    set vplans [lmap j [lsearch -all [dict get $s vectors] *] {Vectorjob $s $j}]
    set qplans [Qcritjobs $s]
    set runs [cibra::runner::batch [lmap p [concat $vplans $qplans] {dict get $p job}]]
    set all $runs
    set vectors [lmap p $vplans run [lrange $runs 0 [llength $vplans]-1] {Collectvector $s $p {*}$run}]
    set qcrit [dict create]
    foreach p $qplans run [lrange $runs [llength $vplans] end] {
        set qcrit [dict merge $qcrit [Collectqcrit $s $p {*}$run]]
    }
    Progress $tag 2 "the propagated critical charge at each output, fresh decks of the nodes' charges"
    set v0 [lindex $vectors 0]
    set oplans [lmap o [dict get $s outputs] {Outjob $s $v0 $o}]
    set aplans [Agreeplans $s $qcrit]
    set runs [cibra::runner::batch [lmap p [concat $oplans $aplans] {dict get $p job}]]
    lappend all {*}$runs
    set qout [dict create]
    foreach p $oplans run [lrange $runs 0 [llength $oplans]-1] {
        dict set qout [dict get $p output] [Collectout $s $p {*}$run]
    }
    set qcrit [Agreecollect $s $qcrit $aplans [lrange $runs [llength $oplans] end]]
    Progress $tag 3 "fresh decks of the propagated charges"
    set aplans [Agreeplans $s $qout]
    set runs [cibra::runner::batch [lmap p $aplans {dict get $p job}]]
    lappend all {*}$runs
    set qout [Agreecollect $s $qout $aplans $runs]
    return [cibra::addermodel::analyse $s $vectors $qcrit $qout [Count $all]]
}

proc cibra::adderset::Progress {tag k what} {
    if {$tag ne ""} { cibra::report::progress $tag $k 3 "round $k: $what" }
}
