# report.tcl -- a chain study's figures (reports/figures.tsv), its
# text for the command line, and the tables of reports/set.md.
#
# Figure names: chain.<load1|load3|unbal>.<x1|x2|x6>.in<0|1>.QUANTITY.

namespace eval cibra::chainreport {
    # The first document's direction per chain kind and input (section III):
    # Load1 neither broadens nor attenuates; Load3 and unbalanced Load1
    # broaden with the input at 0 and attenuate with it at 1.
    variable docdirection {
        load1 {0 neither 1 neither}
        load3 {0 broadens 1 attenuates}
        unbalanced {0 broadens 1 attenuates}
    }
    # The nodes of the document's Table 6, and its Chain1-L3 at Inv250: its
    # model 2.38 ns against Hspice 2.74 ns, "13% low" (the statement's words).
    variable table6nodes {INV002 INV068 INV128 INV250}
    variable docinv250 {2.74e-9 2.38e-9}
}

proc cibra::chainreport::kindlabel {kind} {
    return [dict get {load1 load1 load3 load3 unbalanced unbal} $kind]
}

# The figure prefix of a result: chain.KIND.SIZE.inI, and .LABEL at a
# corner other than the kit's default (cornerlabel; a setup that names no
# kit and corner is the default corner's).
proc cibra::chainreport::prefix {r} {
    set chain [dict get $r setup chain]
    set p chain.[kindlabel [dict get $chain kind]].[dict get $r size].in[dict get $chain input]
    set s [dict get $r setup]
    if {![dict exists $s kit] || ![dict exists $s corner]} { return $p }
    set label [cornerlabel [dict get $s kit] [dict get $s corner]]
    return [expr {$label eq "" ? $p : "$p.$label"}]
}

# A corner in figure names: nothing at the kit's default corner, the
# supply's label (0v55) at its process and temperature, else the corner.
proc cibra::chainreport::cornerlabel {kit corner} {
    set ref [cibra::kit::defaultcorner $kit {}]
    if {$corner eq $ref} { return "" }
    set c [cibra::kit::corner $corner $kit]
    set d [cibra::kit::corner $ref $kit]
    if {[dict get $c process] eq [dict get $d process] && [dict get $c temp] == [dict get $d temp]} {
        return [cibra::supply::label $kit [dict get $c vdd]]
    }
    return $corner
}

# Broadening: width at the last node over width at INV004, at the table
# strike (0 when the pulse is gone).
proc cibra::chainreport::broadening {r} {
    set j [cibra::chainfit::tablestrike $r]
    set last [cibra::chain::node [dict get $r setup chain length]]
    set w4 [cibra::chainfit::width $r $j INV004]
    return [expr {$w4 > 0 ? [cibra::chainfit::width $r $j $last] / $w4 : 0.0}]
}

# dtp of a pair of stages (odd then even) for the chain's pulses: the
# width's change per two stages in region 2.
proc cibra::chainreport::pairdtp {r} {
    set k [dict get $r r1 kinds]
    set d [expr {([dict get $k odd tplh] - [dict get $k odd tphl]) - ([dict get $k even tplh] - [dict get $k even tphl])}]
    return [expr {[dict get $r setup chain input] ? -$d : $d}]
}

# Direction at the table strike: {ours document agrees}; a pulse gone
# before the last node agrees with an attenuation.
proc cibra::chainreport::Direction {r} {
    variable docdirection
    set c [dict get $r setup chain]
    set ratio [broadening $r]
    set ours [expr {$ratio == 0 ? "gone" : ($ratio > 1.02 ? "broadens" : ($ratio < 0.98 ? "attenuates" : "neither"))}]
    set doc [dict get $docdirection [dict get $c kind] [dict get $c input]]
    return [list $ours $doc [expr {$ours eq $doc || ($ours eq "gone" && $doc eq "attenuates")}]]
}

# The region-2 figure of a model's summary {n maxabs meanabs worst}: its
# worst error over its limit; with no region-2 point nothing was checked,
# which is no pass (Inf).
proc cibra::chainreport::Worst {summary} {
    if {![dict get $summary n]} { return Inf }
    return [dict get $summary worst]
}

# Every figure of a chain result.
proc cibra::chainreport::figures {r} {
    set rows {}
    set p [prefix $r]
    set chain [dict get $r setup chain]
    set length [dict get $chain length]
    set j [cibra::chainfit::tablestrike $r]
    foreach n [cibra::spec::get chain_doc_nodes] {
        if {[cibra::chain::index $n] > $length} continue
        lappend rows [list $p.width.$n [cibra::chainfit::width $r $j $n] s - report]
    }
    foreach kind {odd even} {
        foreach q {tplh tphl} {
            lappend rows [list $p.$q.$kind [dict get $r r1 kinds $kind $q] s - report]
        }
    }
    # k is the corner's; points_fit counts its threshold points (none of
    # them a strike of this chain, every strike of which is scored).
    lappend rows [list $p.k [dict get $r fit k] ratio - report]
    lappend rows [list $p.points_fit [dict get $r nfit] count - report]
    lappend rows [list $p.points_scored [dict get $r nscore] count - report]
    foreach m {four bare} {
        # Worst region-2 error as a fraction of its limit (region2): at most 1.
        lappend rows [list $p.region2.$m.worst_of_limit [Worst [dict get $r summary 2 $m]] ratio 1 max]
        # The two stages nearest the strike, gated apart (UNMET row 0b).
        lappend rows [list $p.region2_near_strike.$m.worst_of_limit [Worst [dict get $r strikesummary 2 $m]] ratio 1 max]
        foreach reg {3 4} {
            lappend rows [list $p.region$reg.$m.max_err [dict get $r summary $reg $m maxabs] s - report]
            lappend rows [list $p.region$reg.$m.points [dict get $r summary $reg $m n] count - report]
        }
        set sim [cibra::chainfit::width $r $j [cibra::chain::node $length]]
        set mod [cibra::chainfit::width $r $j [cibra::chain::node $length] $m]
        if {$sim > 0} {
            lappend rows [list $p.inv250.$m.rel_err [expr {($mod - $sim) / $sim}] ratio - report]
        } else {
            lappend rows [list $p.inv250.$m.width $mod s - report]
        }
    }
    lappend rows [list $p.broadening [broadening $r] ratio - report]
    lappend rows [list $p.pair_dtp [pairdtp $r] s - report]
    set bound [cibra::spec::get bisect_bound]
    dict for {node q} [dict get $r qcrit] {
        set f $p.qcrit.$node
        if {![dict get $q found]} {
            lappend rows [list $f.reached 0 count - report]
            lappend rows [list $f.q_above [dict get $q above] C - report]
            continue
        }
        lappend rows [list $f.q [dict get $q q] C - report]
        lappend rows [list $f.i0 [dict get $q i0] A - report]
        lappend rows [list $f.bracket_width [expr {([dict get $q hi] - [dict get $q lo]) / [dict get $q hi]}] ratio $bound max]
        # The agreement (qcrit_agree): an upset at Q x 1.02, none at Q x 0.98.
        lappend rows [list $f.batch_upsets_at_q_x[Agree up] [dict get $q agree up upset] count 1 eq]
        lappend rows [list $f.batch_upsets_at_q_x[Agree dn] [dict get $q agree dn upset] count 0 eq]
    }
    return $rows
}

# The factor on Q of a fresh deck of the agreement, up or dn (1.02, 0.98:
# 1 plus or minus the limit qcrit_agree).
proc cibra::chainreport::Agree {pt} {
    set a [dict get [cibra::gate::limit qcrit_agree] rel]
    return [format %g [expr {$pt eq "up" ? 1 + $a : 1 - $a}]]
}

proc cibra::chainreport::Ps {x} {
    if {$x eq ""} { return - }
    return [format %.1f [expr {$x * 1e12}]]
}

proc cibra::chainreport::fc {q} {
    if {![dict get $q found]} { return [format "> %.2f" [expr {[dict get $q above] * 1e15}]] }
    return [format %.2f [expr {[dict get $q q] * 1e15}]]
}

proc cibra::chainreport::Name {r} {
    set c [dict get $r setup chain]
    return "[kindlabel [dict get $c kind]] [dict get $r size] in[dict get $c input]"
}

# The tables of reports/set.md: widths at the document's nodes, Table 6 of
# our own, direction, critical charges, the models.
proc cibra::chainreport::markdown {results {title Chains}} {
    variable table6nodes
    variable docinv250
    set out {}
    if {![llength $results]} { return "" }
    set r0 [lindex $results 0]
    set kit [dict get $r0 setup kit]
    set j [cibra::chainfit::tablestrike $r0]
    set f [lindex [lsort -real [cibra::spec::get chain_strikes]] $j]
    lappend out "## $title" "" \
        "Each chain is [dict get $r0 setup chain length] stages, struck at INV001 (tb per size: x1 360 ps, x2 560 ps, x6 2000 ps), simulated in windows of [cibra::spec::get window_stages] stages (lib/set/window.tcl). Strikes are factors on INV001's own critical I0, every one scored (k is the corner's, fitted on threshold points: section k); the tables show strike $f x. Widths in ps, 0 where the pulse is gone." ""
    set nodes [lmap n [cibra::spec::get chain_doc_nodes] {
        expr {[cibra::chain::index $n] <= [dict get $r0 setup chain length] ? $n : [continue]}
    }]
    lappend out "### Width at the document's nodes (ps)" "" \
        "| node | [join [lmap r $results {Name $r}] { | }] |" "|---|[string repeat ---| [llength $results]]"
    foreach n $nodes {
        lappend out "| $n | [join [lmap r $results {Ps [cibra::chainfit::width $r $j $n]}] { | }] |"
    }
    lappend out "" "### Table 6 of our own: Load3, input 0, simulation against the four-region model (ps)" "" \
        "| chain | [join [lmap n $table6nodes {string cat "$n sim | $n model"}] { | }] | INV250 model error |" \
        "|---|[string repeat ---| 9]"
    foreach r $results {
        set c [dict get $r setup chain]
        if {[dict get $c kind] ne "load3" || [dict get $c input] != 0} continue
        set row "| [Name $r] |"
        foreach n $table6nodes {
            append row " [Ps [cibra::chainfit::width $r $j $n]] | [Ps [cibra::chainfit::width $r $j $n four]] |"
        }
        set sim [cibra::chainfit::width $r $j INV250]
        set mod [cibra::chainfit::width $r $j INV250 four]
        append row [expr {$sim > 0 ? [format " %+.1f %% |" [expr {100 * ($mod - $sim) / $sim}]] : " - |"}]
        lappend out $row
    }
    lassign $docinv250 hs mo
    lappend out "" [format "The first document's Chain1-L3 (its quarter-micron bulk process, Hspice): INV250 %.2f ns simulated, %.2f ns by its model: %+.0f %% (\"13%% low\"). Our x1 Load3 input-0 row above is the same chain on %s." \
        [expr {$hs * 1e9}] [expr {$mo * 1e9}] [expr {100 * ($mo - $hs) / $hs}] $kit]
    lappend out {*}[Directions $results $j $kit]
    lappend out {*}[Charges $results]
    return [join $out \n]\n
}

# The direction section of the chain tables: width at INV250 over width at
# INV004 per chain, where the kit agrees with the document and why.
proc cibra::chainreport::Directions {results j kit} {
    set out {}
    lappend out "" "### Direction: width at INV250 over width at INV004" "" \
        "| chain | INV004 (ps) | INV250 (ps) | ratio | ours | document | tpLH/tpHL odd (ps) | tpLH/tpHL even (ps) | dtp per stage pair (ps) |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach r $results {
        set last [cibra::chain::node [dict get $r setup chain length]]
        lassign [Direction $r] ours doc agrees
        lappend out [format "| %s | %s | %s | %.3f | %s | %s%s | %s / %s | %s / %s | %+.2f |" [Name $r] \
            [Ps [cibra::chainfit::width $r $j INV004]] [Ps [cibra::chainfit::width $r $j $last]] [broadening $r] $ours $doc \
            [expr {$agrees ? "" : " (differs)"}] \
            [Ps [dict get $r r1 kinds odd tplh]] [Ps [dict get $r r1 kinds odd tphl]] \
            [Ps [dict get $r r1 kinds even tplh]] [Ps [dict get $r r1 kinds even tphl]] [expr {[pairdtp $r] * 1e12}]]
    }
    set agree {}
    set differ {}
    foreach r $results {
        lassign [Direction $r] ours doc agrees
        if {$agrees} {
            lappend agree [Name $r]
        } else {
            lappend differ [format "%s (%s, pair dtp %+.2f ps)" [Name $r] $ours [expr {[pairdtp $r] * 1e12}]]
        }
    }
    lappend out "" "Where $kit agrees with the document: [expr {[llength $agree] ? [join $agree {, }] : {nowhere}}]. Where it does not: [expr {[llength $differ] ? [join $differ {, }] : {nowhere}}]."
    set s0 [dict get [lindex $results 0] setup]
    if {[dict exists $s0 corner] && [cornerlabel $kit [dict get $s0 corner]] ne ""} {
        lappend out "" "Why: as at the nominal supply (its section above), a pair of stages changes the width by (tpLH - tpHL)odd - (tpLH - tpHL)even with the input at 0 and by its negative with the input at 1, the last column, here from this supply's own tpLH and tpHL: positive broadens, negative attenuates until the pulse is filtered."
        return $out
    }
    lappend out "" "Why: a pulse at node n meets stage n+1's delays: for a 1-0-1 pulse dtp = tpHL - tpLH (eq. 2), for 0-1-0 dtp = tpLH - tpHL (eq. 3). With the input at 0 even nodes rest low, so an odd stage sees 0-1-0 and adds (tpLH - tpHL) of the odd kind, and an even stage sees 1-0-1 and adds (tpHL - tpLH) of the even kind: a pair of stages changes the width by (tpLH - tpHL)odd - (tpLH - tpHL)even, the last column; with the input at 1 the sign flips. Where the pair's dtp is positive the pulse broadens, where negative it attenuates and, once narrower than about k tp, is filtered. In the unbalanced chains the document's 1.2x odd stages give its pair a positive dtp with the input at 0; on $kit the odd (1.2x) stage's tpLH - tpHL is below the even stage's (the table's tpLH/tpHL columns), so the pair's dtp and the direction turn over. Both differences are under 1.5 ps a pair, yet over 250 stages they move the width by the ratios above."
    return $out
}

# The critical charge and model sections of the chain tables.
proc cibra::chainreport::Charges {results} {
    set r0 [lindex $results 0]
    set out {}
    set names [dict keys [dict get $r0 qcrit]]
    lappend out "" "### Critical charges (fC)" "" \
        "Q = I0 (tb - ta) at the smallest I0 that moves the node by VDD/2 (the last node: whose pulse, struck at INV001, still crosses VDD/2 there), by bisection on I0 in one session; each checked by fresh single-point decks at Q x [Agree up] (must upset) and Q x [Agree dn] (must not)." "" \
        "| chain | [join [lmap n $names {string cat $n [expr {$n eq [lindex $names end] ? " (propagated)" : ""}]}] { | }] | fresh decks |" \
        "|---|[string repeat ---| [expr {[llength $names] + 1}]]"
    foreach r $results {
        set q [dict get $r qcrit]
        set verdicts [lsort -unique [lmap k [dict keys $q] {
            expr {[dict exists $q $k agree verdict] ? [dict get $q $k agree verdict] : [continue]}
        }]]
        lappend out "| [Name $r] | [join [lmap k [dict keys $q] {fc [dict get $q $k]}] { | }] | [join $verdicts /] |"
    }
    lappend out "" "### Models (every strike scored; region 2 gated at [cibra::gate::text region2] from the third stage after the strike)" "" \
        "| chain | k (the corner's) | threshold points of k / scored points | region 2 worst of limit (four, bare) | near strike (four, bare) | region 3 max error (ps) | region 4 max error (ps) |" \
        "|---|---|---|---|---|---|---|"
    foreach r $results {
        lappend out [format "| %s | %.2f | %d / %d | %.2f, %.2f | %.2f, %.2f | %s | %s |" [Name $r] [dict get $r fit k] \
            [dict get $r nfit] [dict get $r nscore] [Worst [dict get $r summary 2 four]] [Worst [dict get $r summary 2 bare]] \
            [Worst [dict get $r strikesummary 2 four]] [Worst [dict get $r strikesummary 2 bare]] \
            [Ps [dict get $r summary 3 four maxabs]] [Ps [dict get $r summary 4 four maxabs]]]
    }
    return $out
}

# The command line's text of one chain study.
proc cibra::chainreport::text {r} {
    set s [dict get $r setup]
    set chain [dict get $s chain]
    set out {}
    lappend out [format "%s chain %s x %d, input %d, strike at INV001, tb %.4g s" [dict get $chain kind] \
        [dict get $chain cells spine name] [dict get $chain length] [dict get $chain input] [dict get $s tb]]
    lappend out "stage kind  tpLH(ps)  tpHL(ps)"
    foreach kind {odd even} {
        lappend out [format "%-10s %8.2f %8.2f" $kind [expr {[dict get $r r1 kinds $kind tplh] * 1e12}] [expr {[dict get $r r1 kinds $kind tphl] * 1e12}]]
    }
    lappend out "critical charges (struck nodes; the last node propagated from INV001):"
    dict for {node q} [dict get $r qcrit] {
        lappend out [format "  %-7s %s fC%s  fresh decks: %s" $node [fc $q] \
            [expr {[dict get $q found] ? [format " (I0 %.4f uA)" [dict get $q i0_uA]] : ""}] \
            [expr {[dict exists $q agree verdict] ? [dict get $q agree verdict] : "-"}]]
    }
    set nodes [lmap n [cibra::spec::get chain_doc_nodes] {
        expr {[cibra::chain::index $n] <= [dict get $chain length] ? $n : [continue]}
    }]
    lappend out "width (ps) per strike (every one scored): I0(uA) [join $nodes { }]"
    set j 0
    foreach i [dict get $r i0s] {
        lappend out [format "i%-2d %9.3f %s" $j [cibra::strike::i0 show $i] \
            [join [lmap n $nodes {format %7.1f [expr {[cibra::chainfit::width $r $j $n] * 1e12}]}]]]
        incr j
    }
    set fit [dict get $r fit]
    lappend out [format "k %.3f, fitted at the corner on %d threshold points (pulses injected at stage kinds, no strike; the document's %.2f a starting value only), scored on %d points" \
        [dict get $fit k] [dict get $r nfit] [dict get $fit start] [dict get $r nscore]]
    lappend out "errors by region (scored strikes): region model n max|err|(ps) worst(err/limit)"
    foreach {label key} {"" summary "near strike (not gated): " strikesummary} {
        dict for {reg models} [dict get $r $key] {
            dict for {m v} $models {
                if {![dict get $v n]} continue
                lappend out [format "  %s%d %-4s %4d %8.2f %6.2f" $label $reg $m [dict get $v n] \
                    [expr {[dict get $v maxabs] * 1e12}] [dict get $v worst]]
            }
        }
    }
    lappend out [format "broadening (INV%03d / INV004 at the table strike): %.3f" [dict get $chain length] [broadening $r]]
    lappend out "region-2 gate ([cibra::gate::text region2], both models): [dict get $r verdict] [dict get $r message]"
    return [join $out \n]
}
