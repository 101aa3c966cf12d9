# methods.tcl -- four ways to predict a SET's width at the next node,
# each scored against direct simulation on every point of a chain study
# (tau at node n and the width at node n+1, both simulated):
#   a  the four-region model, eqs. (4)-(7), tp and dtp (eqs. 2, 3) from
#      each stage kind's tpLH/tpHL measured in the chain (lib/set/fit.tcl)
#   b  the same model, tpLH/tpHL from the project's Liberty through
#      OpenSTA's report_dcalc, each stage at its own input slew and load as
#      STA propagates them (a short chain of the same stages, StaKinds)
#   c  the bare rule tau(n+1) = tau(n) + dtp, tp as in a
#   d  the slew-aware model of the project: the four-region model with tp
#      and dtp from the Liberty's tables at each edge's own transition
#      time, the pulse's leading and trailing edges apart; the struck
#      node's edges measured (lib/set/edges.tcl: the trailing one is the
#      strike's tau_beta tail), each later node's from the Liberty's
#      rise_transition/fall_transition tables (Slewaware).
# k is the corner's (fitted on threshold points, never on a strike).
# Classes of points: gate (from the third stage after the struck node on),
# near (the two nearest the strike), partial (the two nearest the strike
# of a strike whose struck node never swings past both slew thresholds: a
# near-critical pulse, reported apart).  Region 2 of gate and near is
# gated at region2 for every method.

namespace eval cibra::methods {
    variable methods {a b c d}
}

# The Liberty's A->Y tables of a stage cell and its input capacitance, in
# SI: dict cell_rise cell_fall rise_transition fall_transition (tables in
# the library's units) ts cs (the units' scale to s and F) cap (F).
proc cibra::methods::Tables {lib cellname pin out} {
    set u [cibra::liberty::units [cibra::liberty::header $lib]]
    set cellg [cibra::liberty::cell $lib $cellname]
    set arc {}
    foreach a [cibra::liberty::arcs $cellg [cibra::liberty::templates [cibra::liberty::library $lib]]] {
        if {[dict get $a from] eq $pin && [dict get $a to] eq $out} { set arc $a }
    }
    if {$arc eq ""} {
        cibra::report::raise NOCELL "$lib: cell $cellname has no arc $pin -> $out"
    }
    set p [cibra::liberty::pin $cellg $pin]
    set t [dict merge [dict get $arc tables] [dict create ts [dict get $u time] cs [dict get $u cap] \
        cap [expr {[cibra::liberty::number $p capacitance] * [dict get $u cap]}]]]
    return $t
}

# Table Q of T at input transition SLEW (s) and load C (F), in s.
proc cibra::methods::Look {t q slew c} {
    set ts [dict get $t ts]
    return [expr {[cibra::liberty::bilinear [dict get $t $q] [expr {$slew / $ts}] [expr {$c / [dict get $t cs]}]] * $ts}]
}

# Per stage k (1..L) of a chain: its cell's tables and its output node's
# load (F): the next stage's input and fanout - 1 more of its own cell.
proc cibra::methods::Stages {lib chain} {
    set cells [dict create]
    dict for {key c} [dict get $chain cells] {
        dict set cells $key [Tables $lib [dict get $c name] [dict get $c pin] [dict get $c out]]
    }
    set all [concat [dict get $chain stages] [list [dict get $chain load]]]
    set out {}
    foreach st [lrange $all 0 end-1] nx [lrange $all 1 end] {
        set t [dict get $cells [dict get $st cell]]
        set c [expr {[dict get $cells [dict get $nx cell] cap] + ([dict get $st fanout] - 1) * [dict get $t cap]}]
        lappend out [dict create tables $t load $c]
    }
    return $out
}

# Method d along a chain for one strike: the struck node's edges EDGE
# (lib/set/edges.tcl: lead, trail in s) at INV001, each later node's from
# the Liberty's transition tables.  Returns per stage k = 2..L a dict
# {tp dtp lead trail} (lead, trail: the input node's edges).  A 1->0->1
# pulse at node n leads with a falling edge, so stage n+1 answers with
# cell_rise (tp, eqs. 2-3's tpLH) and its trailing edge with cell_fall.
proc cibra::methods::Slewaware {stages chain edge} {
    set lead [dict get $edge lead]
    set trail [dict get $edge trail]
    set out {}
    for {set k 2} {$k <= [dict get $chain length]} {incr k} {
        set st [lindex $stages [expr {$k - 1}]]
        set t [dict get $st tables]
        set c [dict get $st load]
        if {[cibra::strike::pulse [cibra::chain::rest $chain [expr {$k - 1}]]] eq "101"} {
            lassign {rise fall} el et
        } else {
            lassign {fall rise} el et
        }
        set dl [Look $t cell_$el $lead $c]
        set dt [Look $t cell_$et $trail $c]
        lappend out [dict create tp $dl dtp [expr {$dt - $dl}] lead $lead trail $trail]
        set lead [Look $t ${el}_transition $lead $c]
        set trail [Look $t ${et}_transition $trail $c]
    }
    return $out
}

# Method b's stage kinds of a chain: a chain of spec methods_sta_stages
# stages and its load stage as structural Verilog (the chain's cells and
# fanouts), timed in OpenSTA under the SDC (report_dcalc of every stage,
# slews propagated).  Returns dict odd {tplh T tphl T} even {..}, the last
# stage of each parity, and converged (the largest change of a kind's
# tpLH or tpHL from two stages before, s).
proc cibra::methods::StaKinds {lib chain kit} {
    set n [cibra::spec::get methods_sta_stages]
    set kind [dict get $chain kind]
    set spec {}
    for {set k 1} {$k <= $n + 1} {incr k} {
        set st [cibra::chain::Stage $kind $k]
        lappend spec [list [dict get $chain cells [dict get $st cell] name] [dict get $st fanout]]
    }
    set c [dict get $chain cells spine]
    set top [string map {. _} chain_[cibra::chain::label $chain]]
    set text [cibra::verilog::chain $top [lrange $spec 0 end-1] [lindex $spec end] [dict get $c pin] [dict get $c out]]
    set v [cibra::deck::spit [file join [cibra::tools::folder verilog-$top $text {}] $top.v] $text]
    set arcs {}
    for {set k 1} {$k <= $n} {incr k} { lappend arcs [list s$k [dict get $c pin] [dict get $c out]] }
    set r [cibra::sta::dcalcs $lib $v $top $arcs [cibra::sta::sdcdict $kit]]
    set out [dict create converged 0.0 stages $n]
    foreach k [list [expr {$n - 1}] $n] {
        set a [lindex $r [expr {$k - 1}]]
        set b [lindex $r [expr {$k - 3}]]
        dict set out [cibra::chain::parity $k] [dict create tplh [dict get $a cell_rise] tphl [dict get $a cell_fall]]
        foreach q {cell_rise cell_fall} {
            dict set out converged [expr {max([dict get $out converged], abs([dict get $a $q] - [dict get $b $q]))}]
        }
    }
    return $out
}

# One point scored by one method: P a point of lib/set/fit.tcl (tau, next,
# ...), TP and DTP the method's, MODEL four or bare, K the corner's k.
# Returns {region R pred W err E rel E/next limit L verdict V}: the limit
# region2 at the simulated width and the verdict against it (cibra::gate),
# given in every region, gated in region 2 (gate).
proc cibra::methods::Score {p tp dtp model k} {
    set tau [dict get $p tau]
    set sim [dict get $p next]
    set pred [expr {$model eq "four" ? [cibra::model::fourregion $tau $tp $dtp $k] : [cibra::model::bare $tau $dtp]}]
    set err [expr {$pred - $sim}]
    # A pulse the simulation lost but the method keeps is Inf % off.
    set rel [expr {$sim > 0 ? $err / $sim : ($err > 0 ? Inf : 0.0)}]
    set c [cibra::gate::within $pred $sim region2]
    return [dict create region [cibra::model::region $tau $tp $k] pred $pred err $err \
        rel $rel limit [dict get $c limit] verdict [dict get $c verdict]]
}

# The four methods on a chain result R (cibra::chainfit::analyse), its
# strikes' edges EDGES (cibra::edges::collect), method b's kinds STA
# (StaKinds; "" where the Liberty lacks a cell of the chain: methods a and
# c only), the Liberty LIB.  Returns dict points {list of {method class
# region pred err rel limit id}} sta edges whole.
proc cibra::methods::chain {r edges sta lib} {
    set chain [dict get $r setup chain]
    set k [dict get $r fit k]
    set d {}
    if {$sta ne ""} {
        set stages [Stages $lib $chain]
        set d [lmap e $edges {Slewaware $stages $chain $e}]
    }
    set out {}
    foreach {list class} {scored gate strikestage near} {
        foreach p [dict get $r $list] {
            set j [string range [dict get $p strike] 1 end]
            set n [cibra::chain::index [dict get $p node]]
            set c $class
            if {$class eq "near" && ![dict get [lindex $edges $j] full]} { set c partial }
            set ms [list a [dict get $p tp] [dict get $p dtp] four c [dict get $p tp] [dict get $p dtp] bare]
            if {$sta ne ""} {
                set pulse [cibra::strike::pulse [cibra::chain::rest $chain $n]]
                set kb [dict get $sta [cibra::chain::parity [expr {$n + 1}]]]
                set sd [lindex $d $j [expr {$n - 1}]]
                lappend ms b [cibra::model::tp $pulse [dict get $kb tplh] [dict get $kb tphl]] \
                    [cibra::model::dtp $pulse [dict get $kb tplh] [dict get $kb tphl]] four \
                    d [dict get $sd tp] [dict get $sd dtp] four
            }
            foreach {m tp dtp model} $ms {
                set s [Score $p $tp $dtp $model $k]
                if {$m eq "c"} { dict set s region [cibra::model::region [dict get $p tau] [dict get $p tp] $k] }
                lappend out [dict merge $s [dict create method $m class $c id [dict get $p id]]]
            }
        }
    }
    set whole [expr {$sta eq "" ? [dict create] : [Whole $r $sta $d]}]
    return [dict create points $out sta $sta edges $edges whole $whole]
}

# The four methods on the adder's result R (cibra::addermodel::analyse):
# a and c with its gates' tp in place, b and d from the Liberty LIB
# (lib/set/addermethods.tcl), d from inv1's edges EDGES (label -> per
# strike, cibra::edges::adder).
proc cibra::methods::adder {r edges lib} {
    set s [dict get $r setup]
    set sta [cibra::addermethods::sta $s $lib]
    set stages [cibra::addermethods::Stages $s $lib]
    set k [dict get $r fit k]
    set out {}
    foreach v [dict get $r vectors] {
        set label [dict get $v label]
        set ve [dict get $edges $label]
        set d [lmap e $ve {cibra::addermethods::Slewaware $stages $v $e}]
        set tos [lmap g [dict get $v gates] {dict get $g to}]
        foreach {list class} {scored gate strikestage near} {
            foreach p [dict get $r $list] {
                lassign [split [dict get $p id] /] plabel strike to
                if {$plabel ne $label} continue
                set j [string range $strike 1 end]
                set g [lsearch -exact $tos $to]
                set c $class
                if {$class eq "near" && ![dict get [lindex $ve $j] full]} { set c partial }
                set b [cibra::addermethods::Leadtrail [lindex [dict get $sta $label] $g] [dict get [lindex [dict get $v gates] $g] pulse]]
                set sd [lindex $d $j $g]
                foreach {m tp dtp model} [list a [dict get $p tp] [dict get $p dtp] four c [dict get $p tp] [dict get $p dtp] bare \
                        b [dict get $b tp] [dict get $b dtp] four d [dict get $sd tp] [dict get $sd dtp] four] {
                    set sc [Score $p $tp $dtp $model $k]
                    if {$m eq "c"} { dict set sc region [dict get $p region] }
                    lappend out [dict merge $sc [dict create method $m class $c id [dict get $p id]]]
                }
            }
        }
    }
    return [dict create points $out edges [concat {*}[dict values $edges]] whole [Adderwhole $r $sta $stages $edges]]
}

# The adder's path at the table strike under the first document's inputs
# (the first vector) by each method, propagated from inv1's simulated
# width: dict method -> widths at the path's nodes.
proc cibra::methods::Adderwhole {r sta stages edges} {
    set v [lindex [dict get $r vectors] 0]
    set i [cibra::addermodel::tablestrike]
    set k [dict get $r fit k]
    set gates [dict get $v gates]
    set tau1 [lindex [dict get $v widths [lindex [dict get $r setup path] 0]] $i]
    set b [lmap g $gates st [dict get $sta [dict get $v label]] {cibra::addermethods::Leadtrail $st [dict get $g pulse]}]
    set d [cibra::addermethods::Slewaware $stages $v [lindex [dict get $edges [dict get $v label]] $i]]
    set out [dict create]
    foreach {m st model} [list a $gates four b $b four c $gates bare d $d four] {
        dict set out $m [concat [list $tau1] [cibra::model::propagate $tau1 $st $model $k]]
    }
    return $out
}

# The Liberty's lack of a chain's cells: "" or a sentence naming them.
proc cibra::methods::Missing {lib chain} {
    set gone {}
    dict for {key c} [dict get $chain cells] {
        if {[catch {cibra::liberty::cell $lib [dict get $c name]} msg opts]} {
            if {[lindex [dict get $opts -errorcode] 1] ne "NOCELL"} { return -options $opts $msg }
            lappend gone [dict get $c name]
        }
    }
    return $gone
}

# The comparison at a corner: chain RESULTS (cibra::rounds::studies, each
# with its size) and ADDERS (cibra::addermodel results), the corner's
# Liberty LIB.  Returns dict entries (of
# lib/set/methodreport.tcl) missing (the chains without methods b and d).
proc cibra::methods::study {results adders lib kit corner} {
    set vdd [dict get [cibra::kit::corner $corner $kit] vdd]
    set edges [cibra::edges::studies $results $lib]
    set entries {}
    set missing {}
    foreach r $results e $edges {
        set chain [dict get $r setup chain]
        set name [string range [cibra::chainreport::prefix $r] [string length chain.] end]
        set gone [Missing $lib $chain]
        set sta {}
        if {[llength $gone]} {
            lappend missing "$name ([join $gone {, }] not in [file tail $lib])"
        } else {
            set sta [StaKinds $lib $chain $kit]
        }
        lappend entries [dict merge [chain $r $e $sta $lib] [dict create name $name corner $corner vdd $vdd r $r]]
    }
    foreach a $adders {
        set e [cibra::edges::adder [dict get $a setup] $a $lib]
        lappend entries [dict merge [adder $a $e $lib] [dict create name adder corner $corner vdd $vdd r $a]]
    }
    return [dict create entries $entries missing $missing]
}

# The whole chain at the table strike (cibra::chainfit::tablestrike) by
# each method, propagated from INV001's simulated width: dict method ->
# widths at INV001..INVL.  D: method d's stages per strike (Slewaware).
proc cibra::methods::Whole {r sta d} {
    set chain [dict get $r setup chain]
    set k [dict get $r fit k]
    set j [cibra::chainfit::tablestrike $r]
    set tau1 [cibra::chainfit::width $r $j INV001]
    set b {}
    for {set n 2} {$n <= [dict get $chain length]} {incr n} {
        set pulse [cibra::strike::pulse [cibra::chain::rest $chain [expr {$n - 1}]]]
        set kb [dict get $sta [cibra::chain::parity $n]]
        lappend b [dict create tp [cibra::model::tp $pulse [dict get $kb tplh] [dict get $kb tphl]] \
            dtp [cibra::model::dtp $pulse [dict get $kb tplh] [dict get $kb tphl]]]
    }
    set out [dict create]
    foreach {m stages model} [list a [dict get $r stages] four b $b four c [dict get $r stages] bare d [lindex $d $j] four] {
        dict set out $m [concat [list $tau1] [cibra::model::propagate $tau1 $stages $model $k]]
    }
    return $out
}

# The region-2 gate of one method and class over points: every region-2
# point within region2.  {verdict PASS|FAIL checked N worst R}; nothing
# checked is no pass (FAIL, worst Inf).
proc cibra::methods::gate {points method class} {
    set verdicts {}
    set worst 0.0
    foreach p $points {
        if {[dict get $p method] ne $method || [dict get $p class] ne $class || [dict get $p region] != 2} continue
        lappend verdicts [dict get $p verdict]
        set worst [expr {max($worst, abs([dict get $p err]) / [dict get $p limit])}]
    }
    if {![llength $verdicts]} { return [dict create verdict FAIL checked 0 worst Inf] }
    return [dict create verdict [cibra::gate::all $verdicts] checked [llength $verdicts] worst $worst]
}

# Histogram counts of the points' errors in % of the simulated width over
# the bin edges of spec methods_hist_bins: dict label -> count, labels
# lt_m50 m50_m20 ... ge_50 (m for minus).
proc cibra::methods::histogram {points} {
    set edges [cibra::spec::get methods_hist_bins]
    set name {apply {{x} {string map {- m} [format %g $x]}}}
    set labels [list lt_[{*}$name [lindex $edges 0]]]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] { lappend labels [{*}$name $a]_[{*}$name $b] }
    lappend labels ge_[{*}$name [lindex $edges end]]
    set out [dict create]
    foreach l $labels { dict set out $l 0 }
    foreach p $points {
        set x [expr {100.0 * [dict get $p rel]}]
        set i 0
        while {$i < [llength $edges] && $x >= [lindex $edges $i]} { incr i }
        dict incr out [lindex $labels $i]
    }
    return $out
}
