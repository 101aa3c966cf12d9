# mcreport.tcl -- the Monte Carlo's statistics, figures, histograms and
# reports/montecarlo.md.
#
# A result (cibra::montecarlo::run, the study adds size): setup nominal
# kinds size.  Figure names:
#   mc.KIND.load1.SIZE.inI.qcrit.{mean,sigma,min,max,p02}      (fC)
#   mc.KIND.load1.SIZE.inI.qcrit.batch_no_upset_at_q_x1.02     (count, 0)
#   mc.KIND.load1.SIZE.inI.qcrit.batch_upsets_at_q_x0.98       (count, 0)
#   mc.KIND.CELL.{tplh,tphl}.{mean,sigma}                      (ps)
#   mc.KIND.load3.SIZE.pair_dtp.{mean,sigma,min,max,reversed}  (ps; count)
#   mc.nominal.load1.SIZE.inI.qcrit, mc.nominal.CELL.{tplh,tphl},
#   mc.nominal.load3.SIZE.pair_dtp                              (beside)
# KIND process or mismatch; inI the chain input of the struck chain.

package require math::statistics

namespace eval cibra::mcreport {
    # The struck chains' inputs: the deck's node -> input.
    variable inputs {Q0_INV001 0 Q1_INV001 1}
}

# Statistics of VALUES: dict n mean sigma (the sample standard deviation)
# min max p02 (the value that all samples but one in spec mc_samples (50)
# exceed: math::statistics's quantile at 1/50, the lowest sample at 50
# samples).
proc cibra::mcreport::stats {values} {
    if {[llength $values] < 2} {
        cibra::report::raise BADVALUE "statistics need at least 2 samples, got [llength $values]"
    }
    return [dict create n [llength $values] mean [math::statistics::mean $values] \
        sigma [math::statistics::stdev $values] min [math::statistics::min $values] \
        max [math::statistics::max $values] p02 [math::statistics::quantiles $values [expr {1.0 / [cibra::spec::get mc_samples]}]]]
}

# A kind's samples of one quantity: the values of key path PATH of every
# sample of its PART session (strike or tp).
proc cibra::mcreport::values {r kind part args} {
    set c [expr {$kind eq "nominal" ? [dict get $r nominal $part] : [dict get $r kinds $kind $part]}]
    return [lmap sm [dict get $c samples] {dict get $sm {*}$args}]
}

proc cibra::mcreport::Chain {r node} {
    variable inputs
    return load1.[dict get $r size].in[dict get $inputs $node]
}

# Every figure of the results RESULTS of kinds KINDS.
proc cibra::mcreport::figures {results kinds} {
    set rows {}
    foreach r $results {
        set size [dict get $r size]
        set cell [dict get $r setup cell]
        foreach node [Nodes $r] {
            lappend rows [list mc.nominal.[Chain $r $node].qcrit [lindex [values $r nominal strike q $node] 0] C - report]
        }
        foreach q {tplh tphl} {
            lappend rows [list mc.nominal.$cell.$q [lindex [values $r nominal tp tp T1 $q] 0] s - report]
        }
        lappend rows [list mc.nominal.load3.$size.pair_dtp [lindex [values $r nominal tp pair_dtp] 0] s - report]
        foreach k $kinds {
            lappend rows {*}[Kindfigures $r $k]
        }
    }
    foreach k $kinds {
        set r [lindex $results 0]
        lappend rows [list mc.$k.samples [llength [values $r $k strike j]] count - report]
    }
    return $rows
}

# The struck nodes of a result, in order.
proc cibra::mcreport::Nodes {r} {
    variable inputs
    return [dict keys $inputs]
}

proc cibra::mcreport::Kindfigures {r k} {
    set rows {}
    set size [dict get $r size]
    set cell [dict get $r setup cell]
    foreach node [Nodes $r] {
        set p mc.$k.[Chain $r $node].qcrit
        set st [stats [values $r $k strike q $node]]
        foreach x {mean sigma min max p02} { lappend rows [list $p.$x [dict get $st $x] C - report] }
        set fresh [dict get $r kinds $k fresh $node]
        lappend rows [list $p.batch_no_upset_at_q_x1.02 [llength [lmap c $fresh {expr {[dict get $c up] ? [continue] : 1}}]] count 0 eq] \
            [list $p.batch_upsets_at_q_x0.98 [llength [lmap c $fresh {expr {[dict get $c dn] ? 1 : [continue]}}]] count 0 eq] \
            [list $p.batch_samples [llength $fresh] count - report]
    }
    foreach q {tplh tphl} {
        set st [stats [values $r $k tp tp T1 $q]]
        foreach x {mean sigma} { lappend rows [list mc.$k.$cell.$q.$x [dict get $st $x] s - report] }
    }
    set dtp [values $r $k tp pair_dtp]
    set st [stats $dtp]
    foreach x {mean sigma min max} { lappend rows [list mc.$k.load3.$size.pair_dtp.$x [dict get $st $x] s - report] }
    lappend rows [list mc.$k.load3.$size.pair_dtp.reversed [llength [lmap d $dtp {expr {$d <= 0 ? 1 : [continue]}}]] count - report]
    return $rows
}

# The histogram of kind K's critical charges, every struck node of every
# result, as deviations from the node's nominal in %, bins of spec
# mc_hist_bin: PNG.
proc cibra::mcreport::plot {results k png} {
    set blocks {}
    set plots {}
    set i 0
    foreach r $results {
        foreach node [Nodes $r] {
            set nom [lindex [values $r nominal strike q $node] 0]
            lappend blocks [join [lmap q [values $r $k strike q $node] {format %.4f [expr {100 * ($q / $nom - 1)}]}] \n]
            lappend plots "\$data index $i using (bin(\$1)):(1.0) smooth frequency with boxes title \"[string map {. { }} [Chain $r $node]]\""
            incr i
        }
    }
    set script [cibra::deck::fill mc_hist.gp [dict create PNG $png BIN [cibra::spec::get mc_hist_bin] \
        TITLE "Monte Carlo, $k variation: critical charge of INV001, [llength [values [lindex $results 0] $k strike j]] samples" \
        DATA [join $blocks \n\n\n] PLOTS [join $plots {, }]] scripts]
    file mkdir [file dirname $png]
    return [cibra::tools::plot $png $script "the Monte Carlo histogram"]
}

proc cibra::mcreport::F {x scale {fmt %.2f}} {
    return [format $fmt [expr {$x * $scale}]]
}

# The tables of reports/montecarlo.md (after its figure table): charges,
# tpLH/tpHL, the Load3 pair's dtp and the direction, from RESULTS of
# KINDS; PNGS kind -> the histogram's file name.
proc cibra::mcreport::markdown {results kinds pngs} {
    variable inputs
    set a [cibra::spec::get qcrit_agree]
    set r0 [lindex $results 0]
    set n [llength [values $r0 [lindex $kinds 0] strike j]]
    set seeds [cibra::spec::get mc_seed]
    set L [list "### Critical charge of INV001 (fC), $n samples a kind" "" \
        "| chain | kind | nominal | mean | sigma | sigma / mean | min | max | p02 | fresh decks: samples, verdict |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach r $results {
        foreach node [Nodes $r] {
            set nom [lindex [values $r nominal strike q $node] 0]
            foreach k $kinds {
                set st [stats [values $r $k strike q $node]]
                set fresh [dict get $r kinds $k fresh $node]
                set verdict [expr {[llength [lsearch -all -exact [lmap c $fresh {dict get $c verdict}] FAIL]] ? "FAIL" : "PASS"}]
                lappend L "| [string map {. { }} [Chain $r $node]] | $k | [F $nom 1e15] | [F [dict get $st mean] 1e15] | [F [dict get $st sigma] 1e15] | [F [expr {[dict get $st sigma] / [dict get $st mean]}] 100 %.2f] % | [F [dict get $st min] 1e15] | [F [dict get $st max] 1e15] | [F [dict get $st p02] 1e15] | [join [lmap c $fresh {dict get $c j}] {, }]: $verdict |"
            }
        }
    }
    lappend L "" [join [lmap k $kinds {string cat "!\[$k\]([dict get $pngs $k])"}] " "] ""
    lappend L "### tpLH and tpHL of the Load1 stage (ps)" "" \
        "| cell | kind | tpLH nominal | tpLH mean | tpLH sigma | tpHL nominal | tpHL mean | tpHL sigma |" "|---|---|---|---|---|---|---|---|"
    foreach r $results {
        set cell [dict get $r setup cell]
        foreach k $kinds {
            set row "| $cell | $k |"
            foreach q {tplh tphl} {
                set st [stats [values $r $k tp tp T1 $q]]
                append row " [F [lindex [values $r nominal tp tp T1 $q] 0] 1e12 %.3f] | [F [dict get $st mean] 1e12 %.3f] | [F [dict get $st sigma] 1e12 %.3f] |"
            }
            lappend L $row
        }
    }
    lappend L "" "### Load3: dtp per stage pair, (tpLH - tpHL)odd - (tpLH - tpHL)even (ps)" "" \
        "| chain | kind | nominal | mean | sigma | min | max | samples with dtp <= 0 |" "|---|---|---|---|---|---|---|---|"
    set reversed {}
    foreach r $results {
        foreach k $kinds {
            set d [values $r $k tp pair_dtp]
            set st [stats $d]
            set rev [lmap x $d {expr {$x <= 0 ? $x : [continue]}}]
            if {[llength $rev]} { lappend reversed "$k [dict get $r size] ([llength $rev] of [llength $d])" }
            lappend L "| load3 [dict get $r size] | $k | [F [lindex [values $r nominal tp pair_dtp] 0] 1e12] | [F [dict get $st mean] 1e12] | [F [dict get $st sigma] 1e12] | [F [dict get $st min] 1e12] | [F [dict get $st max] 1e12] | [llength $rev] |"
        }
    }
    lappend L "" "The first document predicts that Load3 broadens with the input at 0 and attenuates with it at 1: a positive dtp per stage pair with the input at 0 (reports/set.md, Direction). Samples whose stage pair has dtp <= 0, the direction turned over: [expr {[llength $reversed] ? [join $reversed {, }] : "none"}].[Pairs $results $kinds]" \
        "" "How: one ngspice session per cell and variation kind ([join [lmap k $kinds {string cat $k ", seed " [dict get $seeds $k]}] {; }]; spec mc_seed) draws every sample by mc_source after setseed; the kit's Monte Carlo sections: process variation alone and mismatch alone. The critical charge is bisected on I0 in each sample ([cibra::spec::get mc_stages]-stage Load1 chains, spec mc_stages: the 250-stage study's INV001 to its printed digits), both inputs' chains in the same transients, to spec bisect_bound; tpLH/tpHL in a session of its own per cell and kind on [cibra::spec::get mc_tp_stages]-stage Load1 and Load3 chains (stages [cibra::spec::get chain_probe_stage] and [expr {[cibra::spec::get chain_probe_stage] + 1}], the chain study's). The samples listed under fresh decks (spec mc_fresh_step) are drawn again in fresh batch decks (the same deck, seed and draw index), which must upset at Q x [format %.2f [expr {1 + $a}]] and must not at Q x [format %.2f [expr {1 - $a}]]. With process variation every device of a sample shares one draw of the process parameters; with mismatch each device draws its own, so a mismatch sample of the strike session and of the tp session are different devices."
    return [join $L \n]\n
}

# What a sample's pair dtp says of a chain: with process variation the
# whole chain's, with mismatch one pair's of the chain's length / 2.
proc cibra::mcreport::Pairs {results kinds} {
    set t " With process variation a sample is one die, every pair of its chain alike, so such a sample would turn the whole chain over."
    if {"mismatch" ni $kinds} { return $t }
    set pairs [expr {[cibra::spec::get chain_length] / 2}]
    set est [lmap r $results {
        set st [stats [values $r mismatch tp pair_dtp]]
        format "load3 %s: %.0f +- %.0f ps" [dict get $r size] [expr {$pairs * [dict get $st mean] * 1e12}] [expr {sqrt($pairs) * [dict get $st sigma] * 1e12}]
    }]
    return "$t With mismatch every device draws its own: a sample is one stage pair, and a [cibra::spec::get chain_length]-stage chain adds $pairs of them; were they independent, its broadening would be $pairs times the mean dtp with [format %.1f [expr {sqrt($pairs)}]] times the sigma ([join $est {, }]: an estimate from these figures, not a simulated chain)."
}
