# addermodel.tcl -- the models on the adder study's widths (the first
# document's Table 7): per gate of the path its tpLH/tpHL in place and dtp
# (eqs. 2, 3), points per strike and gate, both models scored on every
# strike with the corner's k (fitted on threshold points, never on
# strikes: lib/set/kinject.tcl; lib/set/model.tcl), the path propagated
# from inv1's simulated width, the region-2 verdicts.
# As on the chains (lib/set/fit.tcl), the first region2_first_stage gates
# after the struck node are the strike's own: scored apart.

namespace eval cibra::addermodel {}

# The gates of a vector's path: per stage from -> to, dict from to cells
# pulse (named as an inverting gate's input: the opposite of to's rest)
# tplh tphl (the gate's, in place) tp dtp stage (strike or gate).
proc cibra::addermodel::Gates {s v} {
    set first [cibra::spec::get region2_first_stage]
    set path [dict get $s path]
    set out {}
    foreach st [dict get $s stages] {
        set to [dict get $st to]
        # Eqs. (2), (3) and section IV's tp are written for an inverting
        # gate, the pulse named at its input.  The output's leading edge
        # leaves the output's rest level (tpLH where it rests at 0) and its
        # trailing edge returns: named by the pulse an inverting gate would
        # see, the opposite of the output's rest, every step is one, the
        # sum's non-inverting XOR (nand3 -> s2, two cells) too.
        set p [cibra::strike::pulse [expr {![dict get $v rest $to]}]]
        set tplh [dict get $v tps $to tplh]
        set tphl [dict get $v tps $to tphl]
        lappend out [dict merge $st [dict create pulse $p tplh $tplh tphl $tphl \
            tp [cibra::model::tp $p $tplh $tphl] dtp [cibra::model::dtp $p $tplh $tphl] \
            stage [expr {[lsearch -exact $path $to] <= $first ? "strike" : "gate"}]]]
    }
    return $out
}

# The points of a vector: per strike i and gate, tau at its input node and
# next at its output (both simulated); every strike is scored (k is the
# corner's, fitted on no strike).  Returns dict score strike (the strike
# stages' points).
proc cibra::addermodel::Points {v gates} {
    set out [dict create score {} strike {}]
    set label [dict get $v label]
    for {set i 0} {$i < [llength [dict get $v i0s]]} {incr i} {
        foreach g $gates {
            set tau [lindex [dict get $v widths [dict get $g from]] $i]
            if {$tau <= 0} continue
            set p [dict create id $label/i$i/[dict get $g to] strike i$i node [dict get $g from] \
                stage [dict get $g stage] tau $tau next [lindex [dict get $v widths [dict get $g to]] $i] \
                tp [dict get $g tp] dtp [dict get $g dtp]]
            dict lappend out [expr {[dict get $g stage] eq "strike" ? "strike" : "score"}] $p
        }
    }
    return $out
}

# The strike of our Table 7: spec chain_table_strike.
proc cibra::addermodel::tablestrike {} {
    set f [lsort -real [cibra::spec::get chain_strikes]]
    set i [lsearch -real $f [cibra::spec::get chain_table_strike]]
    if {$i < 0} {
        cibra::report::raise INTERNAL "chain_table_strike must be one of chain_strikes"
    }
    return $i
}

# Table 7 of a vector at strike i: per node of the path dict node cells
# tplh tphl (of the gate that drives it; inv1's struck row has none) sim
# four bare (the models propagated from inv1's simulated width, k).
proc cibra::addermodel::Table {s v gates i k} {
    set path [dict get $s path]
    set tau1 [lindex [dict get $v widths [lindex $path 0]] $i]
    set four [concat [list $tau1] [cibra::model::propagate $tau1 $gates four $k]]
    set bare [concat [list $tau1] [cibra::model::propagate $tau1 $gates bare]]
    set rows {}
    foreach n $path f $four b $bare g [concat [list {}] $gates] {
        lappend rows [dict create node $n cells [expr {$g eq "" ? {} : [dict get $g cells]}] \
            tplh [expr {$g eq "" ? {} : [dict get $g tplh]}] tphl [expr {$g eq "" ? {} : [dict get $g tphl]}] \
            sim [lindex [dict get $v widths $n] $i] four $f bare $b]
    }
    return $rows
}

# The study's result: per vector its gates, points and Table 7; the
# corner's k (the setup's kfit, cibra::kinject::attach), the scores,
# summaries and region-2 verdict (cibra::model::gate) of the gated and of
# the strike stages.
proc cibra::addermodel::analyse {s vectors qcrit qout cost} {
    if {![dict exists $s kfit]} {
        cibra::report::raise INTERNAL "adder [dict get $s net name]: no corner k to score the models with (cibra::kinject::attach)"
    }
    set fit [dict get $s kfit]
    set scorepts {}; set strikepts {}
    set vs {}
    foreach v $vectors {
        set gates [Gates $s $v]
        set pts [Points $v $gates]
        lappend scorepts {*}[dict get $pts score]
        lappend strikepts {*}[dict get $pts strike]
        lappend vs [dict replace $v gates $gates]
    }
    set scored [cibra::model::score $scorepts $fit]
    set strikescored [cibra::model::score $strikepts $fit]
    set i [tablestrike]
    set vs [lmap v $vs {dict replace $v table [Table $s $v [dict get $v gates] $i [dict get $fit k]]}]
    set g [cibra::model::gate $scored]
    return [dict create setup $s vectors $vs qcrit $qcrit qout $qout cost $cost fit $fit \
        scored $scored strikestage $strikescored nfit [dict get $fit n] nscore [llength $scorepts] \
        summary [cibra::model::summary $scored] strikesummary [cibra::model::summary $strikescored] \
        verdict [dict get $g verdict] message [dict get $g message]]
}
