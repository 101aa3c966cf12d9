# methodreport.tcl -- the method comparison's figures, histograms and
# reports/methods.md (lib/set/methods.tcl scores the methods).
#
# An entry is a dict: name (load3.x1.in0, adder), corner, vdd, points
# (cibra::methods::chain's), and for a chain sta, edges, whole and the
# chain result r; for the adder its result r.

namespace eval cibra::methodreport {
    # The first document's Table 6 (ns): per chain, Hspice and its model at
    # Inv002, Inv068, Inv128, Inv250 (Chain1-L3's Inv250 is its "13% low").
    variable doc6 {
        x1 {0.73 1.28 1.76 2.74 0.71 1.15 1.56 2.38}
        x2 {0.84 1.32 1.74 2.58 0.83 1.20 1.51 2.23}
        x6 {1.95 2.42 2.79 3.56 1.91 2.24 2.54 3.15}
    }
    # Its Table 7 (ps): node, simulation, model (inv1 is the struck node).
    variable doc7 {
        nand1 773.17 773.18 inv2 810.89 810.90 nor1 745.71 745.72 inv3 748.78 748.79
        nand2 806.35 806.35 nor2 937.69 937.70 inv4 937.71 937.72 nand3 924.46 925.48
        s2 925.21 927.65
    }
    variable names {a "four-region, tp measured in the chain" b "four-region, tp from the Liberty by OpenSTA report_dcalc"
        c "bare rule, tp measured in the chain" d "slew-aware (ours), tp per edge from the Liberty's tables"}
}

# The supply of a corner as figure names write it: 1.8 V -> 1v80.
proc cibra::methodreport::vdd {vdd} {
    return [string map {. v} [format %.2f $vdd]]
}

# Points of one method and class (region: any when "").
proc cibra::methodreport::Select {points m class {region {}}} {
    return [lmap p $points {
        expr {[dict get $p method] eq $m && [dict get $p class] eq $class && ($region eq "" || [dict get $p region] == $region) ? $p : [continue]}
    }]
}

# {n median worst median_rel worst_rel worst_of_limit} of points (errors
# by magnitude; rel over the points the simulation kept).
proc cibra::methodreport::Stats {ps} {
    if {![llength $ps]} { return [dict create n 0] }
    set abs [lmap p $ps {expr {abs([dict get $p err])}}]
    set rel [lmap p $ps {expr {abs([dict get $p rel]) < Inf ? abs([dict get $p rel]) : [continue]}}]
    set lim [lmap p $ps {expr {abs([dict get $p err]) / [dict get $p limit]}}]
    return [dict create n [llength $ps] median [::math::statistics::median $abs] worst [tcl::mathfunc::max {*}$abs] \
        median_rel [expr {[llength $rel] ? [::math::statistics::median $rel] : ""}] \
        worst_rel [expr {[llength $rel] ? [tcl::mathfunc::max {*}$rel] : ""}] lost [expr {[llength $ps] - [llength $rel]}] \
        worst_of_limit [tcl::mathfunc::max {*}$lim]]
}

# The figure rows of one entry: per method, region (gate class), the near
# class and the partial class, the points, the median and worst error
# magnitude (s; 0 without a point), and region 2's worst over its limit
# (region2; Inf without a point, which fails where gated): gated at 1 for every
# method on the gate class and for method d near the strike; methods a, b
# and c near the strike are reported (a's and c's are gated as
# chain.*.region2_near_strike.*).
proc cibra::methodreport::figures {e} {
    set p method
    set tail [dict get $e name].[vdd [dict get $e vdd]]
    set rows {}
    set have [lsort -unique [lmap x [dict get $e points] {dict get $x method}]]
    foreach m $cibra::methods::methods {
        if {$m ni $have} continue
        set groups [list region1 gate 1 region2 gate 2 region3 gate 3 region4 gate 4 \
            region2_near_strike near 2 partial partial {}]
        foreach {label class region} $groups {
            set s [Stats [Select [dict get $e points] $m $class $region]]
            set f $p.$m.$tail.$label
            lappend rows [list $f.points [dict get $s n] count - report]
            if {$region == 2} {
                set gated [expr {$class eq "gate" || $m eq "d"}]
                lappend rows [list $f.worst_of_limit [expr {[dict get $s n] ? [dict get $s worst_of_limit] : "Inf"}] ratio \
                    [expr {$gated ? 1 : "-"}] [expr {$gated ? "max" : "report"}]]
            }
            # 0 where no point fell in the group (.points says so): the
            # rows are the same whichever strikes a run has.
            foreach q {median worst} {
                lappend rows [list $f.$q [expr {[dict get $s n] ? [dict get $s $q] : 0.0}] s - report]
            }
        }
    }
    if {[dict exists $e sta] && [dict get $e sta] ne ""} {
        lappend rows [list $p.b.$tail.sta_converged [dict get $e sta converged] s - report]
    }
    return $rows
}

# The histogram rows over every entry's points: method.M.histogram.BIN.
proc cibra::methodreport::histfigures {entries} {
    set rows {}
    foreach m $cibra::methods::methods {
        dict for {bin n} [Hist $entries $m] {
            lappend rows [list method.$m.histogram.$bin $n count - report]
        }
    }
    return $rows
}

proc cibra::methodreport::Hist {entries m} {
    set pts {}
    foreach e $entries {
        lappend pts {*}[lmap p [dict get $e points] {expr {[dict get $p method] eq $m ? $p : [continue]}}]
    }
    return [cibra::methods::histogram $pts]
}

# A bin label as text: m5_m2 -> "-5 to -2 %", lt_m50 -> "< -50 %".
proc cibra::methodreport::Binlabel {bin} {
    set b [string map {m -} $bin]
    if {[regexp {^lt_(.*)$} $b -> x]} { return "< $x %" }
    if {[regexp {^ge_(.*)$} $b -> x]} { return ">= $x %" }
    lassign [split $b _] x y
    return "$x to $y %"
}

# gnuplot: one method's histogram into PNG (counts per bin, boxes).
proc cibra::methodreport::plot {entries m png} {
    set h [Hist $entries $m]
    set lines {}
    set i 0
    foreach {bin n} $h {
        lappend lines "$i \"[Binlabel $bin]\" $n"
        incr i
    }
    variable names
    set script [cibra::deck::fill method_hist.gp [dict create PNG $png \
        TITLE "method ($m): [dict get $names $m]" DATA [join $lines \n]] scripts]
    return [cibra::tools::plot $png $script "the histogram"]
}

proc cibra::methodreport::Ps {x} {
    if {$x eq "" || ![string is double -strict $x]} { return - }
    return [format %.2f [expr {$x * 1e12}]]
}

proc cibra::methodreport::Pc {x} {
    if {$x eq "" || ![string is double -strict $x]} { return - }
    return [format %.1f [expr {$x * 100}]]
}

# One group's cells of the table: n | median ps (%) | worst ps (%).
proc cibra::methodreport::Cell {s} {
    if {![dict get $s n]} { return "0 | - | -" }
    return "[dict get $s n] | [Ps [dict get $s median]] ([Pc [dict get $s median_rel]]) | [Ps [dict get $s worst]] ([Pc [dict get $s worst_rel]])"
}

# The region-2 gate's cell: PASS or FAIL and the worst over its limit, in
# parentheses where the figure is reported, not gated.
proc cibra::methodreport::Gatecell {s gated} {
    if {![dict get $s n]} { return [expr {$gated ? "FAIL (none)" : "-"}] }
    set v [expr {[dict get $s worst_of_limit] <= 1 ? "PASS" : "FAIL"}]
    set t "$v [format %.2f [dict get $s worst_of_limit]]"
    return [expr {$gated ? $t : "($t)"}]
}

# The comparison table: a row per entry and method.
proc cibra::methodreport::Table {entries} {
    set L [list "| entry | method | region 2: n | median ps (%) | worst ps (%) | gate | near strike: n | median | worst | gate | region 3: n | median | worst | region 4: n | median | worst | region 1: n | median | worst | partial swing: n | median | worst |" \
        "|[string repeat ---| 22]"]
    foreach e $entries {
        set have [lsort -unique [lmap x [dict get $e points] {dict get $x method}]]
        foreach m $cibra::methods::methods {
            if {$m ni $have} continue
            set pts [dict get $e points]
            set r2 [Stats [Select $pts $m gate 2]]
            set nr [Stats [Select $pts $m near 2]]
            lappend L "| [dict get $e name] | $m | [Cell $r2] | [Gatecell $r2 1] | [Cell $nr] | [Gatecell $nr [expr {$m eq "d"}]] | [Cell [Stats [Select $pts $m gate 3]]] | [Cell [Stats [Select $pts $m gate 4]]] | [Cell [Stats [Select $pts $m gate 1]]] | [Cell [Stats [Select $pts $m partial]]] |"
        }
    }
    return $L
}

# The document's error against ours: ((model - sim) / sim), in %.
proc cibra::methodreport::Err {model sim} {
    if {!($sim > 0)} { return - }
    return [format %+.1f [expr {100.0 * ($model - $sim) / $sim}]]
}

# The document's Table 6 and Chain1-L3's Inv250 beside ours: our Load3
# chains with input 0 at the table strike, each method's whole chain.
proc cibra::methodreport::Doc6 {entries} {
    variable doc6
    set nodes {INV002 INV068 INV128 INV250}
    set L [list "| chain | tp from | [join $nodes { | }] |" "|---|---|---|---|---|---|"]
    dict for {size v} $doc6 {
        set row "| document's Chain[expr {[lsearch {x1 x2 x6} $size] + 1}]-L3 (Hspice, its quarter-micron process) | its gates' tp, k [cibra::spec::get k_start] |"
        foreach i {0 1 2 3} { append row " [Err [lindex $v [expr {$i + 4}]] [lindex $v $i]] % |" }
        lappend L $row
        foreach e $entries {
            if {[dict get $e name] ne "load3.$size.in0" || ![dict exists $e whole]} continue
            set r [dict get $e r]
            set j [cibra::chainfit::tablestrike $r]
            foreach m [dict keys [dict get $e whole]] {
                set row "| ours, load3 $size in0, method $m | [dict get {a "the chain's, measured" b "the Liberty's, OpenSTA" c "the chain's (bare rule)" d "the Liberty's tables per edge"} $m] |"
                foreach n $nodes {
                    set sim [cibra::chainfit::width $r $j $n]
                    set mod [lindex [dict get $e whole $m] [expr {[cibra::chain::index $n] - 1}]]
                    append row " [Err $mod $sim] % |"
                }
                lappend L $row
            }
        }
    }
    return $L
}

# The document's Table 7 errors beside ours (the adder at the table
# strike, the document's inputs, each method propagating the path from
# inv1's simulated width): per node, model - simulation in ps.
proc cibra::methodreport::Doc7 {entries} {
    variable doc7
    set L [list "| node | document: model - Hspice (ps) | ours: a | b | c | d (ps) | our simulated width (ps) |" "|---|---|---|---|---|---|---|"]
    set adder {}
    foreach e $entries { if {[dict get $e name] eq "adder"} { set adder $e } }
    foreach {node sim model} $doc7 {
        set row "| $node | [format %+.2f [expr {$model - $sim}]] |"
        if {$adder eq ""} { lappend L "$row - | - | - | - | - |"; continue }
        set r [dict get $adder r]
        set v [lindex [dict get $r vectors] 0]
        set n [lsearch -exact [dict get $r setup path] $node]
        set ours [lindex [dict get $v widths $node] [cibra::addermodel::tablestrike]]
        foreach m $cibra::methods::methods {
            append row " [format %+.2f [expr {([lindex [dict get $adder whole $m] $n] - $ours) * 1e12}]] |"
        }
        lappend L "$row [Ps $ours] |"
    }
    return $L
}

# The adder's two-cell, non-inverting step under methods a and c: a
# paragraph, with its dtp and the simulated change at the table strike
# (none without an adder).
proc cibra::methodreport::Xorstep {entries} {
    foreach e $entries {
        if {[dict get $e name] ne "adder"} continue
        set r [dict get $e r]
        set v [lindex [dict get $r vectors] 0]
        set i [cibra::addermodel::tablestrike]
        foreach g [dict get $v gates] {
            if {[llength [dict get $g cells]] < 2} continue
            set a [lindex [dict get $v widths [dict get $g from]] $i]
            set b [lindex [dict get $v widths [dict get $g to]] $i]
            return [list "On the adder, methods a and c take a step's tp and dtp from its tpLH and tpHL by eqs. (2)-(3), written for one inverting cell; the step [dict get $g from] to [dict get $g to] ([join [dict get $g cells] { and }]) does not invert, so its pulse is named as an inverting gate's input would be (the opposite of its output's rest): tp is its leading edge's delay and dtp [format %+.2f [expr {[dict get $g dtp] * 1e12}]] ps where the simulated width changes by [format %+.2f [expr {($b - $a) * 1e12}]] ps (the document's inputs, the table strike). Methods b and d take the leading and trailing edges through each cell." ""]
        }
    }
    return {}
}

# Method b's stage kinds against the chain's own tpLH/tpHL (the chain's
# ramp run, method a's): per chain and kind, in ps and %.
proc cibra::methodreport::Stakinds {entries} {
    set L [list "| chain | kind | tpLH chain | tpLH OpenSTA | diff | tpHL chain | tpHL OpenSTA | diff | within [cibra::gate::text region2] | converged (ps) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach e $entries {
        if {![dict exists $e sta] || [dict get $e sta] eq ""} continue
        set r [dict get $e r]
        foreach kind {odd even} {
            set row "| [dict get $e name] | $kind |"
            set ok PASS
            foreach q {tplh tphl} {
                set want [dict get $r r1 kinds $kind $q]
                set got [dict get $e sta $kind $q]
                if {[dict get [cibra::gate::within $got $want region2] verdict] ne "PASS"} { set ok FAIL }
                append row " [Ps $want] | [Ps $got] | [Ps [expr {$got - $want}]] ([Err $got $want] %) |"
            }
            append row " $ok | [Ps [dict get $e sta converged]] |"
            lappend L $row
        }
    }
    return $L
}

# The struck node's edges per chain (method d's input): the 20-80 % times
# of the leading and trailing edges over the strikes that swing fully, and
# the count that do not.
proc cibra::methodreport::Edges {entries} {
    set L [list "| entry | strikes swinging fully | leading edge 20-80 % (ps) | trailing edge 20-80 % (ps) | partial swings |" "|---|---|---|---|---|"]
    foreach e $entries {
        if {![dict exists $e edges] || ![llength [dict get $e edges]]} continue
        set full [lmap x [dict get $e edges] {expr {[dict get $x full] ? $x : [continue]}}]
        set lead [lmap x $full {dict get $x lead}]
        set trail [lmap x $full {dict get $x trail}]
        set range {apply {{v} {expr {[llength $v] ? "[format %.1f [expr {[tcl::mathfunc::min {*}$v] * 1e12}]] to [format %.1f [expr {[tcl::mathfunc::max {*}$v] * 1e12}]]" : "-"}}}}
        lappend L "| [dict get $e name] | [llength $full] of [llength [dict get $e edges]] | [{*}$range $lead] | [{*}$range $trail] | [expr {[llength [dict get $e edges]] - [llength $full]}] |"
    }
    return $L
}

# reports/methods.md: the text of the comparison; PNGS, method -> the
# histogram's file name (beside the report).
proc cibra::methodreport::markdown {entries pngs corner missing} {
    variable names
    set k [dict get [lindex $entries 0] r fit k]
    set L [list "# Four ways to predict a SET's width, against direct simulation" "" \
        "At $corner. Every point is a strike's width at node n and at node n+1, both simulated (tests/cases/chains.txt, each chain with input 0 and 1, every strike of spec chain_strikes scored; the adder's path under its vectors). Each method predicts the width at n+1 from the simulated width at n; the error is prediction - simulation. k = [format %.4g $k] is the corner's, fitted on threshold points (lib/set/kinject.tcl), never on a strike." ""]
    foreach m $cibra::methods::methods { lappend L "- **$m**: [dict get $names $m]" }
    lappend L "" "Method b times a chain of [cibra::spec::get methods_sta_stages] stages of each chain's cells and fanouts (and its load stage) in OpenSTA on the project's Liberty (report_dcalc of every stage, slews propagated from the SDC's input transition) and takes the last odd and even stage for all 250 (spec methods_sta_stages; the change from two stages before is in the last column below). Method d takes each stage's cell_rise/cell_fall at the input transition of each edge of the pulse apart, the struck node's two edges measured (its trailing edge is the strike current's tau_beta tail) and every later node's from the Liberty's rise_transition/fall_transition tables." \
        "" "Classes: region 1-4 by each method's own tp (the bare rule by method a's), from the third stage after the struck node on; **near strike**: the two stages nearest it; **partial swing**: those two stages for a strike whose struck node never swings past both slew thresholds (20 and 80 % of VDD), a near-critical pulse, scored apart. Region 2 is gated at [cibra::gate::text region2] (limit region2) for every method from the third stage on, and for method d near the strike too; a gate in parentheses is reported (methods a and c near the strike are gated as chain.*.region2_near_strike.*, UNMET row 0b). Errors: median and worst magnitude in ps and, in parentheses, in % of the simulated width (over the points whose pulse the simulation kept: where it lost one, the % is undefined)." "" \
        "## The comparison" "" {*}[Table $entries] ""
    if {[llength $missing]} {
        lappend L "Methods b and d need every cell of a chain in the Liberty: [join $missing {; }]." ""
    }
    lappend L "## Method b: OpenSTA's stage kinds against the chain's own" "" \
        "The chain's tpLH/tpHL are measured on the transistor netlist in the chain (its ramp run, stages 5 and 6); OpenSTA's from report_dcalc on the Liberty. Where they differ by more than [cibra::gate::text region2] the Liberty's tables at the chain's own slew and load do not give the chain's delay; the difference is reported here, and method b's region-2 errors carry it." "" \
        {*}[Stakinds $entries] "" \
        "## Method d: the struck node's edges" "" {*}[Edges $entries] "" \
        "## Error histograms" "" "Every scored point of every entry and class, the error in % of the simulated width (spec methods_hist_bins; a pulse the simulation lost but the method keeps counts in the top bin)." ""
    set bins [dict keys [Hist $entries a]]
    lappend L "| method | [join [lmap b $bins {Binlabel $b}] { | }] |" "|[string repeat ---| [expr {[llength $bins] + 1}]]"
    foreach m $cibra::methods::methods {
        lappend L "| $m | [join [dict values [Hist $entries $m]] { | }] |"
    }
    lappend L ""
    foreach m $cibra::methods::methods {
        if {[dict exists $pngs $m]} { lappend L "!\[method $m\]([dict get $pngs $m])" }
    }
    lappend L "" "## The first document's claims beside ours" "" \
        "Its Table 6 (model against Hspice on Load3, input 0) and its Chain1-L3 Inv250 \"13% low\", against ours at the table strike (spec chain_table_strike), each method propagating the whole chain from INV001's simulated width:" "" \
        {*}[Doc6 $entries] "" \
        "Its Table 7 (the three-bit adder, its model against Hspice: within 2.44 ps at every node) against ours at the table strike under its inputs:" "" \
        {*}[Doc7 $entries] "" \
        {*}[Xorstep $entries] \
        "## What the models cannot see" "" \
        "A pulse that swings only part of the way (the partial class: strikes near the critical charge) is no ramp: its edges are not the Liberty's, and a pulse may die while still wider than k tp because its amplitude, not its width, is short; eqs. (4)-(7) see only its width. Method d gives such a pulse the ramp of its mean slope next to VDD/2 and is scored apart." "" \
        "## Other supplies" "" \
        "This comparison is at $corner. The step takes the corner, and the comparison (cibra::methods::study) takes another supply's chain and adder results and that supply's Liberty unchanged, naming its figures by the supply (method.M.ENTRY.VDD.*); what is left is the sweep itself: the chain and adder studies at each supply, k fitted there on its own threshold points, and the Liberty characterised there." ""
    return [join $L \n]\n
}
