# kinject.test -- k of a corner from threshold points (lib/set/kinject.tcl,
# lib/set/kreport.tcl): the study's stage kinds, a segment's deck, the
# bracket and convergence checks of the in-session bisection on w (planted
# outputs), one session on Load3's two stage kinds of cibra_inv_1 at both
# polarities (the kinds set.test's Load3 study takes its k from: one
# session for both) with its fresh deck (at w_min x 1.02 the output crosses VDD/2,
# at w_min x 0.98 it does not, and with w_min planted 5 % off each way the
# fresh deck says so), and the figures' gates.  ngspice runs: CIBRA_JOBS
# side by side.
source [file join [file dirname [info script]] common.tcl]

set ::kit sky130A
set ::corner tt_025C_1v80

proc ::fakecell {name} {
    return [dict create name $name sub [dict create name $name pins {A VGND VNB VPB VPWR Y}] \
        file /x/$name.sp pin A out Y side {}]
}

# ---- pure Tcl ---------------------------------------------------------------------

test kinject-kinds-1 {the study's stage kinds: Load1 one, Load3 and unbalanced two (the odd stage and the even one), the adder's cells as Load1 stages (cibra_inv_1 once), grouped by cell} -body {
    lmap k [cibra::kinject::kinds $::kit [cibra::study::chains [file join $::cases chains.txt]]] {
        list [dict get $k id] [dict get $k k] [dict get $k cell] [dict get $k group]
    }
} -result {{load1.cibra_inv_1 1 cibra_inv_1 cibra_inv_1} {load3.cibra_inv_1.odd 1 cibra_inv_1 cibra_inv_1} {load3.cibra_inv_1.even 2 cibra_inv_1 cibra_inv_1} {unbal.cibra_inv_1_cibra_inv_1p2.odd 1 cibra_inv_1p2 cibra_inv_1} {unbal.cibra_inv_1_cibra_inv_1p2.even 2 cibra_inv_1 cibra_inv_1} {load1.cibra_inv_2 1 cibra_inv_2 cibra_inv_2} {load3.cibra_inv_2.odd 1 cibra_inv_2 cibra_inv_2} {load3.cibra_inv_2.even 2 cibra_inv_2 cibra_inv_2} {unbal.cibra_inv_2_cibra_inv_2p4.odd 1 cibra_inv_2p4 cibra_inv_2} {unbal.cibra_inv_2_cibra_inv_2p4.even 2 cibra_inv_2 cibra_inv_2} {load1.cibra_inv_6 1 cibra_inv_6 cibra_inv_6} {load3.cibra_inv_6.odd 1 cibra_inv_6 cibra_inv_6} {load3.cibra_inv_6.even 2 cibra_inv_6 cibra_inv_6} {unbal.cibra_inv_6_cibra_inv_7p2.odd 1 cibra_inv_7p2 cibra_inv_6} {unbal.cibra_inv_6_cibra_inv_7p2.even 2 cibra_inv_6 cibra_inv_6} {load1.cibra_nand2_1 1 cibra_nand2_1 cibra_adder3} {load1.cibra_nor2_1 1 cibra_nor2_1 cibra_adder3}}

# The segments of Load3's even stage kind on a planted cell.
proc ::evensegs {} {
    set kd [dict create id load3.inv.even kind load3 netlist /x spine inv odd {} k 2 cell inv group inv]
    return [cibra::kinject::segments [list $kd] [dict create inv [fakecell inv]]]
}

test kinject-deck-1 {Load3's even stage: the pulse at INV001 (fanout 3 in the chain, driven here by the source: stage 1 and its loads left out), the stage under test s2, its node loaded by s3, node INV003 by s4 and its two extra loads; both polarities, the input resting low then high} -body {
    set segs [evensegs]
    list [lmap s $segs {list [dict get $s id] [dict get $s in] [dict get $s out] [dict get $s edge] [dict get $s rin]}] \
        [cibra::kinject::Instances $::kit [lindex $segs 0]]
} -result {{{load3.inv.even.p010 p1_INV001 p1_INV002 p1_INV003 0} {load3.inv.even.p101 p2_INV001 p2_INV002 p2_INV003 1}} {{Xp1_s2 p1_INV001 0 0 vdd vdd p1_INV002 inv} {Xp1_s3 p1_INV002 0 0 vdd vdd p1_INV003 inv} {Xp1_f3_1 p1_INV003 0 0 vdd vdd p1_INV003_F1 inv} {Xp1_f3_2 p1_INV003 0 0 vdd vdd p1_INV003_F2 inv} {Xp1_s4 p1_INV003 0 0 vdd vdd p1_LOAD inv}}}

test kinject-source-1 {the pulse source: a 1-0-1 pulse falls from VDD, its width and ramps the voltages of three dc sources the session alters} -body {
    set seg [lindex [evensegs] 1]
    lmap l [split [string trim [cibra::kinject::Source $seg 1.8 30e-12 40e-12 50e-12]] \n] {
        if {[string index $l 0] eq "*"} continue
        set l
    }
} -result {{Vw_p2 w_p2 0 DC 3e-11} {Vr1_p2 r1_p2 0 DC 4e-11} {Vr2_p2 r2_p2 0 DC 5e-11} {Bpulse_p2 p2_INV001 0 V = 1.8 - max(0, min(1.8, min(1.8*(time-2e-11)/v(r1_p2), 1.8*(2e-11 + v(r1_p2)/2 + v(w_p2) + v(r2_p2)/2 - time)/v(r2_p2))))}}

# A session's plan on the planted segments, and its output with every
# value given: the 0-1-0 segment's output rests high (crosses VDD/2 when
# its extreme is at most 0.9 V), the 1-0-1 one's rests low.
proc ::plannedrun {changes} {
    set segs [evensegs]
    lassign [cibra::kinject::Script $segs 1.8 0.9] control names
    set plan [dict create segs $segs names $names cell inv th 0.9]
    set p [cibra::spec::get kinject_passes]
    set v [dict create]
    foreach seg $segs {
        set cross [expr {[dict get $seg rin] ? 1.7 : 0.1}]
        set stay [expr {[dict get $seg rin] ? 0.1 : 1.7}]
        dict set v [cibra::kinject::Name $seg vext k0] $stay
        dict set v [cibra::kinject::Name $seg vext k1] $cross
        dict set v [cibra::kinject::Name $seg bisect_lo s0] 20e-12
        dict set v [cibra::kinject::Name $seg bisect_hi s0] 20.01e-12
        for {set e 1} {$e <= $p} {incr e} {
            foreach q {tplh tphl} { dict set v [cibra::kinject::Name $seg $q e$e] 18e-12 }
            foreach q {ramp_lead ramp_trail} { dict set v [cibra::kinject::Name $seg $q e$e] 30e-12 }
            foreach q {edge_rise edge_fall} { dict set v [cibra::kinject::Name $seg $q e$e] 24e-12 }
        }
    }
    dict for {n x} $changes { dict set v $n $x }
    set text [join [lmap {n x} $v {string cat "$n = " $x}] \n]\nCIBRA_END\n
    return [cibra::kinject::Collect $plan /planted $text]
}

test kinject-bracket-1 {the bracket's ends are checked: its lower end already crossing, or its upper end not crossing, is BRACKET naming the point, the end and the deck; held, the point's k is w_min / tp} -body {
    set segs [evensegs]
    list [cibra_error {::plannedrun [dict create [cibra::kinject::Name [lindex $segs 0] vext k0] 0.8999]}] \
        [cibra_error {::plannedrun [dict create [cibra::kinject::Name [lindex $segs 1] vext k1] 0.8999]}] \
        [lmap p [::plannedrun {}] {format "%s %.4f %.4g" [dict get $p id] [dict get $p k] [dict get $p ramp_moved]}]
} -result {{BRACKET {BRACKET: load3.inv.even.p010: a pulse 0.2 tp wide already makes the output cross VDD/2 (extreme 0.8999 V vs 0.9 V); lower the bracket's lower end (spec kinject_bracket); deck /planted/deck.sp}} {BRACKET {BRACKET: load3.inv.even.p101: a pulse 5 tp wide does not make the output cross VDD/2 (extreme 0.8999 V vs 0.9 V); raise the bracket's upper end (spec kinject_bracket); deck /planted/deck.sp}} {{load3.inv.even.p010 1.1117 0} {load3.inv.even.p101 1.1117 0}}}

test kinject-bracket-2 {the bisection's convergence is checked: a final bracket just past 0.2 % of its upper end (spec bisect_bound) is NOCONV, just inside passes} -body {
    set seg [lindex [evensegs] 0]
    list [cibra_error {::plannedrun [dict create [cibra::kinject::Name $seg bisect_lo s0] [expr {20.01e-12 * (1 - 0.002001)}]]}] \
        [llength [::plannedrun [dict create [cibra::kinject::Name $seg bisect_lo s0] [expr {20.01e-12 * (1 - 0.00199)}]]]]
} -result {{NOCONV {NOCONV: bisection on w for load3.inv.even.p010 did not converge: bracket [19.9700, 20.0100] ps is 0.002 of its upper end, bound 0.002 (the count of halvings follows spec bisect_bound)}} 2}

test kinject-script-1 {the session's runs, by count: the passes, the bracket's two ends, the halvings from 0.2 tp to 5 tp to 0.2 %; every width moved in each run} -body {
    lassign [cibra::kinject::Script [evensegs] 1.8 0.9] control names
    list [regexp -all -line {^\s*tran } $control] [regexp -line {^while b_n lt ([0-9]+)$} $control -> n] $n \
        [regexp -all -line {^\s*alter vw_p[12] dc = b_mid_[12]$} $control]
} -result {6 1 12 6}

# ---- ngspice: one session -------------------------------------------------------------

# k from Load3's odd and even stage of cibra_inv_1, both polarities.
proc ::load3k {} {
    if {![info exists ::load3k]} {
        set ::load3kinds [cibra::kinject::kinds $::kit [list [dict create kind load3 size x1 cell cibra_inv_1 odd {} netlist $::cases]]]
        set ::load3k [cibra::kinject::corner $::kit $::corner $::load3kinds]
    }
    return $::load3k
}

test kinject-run-1 {Load3's odd and even stage of cibra_inv_1: four threshold points, tp its tpHL (0-1-0) and tpLH (1-0-1), each k = w_min / tp inside the band, the ramps within 0.1 % of the edges they made, the bracket at 0.2 %} -body {
    set r [::load3k]
    set out {}
    foreach p [dict get $r points] {
        lappend out [dict get $p id] [expr {[dict get $p tp] == [cibra::model::tp [dict get $p pulse] [dict get $p tplh] [dict get $p tphl]]}] \
            [expr {abs([dict get $p k] - [dict get $p w] / [dict get $p tp]) < 1e-12}] \
            [expr {[dict get $p k] > 0.5 && [dict get $p k] < 3}] [expr {[dict get $p ramp_moved] < 1e-3}] \
            [expr {([dict get $p w] - [dict get $p lo]) / [dict get $p w] < [cibra::spec::get bisect_bound]}]
    }
    list $out [dict get $r fit n] [dict get $r fit fitted]
} -result {{load3.cibra_inv_1.odd.p010 1 1 1 1 1 load3.cibra_inv_1.odd.p101 1 1 1 1 1 load3.cibra_inv_1.even.p010 1 1 1 1 1 load3.cibra_inv_1.even.p101 1 1 1 1 1} 4 {load3.cibra_inv_1.odd.p010 load3.cibra_inv_1.odd.p101 load3.cibra_inv_1.even.p010 load3.cibra_inv_1.even.p101}}

test kinject-fresh-1 {the fresh deck, its own ngspice process: at w_min x 1.02 the output crosses VDD/2, at w_min x 0.98 it does not; the source's pulse is w wide at VDD/2 within 0.05 ps} -body {
    set out {}
    foreach p [dict get [::load3k] points] {
        foreach side {up dn} {
            set a [dict get $p agree $side]
            lappend out $side [dict get $a swings] \
                [expr {abs([dict get $a width] - [dict get $p w] * [dict get $a factor]) < 0.05e-12}]
        }
    }
    set out
} -result {up 1 1 dn 0 1 up 1 1 dn 0 1 up 1 1 dn 0 1 up 1 1 dn 0 1}

test kinject-fresh-2 {the fresh deck catches a w_min 5 % off: reported 5 % low, its x1.02 deck no longer crosses; 5 % high, its x0.98 deck crosses} -body {
    set out {}
    foreach f {0.95 1.05} {
        set pts [lmap p [dict get [::load3k] points] {dict replace $p w [expr {[dict get $p w] * $f}]}]
        foreach p [cibra::kinject::fresh $::kit $::corner $::load3kinds $pts] {
            lappend out $f [dict get $p agree up swings] [dict get $p agree dn swings]
        }
    }
    set out
} -result {0.95 0 0 0.95 0 0 0.95 0 0 0.95 0 0 1.05 1 1 1.05 1 1 1.05 1 1 1.05 1 1}

test kinject-figures-1 {k's figures: the fresh decks' counts gated (all cross at x1.02, none at x0.98) and the bracket at most spec bisect_bound; one point off fails each: a x1.02 deck that does not cross, a x0.98 deck that does, a bracket just past 0.2 %} -setup {
    cibra::figures::reset
} -body {
    set r [::load3k]
    set out [lmap row [cibra::kreport::figures $r] {
        if {[lindex $row 4] eq "report"} continue
        list [lindex $row 0] [cibra::figures::add {*}$row]
    }]
    lassign [dict get $r points] p0 p1 p2
    dict set p0 agree dn swings 1
    dict set p1 agree up swings 0
    dict set p2 lo [expr {[dict get $p2 w] * (1 - 0.002001)}]
    set bad [dict replace $r points [lreplace [dict get $r points] 0 2 $p0 $p1 $p2]]
    cibra::figures::reset
    foreach row [cibra::kreport::figures $bad] {
        if {[lindex $row 4] ne "report"} { lappend out [list [lindex $row 0] [cibra::figures::add {*}$row]] }
    }
    set out
} -cleanup {
    cibra::figures::reset
} -result {{k.sky130A.tt_025C_1v80.bracket_width PASS} {k.sky130A.tt_025C_1v80.fresh_up_swings PASS} {k.sky130A.tt_025C_1v80.fresh_dn_swings PASS} {k.sky130A.tt_025C_1v80.bracket_width FAIL} {k.sky130A.tt_025C_1v80.fresh_up_swings FAIL} {k.sky130A.tt_025C_1v80.fresh_dn_swings FAIL}}

test kinject-report-1 {set.md's section names k, its points and spread, and has a row for every point} -body {
    set md [cibra::kreport::markdown [::load3k]]
    list [regexp {k = \*\*[0-9.]+\*\* \(median of 4 threshold points; spread [0-9.]+} $md] \
        [regexp -all -line {^\| load3\.cibra_inv_1\.(odd|even) \| (0-1-0|1-0-1) \|} $md]
} -result {1 4}

rename ::fakecell {}
rename ::evensegs {}
rename ::plannedrun {}
rename ::load3k {}
cleanupTests
