# kreport.tcl -- k of a corner (lib/set/kinject.tcl): its figures
# (reports/figures.tsv) and its section of reports/set.md.
#
# Figure names: k.<kit>.<corner>[.QUANTITY].

namespace eval cibra::kreport {}

proc cibra::kreport::prefix {r} {
    return k.[dict get $r kit].[dict get $r corner]
}

# The points' worst of a quantity (a script on the point p).
proc cibra::kreport::Worst {r script} {
    set worst 0.0
    foreach p [dict get $r points] {
        set worst [expr {max($worst, [apply [list p $script] $p])}]
    }
    return $worst
}

# Every figure of a corner's k: rows {figure value unit limit kind}.
proc cibra::kreport::figures {r} {
    set p [prefix $r]
    set fit [dict get $r fit]
    set n [dict get $fit n]
    set up 0; set dn 0
    foreach pt [dict get $r points] {
        incr up [dict get $pt agree up swings]
        incr dn [dict get $pt agree dn swings]
    }
    set transients 0; set analysis 0.0
    dict for {g s} [dict get $r sessions] {
        incr transients [dict get $s transients]
        set analysis [expr {$analysis + [dict get $s analysis]}]
    }
    # k outside spec k_band never gets here (cibra::model::kband raises).
    # The analysis time is the sessions' own (ngspice's rusage in their
    # output), the same whether a run is made or found in the cache.
    return [list [list $p [dict get $fit k] ratio - report] \
        [list $p.points $n count - report] \
        [list $p.spread [dict get $fit spread] ratio - report] \
        [list $p.min [dict get $fit min] ratio - report] \
        [list $p.max [dict get $fit max] ratio - report] \
        [list $p.bracket_width [Worst $r {expr {([dict get $p w] - [dict get $p lo]) / [dict get $p w]}}] ratio \
            [cibra::spec::get bisect_bound] max] \
        [list $p.fresh_up_swings $up count $n eq] \
        [list $p.fresh_dn_swings $dn count 0 eq] \
        [list $p.pulse_width_err [Worst $r {
            expr {max(abs([dict get $p agree up width] - [dict get $p w] * [dict get $p agree up factor]),
                      abs([dict get $p agree dn width] - [dict get $p w] * [dict get $p agree dn factor]))}
        }] s - report] \
        [list $p.ramp_moved [Worst $r {dict get $p ramp_moved}] ratio - report] \
        [list $p.sessions [dict size [dict get $r sessions]] count - report] \
        [list $p.transients $transients count - report] \
        [list $p.analysis_time $analysis sec - report]]
}

# The points' k by pulse polarity: a sentence with each one's median and
# range.
proc cibra::kreport::Polarities {r} {
    set parts {}
    foreach pulse {010 101} {
        set ks [lmap p [dict get $r points] {expr {[dict get $p pulse] eq $pulse ? [dict get $p k] : [continue]}}]
        if {![llength $ks]} continue
        lappend parts [format "%s pulses %.3f (%.3f to %.3f)" [string map {010 0-1-0 101 1-0-1} $pulse] \
            [::math::statistics::median $ks] [tcl::mathfunc::min {*}$ks] [tcl::mathfunc::max {*}$ks]]
    }
    return "By polarity, the median and range of the points' k: [join $parts {; }]."
}

proc cibra::kreport::Ps {x} {
    return [format %.2f [expr {$x * 1e12}]]
}

# The section of reports/set.md: how k was found, its value, every point.
proc cibra::kreport::markdown {r} {
    set fit [dict get $r fit]
    set a [cibra::spec::get kinject_agree]
    lassign [cibra::spec::get kinject_bracket] blo bhi
    lassign [cibra::spec::get k_band] klo khi
    lassign [cibra::spec::get kinject_edge] elo ehi
    set out {}
    lappend out "## k at [dict get $r corner] ([dict get $r kit])" "" \
        [format "k = **%.3f** (median of %d threshold points; spread %.3f, from %.3f to %.3f), within the project's band %g to %g (spec k_band; a k outside is an error, never a result). The first document's %.1f is a starting value only: each corner gets its own." \
            [dict get $fit k] [dict get $fit n] [dict get $fit spread] [dict get $fit min] [dict get $fit max] $klo $khi [dict get $fit start]] "" \
        "How (lib/set/kinject.tcl): at each stage kind of the study (the chains' stages, a Load3 or unbalanced chain's odd and even stage apart, and the adder's cells as Load1 stages) a pulse of width w at VDD/2 is injected at the stage's input, both ways (0-1-0 and 1-0-1), the stage's output node loaded as in the chain. Its ramps are the chain's own edges at that input: the rise and fall times ([expr {int($elo * 100)}] % to [expr {int($ehi * 100)}] % of VDD, scaled to 0-100 %) of node k+1 in a wide-pulse run, [cibra::spec::get kinject_passes] runs in all. A bisection on w in the same session, from [format %g $blo] tp to [format %g $bhi] tp (both ends checked), finds w_min, the narrowest pulse whose output still crosses VDD/2 (eq. 4's edge); the point's k is w_min / tp, tp the stage's tpLH for a 1-0-1 pulse and its tpHL for a 0-1-0 pulse (section IV), measured on the same deck. These threshold points are the fitted ones and are never scored; no strike point fits k, so every strike of the chains and the adder is scored." "" \
        [Polarities $r] "" \
        [format "Each w_min is checked by one fresh deck, its own ngspice process: at w_min x %g every output must cross VDD/2, at w_min x %g none may." [expr {1 + $a}] [expr {1 - $a}]] "" \
        "| stage kind | pulse | tpLH (ps) | tpHL (ps) | tp (ps) | w_min (ps) | k | ramps lead / trail (ps) | fresh x[format %g [expr {1 + $a}]] / x[format %g [expr {1 - $a}]] |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach p [dict get $r points] {
        lappend out [format "| %s | %s | %s | %s | %s | %s | %.3f | %s / %s | %s / %s |" [dict get $p kind] \
            [string map {010 0-1-0 101 1-0-1} [dict get $p pulse]] [Ps [dict get $p tplh]] [Ps [dict get $p tphl]] \
            [Ps [dict get $p tp]] [Ps [dict get $p w]] [dict get $p k] \
            [Ps [lindex [dict get $p ramps] 0]] [Ps [lindex [dict get $p ramps] 1]] \
            [expr {[dict get $p agree up swings] ? "crosses" : "**does not cross**"}] \
            [expr {[dict get $p agree dn swings] ? "**crosses**" : "does not cross"}]]
    }
    set transients 0; set analysis 0.0
    dict for {g s} [dict get $r sessions] {
        incr transients [dict get $s transients]
        set analysis [expr {$analysis + [dict get $s analysis]}]
    }
    lappend out "" [format "Cost: %d sessions side by side (one per chain cell, the adder's other cells in one: %s), %d transients of a few stages each, %.1f s of ngspice analysis (the sessions' own count, cached or not); in this run %.1f s from the first session's start to the fresh deck's end (a run found in the cache takes none), the models loaded once a session and once for the fresh deck." \
        [dict size [dict get $r sessions]] [join [dict keys [dict get $r sessions]] {, }] $transients $analysis [dict get $r wall]] "" \
        "The adder's NAND2 and NOR2 are measured as Load1 stages (each driving one like it, the side input tied to the level that sensitises the chain pin), not in place on Table 7's path: in place each gate rests at one level under a vector, so one polarity each, and a source forcing a path node overrides that node's own driver and load." "" \
        "The dying stages of the chains whose pulses attenuate are not fitted on: each gives one pair of widths (tau at the last node the pulse crosses, 0 at the next), which bounds k from one side only (k tp above that tau), at a pulse whose shape the strike and the stages before set, not a width bisected to the threshold; and those pairs are the chains' own strike points, which are scored (region 1 and 4 of the model tables), never fitted."
    return [join $out \n]\n
}
