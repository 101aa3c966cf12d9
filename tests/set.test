# set.test -- the SET part: the strike and its sign convention, chains as
# stage lists (Load1, Load3, unbalanced), windows (proven equal to the full
# chain on 64 stages, and the time step's accuracy), a chain study of a
# 64-stage Load3 chain (critical charges with the 2% fresh-deck check and
# its planted unit fault, widths, tpLH/tpHL, the models with the corner's
# k), the two Load3 faults, the seegen cross-check, the command line and
# nokit.  ngspice runs: CIBRA_JOBS side by side.
source [file join [file dirname [info script]] common.tcl]

set ::inv [file join $::cases cibra_inv_1.sp]

# A stage cell without a DC run, for the pure-Tcl tests.
proc ::fakecell {name} {
    return [dict create name $name sub [dict create name $name pins {A VGND VNB VPB VPWR Y}] \
        file /x/$name.sp pin A out Y side {}]
}

# The chain study the tests share: Load3 of cibra_inv_1, 64 stages, input 0.
proc ::study64 {} {
    if {![info exists ::study64]} {
        set ::setup64 [cibra::rounds::setup $::cases cibra_inv_1 [dict create kit {} corner {} kind load3 \
            odd-cell {} length 64 input 0 tb [cibra::spec::get tau_beta_1]]]
        set ::study64 [lindex [cibra::rounds::studies [list $::setup64]] 0]
    }
    return $::study64
}

# ---- pure Tcl ---------------------------------------------------------------------

test set-unit-1 {I0 from the user is in uA, inside in A, through one proc} -body {
    list [cibra::strike::i0 read 150] [cibra::strike::i0 show 1.5e-4]
} -match tolerance -result {{1.5e-4 150} 1e-12}

test set-unit-2 {I0 that is not a number} -body {
    cibra_error {cibra::strike::i0 read 150uA}
} -result {BADVALUE {BADVALUE: I0 must be a number (in uA), got "150uA"}}

test set-chain-make-1 {Load3: odd nodes drive three cells, even nodes one; nodes named INV001..; the last node loaded like the others} -body {
    set c [cibra::chain::make load3 [fakecell inv] {} 3 0]
    cibra::chain::lines sky130A $c 3
} -result {{Xs1 INV000 0 0 vdd vdd INV001 inv} {Xf1_1 INV001 0 0 vdd vdd INV001_F1 inv} {Xf1_2 INV001 0 0 vdd vdd INV001_F2 inv} {Xs2 INV001 0 0 vdd vdd INV002 inv} {Xs3 INV002 0 0 vdd vdd INV003 inv} {Xf3_1 INV003 0 0 vdd vdd INV003_F1 inv} {Xf3_2 INV003 0 0 vdd vdd INV003_F2 inv} {Xs4 INV003 0 0 vdd vdd LOAD inv}}

test set-chain-make-2 {unbalanced Load1: odd stages the 1.2x cell, fanout 1 everywhere; Load1 all the spine cell} -body {
    set u [cibra::chain::make unbalanced [fakecell inv] [fakecell inv12] 4 1]
    set l [cibra::chain::make load1 [fakecell inv] {} 2 0]
    list [lmap x [cibra::chain::lines sky130A $u 4] {lindex $x end}] [cibra::chain::lines sky130A $l 2]
} -result {{inv12 inv inv12 inv inv12} {{Xs1 INV000 0 0 vdd vdd INV001 inv} {Xs2 INV001 0 0 vdd vdd INV002 inv} {Xs3 INV002 0 0 vdd vdd LOAD inv}}}

test set-chain-make-3 {a NAND2 stage has its side input tied to the level that sensitises the chain pin} -body {
    set nand [dict create name nand sub [dict create name nand pins {A B VGND VNB VPB VPWR Y}] file /x/n.sp pin A out Y side {B 1}]
    set nor [dict create name nor sub [dict create name nor pins {A B VGND VNB VPB VPWR Y}] file /x/n.sp pin A out Y side {B 0}]
    list [lindex [cibra::chain::lines sky130A [cibra::chain::make load1 $nand {} 2 0] 1] 0] \
        [lindex [cibra::chain::lines sky130A [cibra::chain::make load1 $nor {} 2 0] 1] 0]
} -result {{Xs1 INV000 vdd 0 0 vdd vdd INV001 nand} {Xs1 INV000 0 0 0 vdd vdd INV001 nor}}

test set-chain-make-4 {bad chains: a kind, an input, the unbalanced chain's odd cell} -body {
    list [cibra_error {cibra::chain::make load2 [fakecell inv] {} 8 0}] \
        [cibra_error {cibra::chain::make load1 [fakecell inv] {} 8 2}] \
        [cibra_error {cibra::chain::make unbalanced [fakecell inv] {} 8 0}] \
        [cibra_error {cibra::chain::make load3 [fakecell inv] [fakecell inv12] 8 0}]
} -result {{BADVALUE {BADVALUE: chain kind must be one of load1, load3, unbalanced, got "load2"}} {BADVALUE {BADVALUE: chain input must be 0 or 1, got "2"}} {USAGE {USAGE: an unbalanced chain needs the 1.2x cell for its odd stages (--odd-cell)}} {USAGE {USAGE: --odd-cell is for the unbalanced chain only, not load3}}}

test set-rest-1 {rest levels: input 0 -> INV001 high, INV002 low; input 1 -> INV001 low; pulses 101 / 010} -body {
    set c0 [cibra::chain::make load1 [fakecell inv] {} 8 0]
    set c1 [cibra::chain::make load1 [fakecell inv] {} 8 1]
    list [cibra::chain::rest $c0 INV001] [cibra::chain::rest $c0 INV002] [cibra::chain::rest $c1 INV001] \
        [cibra::chain::rest $c1 INV006] [cibra::strike::pulse 1] [cibra::strike::pulse 0]
} -result {1 0 0 1 101 010}

test set-window-plan-1 {window starts: every 24 stages while a 30-stage window fits, then the one that ends at the last node} -body {
    list [cibra::window::plan 250 30 24] [cibra::window::plan 64 30 24] [cibra::window::plan 30 30 24]
} -result {{0 24 48 72 96 120 144 168 192 216 220} {0 24 34} 0}

test set-sign-1 {sign convention: a high node has the current drawn out of it (INV001 -> 0), a low node has it pushed in (0 -> INV001)} -body {
    set s [dict create td 200e-12 ta 10e-12 tb 360e-12]
    lmap r {1 0} {
        set t [cibra::strike::strike $s INV001 $r 1e-4]
        list [lindex [regexp -inline -line {^Bstrike.*$} $t] 0] [lindex [regexp -inline -line {^Vi0.*$} $t] 0]
    }
} -result {{{Bstrike_INV001 INV001 0 I = v(i0_INV001)*(exp(-max(time-2e-10,0)/3.6e-10) - exp(-max(time-2e-10,0)/1e-11))} {Vi0_INV001 i0_INV001 0 DC 0.0001}} {{Bstrike_INV001 0 INV001 I = v(i0_INV001)*(exp(-max(time-2e-10,0)/3.6e-10) - exp(-max(time-2e-10,0)/1e-11))} {Vi0_INV001 i0_INV001 0 DC 0.0001}}}

test set-sign-2 {the seegen strike follows the same convention: %id(INV001 0) for a high node, %id(0 INV001) for a low one} -body {
    set s [dict create td 200e-12 ta 10e-12 tb 360e-12]
    lmap r {1 0} {
        regexp -inline -line {^aseg.*$} [cibra::strike::strike $s INV001 $r 1e-4 seegen]
    }
} -result {{{aseg_INV001 NULL mon_INV001 [%id(INV001 0)] segm_INV001}} {{aseg_INV001 NULL mon_INV001 [%id(0 INV001)] segm_INV001}}}

test set-conv-1 {convergence check: a bracket just inside the bound passes} -body {
    cibra::rounds::converged 0.998001 1.0 test
} -result 1

test set-conv-2 {convergence check: a bracket at the bound fails (it must be narrower)} -body {
    cibra_error {cibra::rounds::converged 0.998 1.0 test}
} -result {NOCONV {NOCONV: bisection on I0 for test did not converge: bracket [998000, 1e+06] uA is 0.002 of its upper end, bound 0.002 (the count of halvings follows spec bisect_bound)}}

test set-iterations-1 {the bisection count reaches the bound from its bracket, and no further} -body {
    set out {}
    foreach {lo hi} {1e-6 5e-3 1.1 1.2} {
        set n [cibra::rounds::iterations $lo $hi]
        # After n geometric halvings the bracket's ratio is (hi/lo)^(1/2^n).
        lappend out $n [expr {1 - pow($hi / $lo, -1.0 / pow(2, $n)) < 0.002}] [expr {1 - pow($hi / $lo, -1.0 / pow(2, $n - 2)) < 0.002}]
    }
    set out
} -result {14 1 0 7 1 0}

# Round 3's plan for planted widths on a 250-stage Load3 chain (input 1):
# strike j's pulse last seen at node reach_j (every node when reached).
proc ::round3_plan {reach} {
    set s [cibra::rounds::setupchain [cibra::chain::make load3 [fakecell inv] {} 250 1] sky130A tt_025C_1v80 360e-12]
    set r1 [dict create qcrit [dict create INV001 [dict create lo 234.4e-6 hi 234.479e-6]]]
    set i0s [lmap f [lsort -real [cibra::spec::get chain_strikes]] {expr {$f * 234.479e-6}}]
    set widths [dict create]
    foreach r $reach j {0 1 2 3 4 5 6 7} {
        for {set k 1} {$k <= 250} {incr k} { dict set widths width__[cibra::chain::node $k]__i$j [expr {$k <= $r ? 1e-10 : 0}] }
    }
    return [cibra::rounds::Round3 $s $r1 $i0s $widths]
}

test set-round3-probe-1 {no strike reached the last node: two probes at the estimate (the line of the two largest strikes' reach against ln I0, carried to the last node) divided and multiplied by spec prop_probe_step, run in the session before the candidates} -body {
    set p [round3_plan {1 2 25 52 85 112 133 182}]
    set est [expr {3 * 234.479e-6 * exp((250 - 182) * log(1.5) / (182 - 133))}]
    set g [cibra::spec::get prop_probe_step]
    set control [lindex [dict get $p job] 2]
    list [dict get $p hi] [expr {abs([lindex [dict get $p probes] 0] / ($est / $g) - 1) < 1e-12}] \
        [expr {abs([lindex [dict get $p probes] 1] / ($est * $g) - 1) < 1e-12}] [regexp -all -line {^  if \S+ lt p_hi$} $control] \
        [expr {[string first "let p_lo" $control] < [string first "let b_found = 0" $control]}]
} -result {{} 1 1 2 1}

test set-round3-probe-2 {no probes where a strike reached the last node (the bracket is the strikes'), or where the two largest strikes' reach does not rise} -body {
    lmap reach {{1 2 25 52 85 250 250 250} {1 2 25 52 85 112 182 182}} {
        set p [round3_plan $reach]
        list [dict get $p probes] [regexp {p_lo} [lindex [dict get $p job] 2]]
    }
} -result {{{} 0} {{} 0}}

# The verdicts of the seegen cross-check's figures (swing, width) for a
# planted check: the study's rows judged by the gate.
proc ::seegen_verdicts {swing diff wb} {
    set check [dict create node INV001 swing_rel $swing width_diff $diff bsource [dict create width $wb]]
    return [cibra::gate::all [lmap row [cibra::seegen::figures $check] {
        lassign $row figure value unit limit kind
        cibra::gate::bound $value $limit $kind
    }]]
}

test set-seegengate-1 {seegen figures: width just inside 2 ps on a 30 ps pulse, each side} -body {
    lmap d {1.99e-12 -1.99e-12} { seegen_verdicts 0 $d 30e-12 }
} -result {PASS PASS}

test set-seegengate-2 {seegen figures: width just past 2 ps fails, each side} -body {
    lmap d {2.01e-12 -2.01e-12} { seegen_verdicts 0 $d 30e-12 }
} -result {FAIL FAIL}

test set-seegengate-3 {seegen figures: 5% on a 400 ps width and on the voltage swing, inside and past, each side} -body {
    concat [lmap d {19.9e-12 -19.9e-12 20.1e-12 -20.1e-12} { seegen_verdicts 0 $d 400e-12 }] \
        [lmap r {0.0499 -0.0499 0.0501 -0.0501} { seegen_verdicts $r 0 400e-12 }]
} -result {PASS PASS FAIL FAIL PASS PASS FAIL FAIL}

test set-tpgate-1 {the tp gate: a stage 5% or 2 ps off its kind, inside and past, each side} -body {
    set kinds {odd {tplh 40e-12 tphl 40e-12} even {tplh 30e-12 tphl 30e-12}}
    set out {}
    foreach d {1.99e-12 -1.99e-12 2.01e-12 -2.01e-12} {
        lappend out [dict get [cibra::chainfit::tpgate [dict create 3 [dict create tplh [expr {40e-12 + $d}] tphl 40e-12]] $kinds] verdict]
    }
    set out
} -result {PASS PASS FAIL FAIL}

# ---- ngspice: setup ---------------------------------------------------------------------

test set-nokit-1 {qcrit on an unknown kit is nokit, exit 2} -body {
    cibra_cli qcrit $::inv -cell cibra_inv_1 -kit nokit
} -result {2 {nokit: nokit
NOKIT: nokit: nokit}}

test set-nokit-2 {chain on an unknown kit is nokit, exit 2} -body {
    cibra_cli chain $::inv -cell cibra_inv_1 -kit nokit
} -result {2 {nokit: nokit
NOKIT: nokit: nokit}}

test set-cli-usage-1 {an unbalanced chain without its odd cell is a usage error, exit 2} -body {
    cibra_cli chain $::cases -cell cibra_inv_1 -kind unbalanced -length 8
} -result {2 {USAGE: an unbalanced chain needs the 1.2x cell for its odd stages (--odd-cell)}}

test set-noninverting-1 {a stage that does not invert is refused before any strike} -setup {
    set buf [makeFile {* a non-inverting stage: two inverters
.subckt cibra_buf_t A VGND VNB VPB VPWR Y
XMN1 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN2 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
} cibra_buf_t.sp]
} -body {
    cibra_error {cibra::rounds::setup $buf cibra_buf_t [dict create kit {} corner {} kind load1 odd-cell {} length 8 input 0 tb 360e-12]}
} -cleanup {
    removeFile cibra_buf_t.sp
} -result {BADNETLIST {BADNETLIST: a chain stage must invert: cibra_buf_t's input A never drives Y inverted, whatever its side inputs}}

test set-setup-q-1 {the odd node further down: the document's INV067 on 250 stages; on shorter chains one whose window ends inside the chain} -body {
    lmap L {250 64 32 8} {
        set s [cibra::rounds::setup $::cases cibra_inv_1 [dict create kit {} corner {} kind load3 odd-cell {} length $L input 0 tb 360e-12]]
        list [dict keys [cibra::rounds::Struck $s]] [expr {[dict get $s q] - [dict get $s p] + [dict get $s geometry m] <= $L}]
    }
} -result {{{INV001 INV067 INV068} 1} {{INV001 INV031 INV032} 1} {{INV001 INV007 INV008} 1} {{INV001 INV003 INV004} 1}}

test set-nand-stage-1 {the NAND2 and the NOR2 are chain stages: side input B high and low, read from their DC truth tables} -body {
    list [dict get [cibra::chain::stagecell sky130A $::cases cibra_nand2_1 tt_025C_1v80] side] \
        [dict get [cibra::chain::stagecell sky130A $::cases cibra_nor2_1 tt_025C_1v80] side]
} -result {{B 1} {B 0}}

# ---- ngspice: windows --------------------------------------------------------------------

# A 64-stage Load3 chain in windows, and as one full-chain transient (the
# geometry of a single window): {windowed full}.
proc ::windowpair {tmax input} {
    set s [cibra::rounds::setup $::cases cibra_inv_1 [dict create kit {} corner {} kind load3 odd-cell {} \
        length 64 input $input tb [cibra::spec::get tau_beta_1]]]
    dict set s tmax $tmax
    return [list $s [dict replace $s geometry [dict create m 64 w 64 starts 0] label [dict get $s label]_full]]
}

# The window tests' strikes {tmax input i0}: their sessions run side by side
# once, at the first test's call (full chains first, the longest first);
# each test then reads its own from the run cache.
set ::windowcases [list [list [expr {[cibra::spec::get set_tmax] / 2}] 0 200e-6] \
    [list [cibra::spec::get set_tmax] 0 200e-6] [list [cibra::spec::get set_tmax] 1 270e-6]]

# Widths of one strike on the 64-stage Load3 chain: in windows, and full.
proc ::windowsvsfull {tmax {input 0} {i0 200e-6}} {
    if {![info exists ::windowsran]} {
        set ::windowsran 1
        set jobs {}
        foreach k {1 0} {
            foreach c $::windowcases {
                lassign $c t in i
                lappend jobs [dict get [cibra::rounds::onejob [lindex [windowpair $t $in] $k] $i] job]
            }
        }
        cibra::runner::batch $jobs
    }
    set out {}
    foreach x [windowpair $tmax $input] {
        set r [cibra::rounds::one $x $i0]
        lappend out [dict get $r widths]
    }
    return $out
}

test set-window-1 {windows equal the full 64-stage chain within 0.1 ps at every node (three windows, the pulse broadening)} -body {
    lassign [windowsvsfull [cibra::spec::get set_tmax]] w f
    set worst 0.0
    dict for {n v} $f {
        set worst [expr {max($worst, abs([dict get $w $n] - $v))}]
    }
    list [dict size $w] [expr {$worst < 0.1e-12 ? "within" : "worst $worst"}] \
        [expr {[dict get $f width__INV064__i0] > [dict get $f width__INV004__i0] + 100e-12}]
} -result {64 within 1}

# Near filtering a stage's gain is far above 1 (region 4: the next width
# moves several times as much as this one), so a difference the windows
# make at a boundary grows there: measured 0.17 ps on a 62 ps pulse two
# stages before it dies.  Wider pulses keep the 0.1 ps; narrower ones are
# held to 1 ps, half the region-2 gate's 2 ps.
test set-window-3 {windows equal the full chain where the pulse attenuates and dies in the second window (input 1): within 0.1 ps while wider than 100 ps, 1 ps after} -body {
    lassign [windowsvsfull [cibra::spec::get set_tmax] 1 270e-6] w f
    set wide 0.0
    set narrow 0.0
    dict for {n v} $f {
        set d [expr {abs([dict get $w $n] - $v)}]
        if {$v >= 100e-12} { set wide [expr {max($wide, $d)}] } else { set narrow [expr {max($narrow, $d)}] }
    }
    list [expr {$wide < 0.1e-12 ? "within" : "wide $wide"}] [expr {$narrow < 1e-12 ? "within" : "narrow $narrow"}] \
        [expr {[dict get $f width__INV024__i0] > 0}] [expr {[dict get $f width__INV048__i0] == 0 && [dict get $w width__INV064__i0] == 0}]
} -result {within within 1 1}

test set-window-2 {the time step: widths move less than 0.1 ps when it is halved (full 64-stage chain)} -body {
    lassign [windowsvsfull [cibra::spec::get set_tmax]] w f
    lassign [windowsvsfull [expr {[cibra::spec::get set_tmax] / 2}]] w2 f2
    set worst 0.0
    dict for {n v} $f {
        set worst [expr {max($worst, abs([dict get $f2 $n] - $v))}]
    }
    expr {$worst < 0.1e-12 ? "within" : "worst $worst"}
} -result within

# ---- ngspice: the 64-stage Load3 study ----------------------------------------------------

test set-study-1 {critical charges: INV001, an odd and an even node further down, the propagated one at INV064; Q = I0 (tb - ta); each checked by fresh decks} -body {
    set r [study64]
    set out {}
    dict for {node q} [dict get $r qcrit] {
        lappend out $node [dict get $q kind] [dict get $q agree verdict] \
            [expr {abs([dict get $q q] - [dict get $q i0] * (360e-12 - 10e-12)) < 1e-20}] \
            [expr {[dict get $q i0_uA] > 100 && [dict get $q i0_uA] < 400}]
    }
    set out
} -result {INV001 struck PASS 1 1 INV031 struck PASS 1 1 INV032 struck PASS 1 1 INV064 propagated PASS 1 1}

test set-study-2 {the propagated critical charge is at least the struck node's} -body {
    set q [dict get [study64] qcrit]
    expr {[dict get $q INV064 i0] >= [dict get $q INV001 lo]}
} -result 1

test set-study-3 {Load3 with input 0 broadens (the document's direction) and tpLH/tpHL of the odd (fanout 3) stage exceed the even one's} -body {
    set r [study64]
    set k [dict get $r r1 kinds]
    list [expr {[cibra::chainreport::broadening $r] > 1.1}] \
        [expr {[dict get $k odd tplh] > [dict get $k even tplh]}] [expr {[dict get $k odd tphl] > [dict get $k even tphl]}]
} -result {1 1 1}

test set-study-4 {region-2 gate passes for both models with the corner's k (the chain's own stage kinds' threshold points: Load3's odd and even stage, both polarities); every strike scored, no threshold point among the scored} -body {
    set r [study64]
    set fitted [dict get $r fit fitted]
    set both [lmap p [concat [dict get $r scored] [dict get $r strikestage]] {
        expr {[dict get $p id] in $fitted ? [dict get $p id] : [continue]}
    }]
    set strikes [lsort -unique [lmap p [concat [dict get $r scored] [dict get $r strikestage]] {dict get $p strike}]]
    list [dict get $r verdict] [llength $both] [dict get $r nfit] [llength $strikes] \
        [expr {[dict get $r nscore] > 100}] [expr {[dict get $r fit k] == [dict get $r setup kfit k]}]
} -result {PASS 0 4 8 1 1}

test set-study-k-1 {the models take the setup's k as given: the same widths scored at a planted k of 2.5 put fewer points in region 2 (from (k+3) tp) than at 1.1} -body {
    set r [study64]
    set n {}
    foreach k {1.1 2.5} {
        set s [dict replace [dict get $r setup] kfit [cibra::model::kfit [list [dict create id t w [expr {$k * 20e-12}] tp 20e-12]]]]
        set f [cibra::chainfit::analyse $s [dict get $r r1] [dict create i0s [dict get $r i0s] widths [dict get $r widths] qcrit [dict get $r qcrit]]]
        lappend n [dict get $f fit k] [dict get $f summary 2 four n]
    }
    list [lindex $n 0] [lindex $n 2] [expr {[lindex $n 3] < [lindex $n 1]}]
} -result {1.1 2.5 1}

test set-study-5 {tpLH/tpHL of the ramp run match the pulse: in region 2 each stage pair moves the width by the pair's dtp (bare rule within 2 ps over 60 stages)} -body {
    set r [study64]
    set j [cibra::chainfit::tablestrike $r]
    set sim [cibra::chainfit::width $r $j INV064]
    set bare [cibra::chainfit::width $r $j INV064 bare]
    expr {abs($bare - $sim) < 0.05 * $sim ? "within" : "sim $sim bare $bare"}
} -result within

test set-fault-swap-1 {fault: tpLH and tpHL swapped on the fanout-3 (odd) inverter flips dtp, and the Load3 output width moves out of tolerance (the limit region2); unswapped both models are within} -body {
    set r [study64]
    set k [dict get $r r1 kinds]
    set swapped [dict replace $k odd [dict create tplh [dict get $k odd tphl] tphl [dict get $k odd tplh]]]
    set f [cibra::chainfit::analyse [dict get $r setup] [dict get $r r1] [dict create i0s [dict get $r i0s] \
        widths [dict get $r widths] qcrit [dict get $r qcrit]] $swapped]
    set j [cibra::chainfit::tablestrike $r]
    set sim [cibra::chainfit::width $r $j INV064]
    lmap res [list $r $f] {
        cibra::gate::all [lmap m {four bare} {
            dict get [cibra::gate::within [cibra::chainfit::width $res $j INV064 $m] $sim region2] verdict
        }]
    }
} -result {PASS FAIL}

test set-fault-length-1 {fault: NMOS length doubled in one Load3 odd-stage inverter (stage 5) is caught on that stage's tpHL, the worst miss} -setup {
    set bad [makeFile {* cibra_inv_1 with its NMOS length doubled (a planted fault)
.subckt cibra_inv_1_l2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
} cibra_inv_1_l2.sp]
} -body {
    set r [study64]
    set s [dict get $r setup]
    set fault [cibra::chain::stagecell sky130A $bad cibra_inv_1_l2 tt_025C_1v80]
    set chain [cibra::chain::override [cibra::chain::make load3 [dict get $s chain cells spine] {} 12 0] 5 $fault]
    set fs [cibra::rounds::setupchain $chain sky130A tt_025C_1v80 [dict get $s tb]]
    set tps [dict get [cibra::rounds::one $fs 0] tps]
    set g [cibra::chainfit::tpgate $tps [dict get $r r1 kinds]]
    list [dict get $g verdict] [regexp {^stage 5 \(odd\) tphl [0-9.]+ ps against its kind's [0-9.]+ ps} [dict get $g message]]
} -cleanup {
    removeFile cibra_inv_1_l2.sp
} -result {FAIL 1}

test set-fault-length-2 {the same 12-stage Load3 chain without the fault passes the tp gate at every stage from the third on} -body {
    set r [study64]
    set s [dict get $r setup]
    set chain [cibra::chain::make load3 [dict get $s chain cells spine] {} 12 0]
    set fs [cibra::rounds::setupchain $chain sky130A tt_025C_1v80 [dict get $s tb]]
    set tps [dict get [cibra::rounds::one $fs 0] tps]
    dict get [cibra::chainfit::tpgate [dict filter $tps key {[3-9]} 1?] [dict get $r r1 kinds]] verdict
} -result PASS

# ---- the 2% fresh-deck check -----------------------------------------------------------------

# Fresh decks for INV001 with the reported I0 off by a factor.
proc ::agree_at {factor} {
    set r [study64]
    set s [dict get $r setup]
    set q [dict get $r qcrit INV001]
    dict set q i0_uA [expr {[dict get $q i0_uA] * $factor}]
    dict unset q agree
    set plans [cibra::rounds::agreeplans $s [dict create INV001 $q]]
    set a [cibra::rounds::agreecollect $s [dict create INV001 $q] $plans [cibra::runner::batch [lmap p $plans {dict get $p job}]]]
    return [dict get $a INV001 agree verdict]
}

test set-agree-1 {2% gate, high side: a reported Q 1.9% high passes, 2.1% high fails (Q x 0.98 upsets)} -body {
    list [agree_at 1.019] [agree_at 1.021]
} -result {PASS FAIL}

test set-agree-2 {2% gate, low side: a reported Q 1.9% low passes, 2.1% low fails (Q x 1.02 does not upset)} -body {
    list [agree_at 0.981] [agree_at 0.979]
} -result {PASS FAIL}

test set-agree-3 {the planted fault: I0 read in mA instead of uA (Q off by 1000) is caught by a value, the fresh deck at Q x 0.98 upsetting} -setup {
    rename cibra::strike::i0 cibra::strike::i0_good
    proc cibra::strike::i0 {direction value} {
        if {$direction eq "read"} { return [expr {$value * 1e-3}] }
        return [cibra::strike::i0_good $direction $value]
    }
} -body {
    agree_at 1.0
} -cleanup {
    rename cibra::strike::i0 {}
    rename cibra::strike::i0_good cibra::strike::i0
} -result FAIL

# ---- the command line and seegen ---------------------------------------------------------------

test set-chain-cli-1 {cibra chain --i0: one line per node, INVnnn and the width in ps, then the tpLH/tpHL table} -body {
    lassign [cibra_cli chain $::cases -cell cibra_inv_1 -kind load1 -length 8 -input 0 -tb 360e-12 -i0 250] code out
    set lines [split [string trim $out] \n]
    list $code [llength $lines] [regexp -all -line {^INV00[1-8] [0-9]+\.[0-9]{3}$} $out] [lindex $lines 8] \
        [regexp -all -line {^INV00[1-8] [0-9.]+ [0-9.]+$} $out]
} -result {0 17 8 {stage tpLH(ps) tpHL(ps)} 8}

test set-chain-text-1 {the chain study's text: stage kinds, the four critical charges with their fresh-deck verdicts, a width row per strike, the gate} -body {
    set t [cibra::chainreport::text [study64]]
    list [regexp -all -line {^(odd|even) +[0-9.]+ +[0-9.]+$} $t] [regexp -all -line {^  INV0[0-9]{2} +[0-9.]+ fC \(I0 [0-9.]+ uA\)  fresh decks: PASS$} $t] \
        [regexp -all -line {^i[0-7] +[0-9.]+ } $t] [regexp -line {^region-2 gate \(5 % or 2 ps, both models\): PASS} $t]
} -result {2 4 8 1}

test set-seegen-1 {seegen vs the hand-made strike at a high node (190 uA): swing and width agree} -body {
    set s [cibra::seegen::check $::inv cibra_inv_1 -input 0]
    list [seegen_verdicts [dict get $s swing_rel] [dict get $s width_diff] [dict get $s bsource width]] [expr {abs([dict get $s swing_rel]) < 1e-3}] \
        [expr {[dict get $s bsource width] > 100e-12}]
} -result {PASS 1 1}

test set-seegen-2 {seegen vs the hand-made strike at a low node (300 uA): the pulse goes up in both} -body {
    set s [cibra::seegen::check $::inv cibra_inv_1 -input 1 -i0 300]
    list [seegen_verdicts [dict get $s swing_rel] [dict get $s width_diff] [dict get $s bsource width]] [expr {abs([dict get $s swing_rel]) < 1e-3}] \
        [expr {[dict get $s bsource vext] > 0.9}] [expr {[dict get $s seegen vext] > 0.9}]
} -result {PASS 1 1 1}

cleanupTests
