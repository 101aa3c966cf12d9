# set.test -- the SET part: strike and its sign convention, critical charge by
# bisection (bracket and convergence checks), the 2% batch-deck agreement and
# the planted unit fault, Load1 chains with the input at 0 and at 1, the
# seegen cross-check, and nokit.  ngspice runs: CIBRA_JOBS side by side.
source [file join [file dirname [info script]] common.tcl]

set ::inv [file join $::cases cibra_inv_1.sp]
# The short chain of the tests (the study uses spec chain_length_ci).
set ::len 6

# ---- pure Tcl ---------------------------------------------------------------------

test set-unit-1 {I0 from the user is in uA, inside in A, through one proc} -body {
    list [cibra::set::i0 read 150] [cibra::set::i0 show 1.5e-4]
} -match tolerance -result {{1.5e-4 150} 1e-12}

test set-unit-2 {I0 that is not a number} -body {
    cibra_error {cibra::set::i0 read 150uA}
} -result {BADVALUE {BADVALUE: I0 must be a number (in uA), got "150uA"}}

test set-rest-1 {rest levels along the chain: input 0 -> N1 high, N2 low; input 1 -> N1 low} -body {
    list [cibra::set::rest 0 N1] [cibra::set::rest 0 N2] [cibra::set::rest 1 N1] [cibra::set::rest 1 N6] \
        [cibra::set::pulse 1] [cibra::set::pulse 0]
} -result {1 0 0 1 101 010}

test set-sign-1 {sign convention: a high node has the current drawn out of it (B source N1 -> 0), a low node has it pushed in (0 -> N1)} -body {
    set s [cibra::set::Setup $::inv cibra_inv_1 [dict create kit sky130A corner tt_025C_1v80 length 4 input 0 node N1 tb 360e-12]]
    lmap r {1 0} {
        set t [cibra::set::strike $s N1 $r 1e-4]
        list [lindex [regexp -inline -line {^Bstrike.*$} $t] 0] [lindex [regexp -inline -line {^Vi0.*$} $t] 0]
    }
} -result {{{Bstrike N1 0 I = v(i0)*(exp(-max(time-2e-10,0)/3.6e-10) - exp(-max(time-2e-10,0)/1e-11))} {Vi0 i0 0 DC 0.0001}} {{Bstrike 0 N1 I = v(i0)*(exp(-max(time-2e-10,0)/3.6e-10) - exp(-max(time-2e-10,0)/1e-11))} {Vi0 i0 0 DC 0.0001}}}

test set-sign-2 {the seegen strike follows the same convention: %id(N1 0) for a high node, %id(0 N1) for a low one} -body {
    set s [cibra::set::Setup $::inv cibra_inv_1 [dict create kit sky130A corner tt_025C_1v80 length 4 input 0 node N1 tb 360e-12]]
    lmap r {1 0} {
        regexp -inline -line {^aseg .*$} [cibra::set::strike $s N1 $r 1e-4 seegen]
    }
} -result {{{aseg NULL mon [%id(N1 0)] segm}} {{aseg NULL mon [%id(0 N1)] segm}}}

test set-conv-1 {convergence check: a bracket just inside the bound passes} -body {
    cibra::set::converged 0.998001 1.0 test
} -result 1

test set-conv-2 {convergence check: a bracket at the bound fails (it must be narrower)} -body {
    cibra_error {cibra::set::converged 0.998 1.0 test}
} -result {NOCONV {NOCONV: bisection on I0 for test did not converge: bracket [0.998, 1] A is 0.002 of its upper end, bound 0.002; raise bisect_iterations}}

test set-seegengate-1 {seegen gate: width just inside 2 ps on a 30 ps pulse, each side} -body {
    lmap d {1.99e-12 -1.99e-12} {
        cibra::set::seegen_gate [dict create node N1 swing_rel 0 width_diff $d bsource {width 30e-12}]
    }
} -result {1 1}

test set-seegengate-2 {seegen gate: width just past 2 ps fails, each side} -body {
    lmap d {2.01e-12 -2.01e-12} {
        lindex [cibra_error {cibra::set::seegen_gate [dict create node N1 swing_rel 0 width_diff $d bsource {width 30e-12}]}] 1
    }
} -result {{TOLERANCE: seegen and the hand-made strike disagree at N1: width differs by 2.010 ps (limit 2.000 ps)} {TOLERANCE: seegen and the hand-made strike disagree at N1: width differs by -2.010 ps (limit 2.000 ps)}}

test set-seegengate-3 {seegen gate: 5% on a 400 ps width and on the voltage swing, inside and past, each side} -body {
    set out {}
    foreach d {19.9e-12 -19.9e-12 20.1e-12 -20.1e-12} {
        lappend out [lindex [cibra_error {cibra::set::seegen_gate [dict create node N1 swing_rel 0 width_diff $d bsource {width 400e-12}]}] 0]
    }
    foreach r {0.0499 -0.0499 0.0501 -0.0501} {
        lappend out [lindex [cibra_error {cibra::set::seegen_gate [dict create node N1 swing_rel $r width_diff 0 bsource {width 400e-12}]}] 0]
    }
    set out
} -result {OK OK TOLERANCE TOLERANCE OK OK TOLERANCE TOLERANCE}

test set-nokit-1 {qcrit on an unknown kit is nokit, exit 2} -body {
    cibra_cli qcrit $::inv -cell cibra_inv_1 -kit nokit
} -result {2 {nokit: nokit
NOKIT: nokit: nokit}}

test set-nokit-2 {chain on an unknown kit is nokit, exit 2} -body {
    cibra_cli chain $::inv -cell cibra_inv_1 -kit nokit
} -result {2 {nokit: nokit
NOKIT: nokit: nokit}}

test set-badnode-1 {the struck node must lie on the chain} -body {
    cibra_error {cibra::set::qcrit $::inv cibra_inv_1 -length 4 -node N5}
} -result {BADVALUE {BADVALUE: -node must be one of N1..N4, got "N5"}}

# ---- ngspice: critical charge ----------------------------------------------------------

test set-qcrit-1 {qcrit, input 0: N1 rests high (1->0->1), both critical charges, 2% batch agreement passes} -body {
    set ::q0 [cibra::set::qcrit $::inv cibra_inv_1 -length $::len -input 0]
    list [dict get $::q0 rest] [dict get $::q0 pulse] [dict get $::q0 node_out] [dict get $::q0 rest_out] \
        [dict get $::q0 agree verdict] \
        [lmap k {node out} {list [dict get $::q0 agree $k up upset] [dict get $::q0 agree $k dn upset]}]
} -result {1 101 N6 0 pass {{1 0} {1 0}}}

test set-qcrit-2 {qcrit, input 0: I0 (uA), Q (fC) of the struck node and the chain output, and Q = I0 (tb - ta)} -body {
    list [dict get $::q0 i0_uA] [dict get $::q0 i0_out_uA] [expr {[dict get $::q0 q] * 1e15}] \
        [expr {[dict get $::q0 q_out] * 1e15}] [expr {[dict get $::q0 q] / ([dict get $::q0 i0] * (360e-12 - 10e-12))}]
} -match tolerance -result {{151.7475 169.8831 53.1116 59.4591 1.0} 1e-4}

test set-qcrit-3 {qcrit, input 1: N1 rests low (0->1->0), 2% batch agreement passes} -body {
    set ::q1 [cibra::set::qcrit $::inv cibra_inv_1 -length $::len -input 1]
    list [dict get $::q1 rest] [dict get $::q1 pulse] [dict get $::q1 rest_out] [dict get $::q1 agree verdict] \
        [dict get $::q1 i0_uA] [dict get $::q1 i0_out_uA]
} -match glob -result {0 010 1 pass 206.72* 218.89*}

test set-qcrit-4 {the planted fault: I0 read in mA instead of uA (Q off by 1000) is caught by a value, the batch deck at Q x 0.98 upsetting} -setup {
    rename cibra::set::i0 cibra::set::i0_good
    proc cibra::set::i0 {direction value} {
        if {$direction eq "read"} { return [expr {$value * 1e-3}] }
        return [i0_good $direction $value]
    }
} -body {
    catch {cibra::set::qcrit $::inv cibra_inv_1 -length $::len -input 0} msg opts
    list [dict get $opts -errorcode] [string match "TOLERANCE: critical charge from the in-session bisection does not match fresh single-point batch decks within 2%: N1 (struck node) at Q x 0.98 (I0 = 1487* uA): upsets, must not*" $msg]
} -cleanup {
    rename cibra::set::i0 {}
    rename cibra::set::i0_good cibra::set::i0
} -result {{CIBRA TOLERANCE 1} 1}

# The 2% gate on each side: a reported I0 just inside and just past 2% off the
# bisection's, one criterion (the struck node), two fresh decks each.
proc ::agree_at {factor} {
    set r $::q0
    dict set r i0_uA [expr {[dict get $r i0_uA] * $factor}]
    set a [cibra::set::agree $r node]
    list [dict get $a verdict] [dict get $a node up upset] [dict get $a node dn upset]
}

test set-agree-1 {2% gate, high side: a reported Q 1.9% high passes} -body {
    agree_at 1.019
} -result {pass 1 0}

test set-agree-2 {2% gate, high side: a reported Q 2.1% high fails (Q x 0.98 upsets)} -body {
    agree_at 1.021
} -result {fail 1 1}

test set-agree-3 {2% gate, low side: a reported Q 1.9% low passes} -body {
    agree_at 0.981
} -result {pass 1 0}

test set-agree-4 {2% gate, low side: a reported Q 2.1% low fails (Q x 1.02 does not upset)} -body {
    agree_at 0.979
} -result {fail 0 0}

test set-noconv-1 {a too-small iteration count raises NOCONV} -body {
    cibra_error {cibra::set::qcrit $::inv cibra_inv_1 -length $::len -iterations 4}
} -result {NOCONV {NOCONV: bisection on I0 for N1 (the struck node) did not converge: bracket [0, 0.0003125] A is 1 of its upper end, bound 0.002; raise bisect_iterations}}

test set-bracket-1 {the upper end of the bracket must upset} -body {
    cibra_error {cibra::set::qcrit $::inv cibra_inv_1 -length $::len -iterations 1 -hi 10e-6}
} -result {BRACKET {BRACKET: I0 = 10 uA does not cross VDD/2 at N1 (the struck node): extreme 1.762 V vs 0.9 V; raise the upper end of the bracket}}

test set-bracket-2 {I0 = 0 must not upset: a non-inverting stage leaves N1 low where the chain expects it high} -setup {
    set buf [makeFile {* a non-inverting stage: two inverters
.subckt cibra_buf_t A VGND VNB VPB VPWR Y
XMN1 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN2 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
} cibra_buf_t.sp]
} -body {
    cibra_error {cibra::set::qcrit $buf cibra_buf_t -length $::len -iterations 1}
} -cleanup {
    removeFile cibra_buf_t.sp
} -result {BRACKET {BRACKET: I0 = 0 already crosses VDD/2 at N1 (the struck node, should rest high): extreme 4.892e-07 V vs 0.9 V; is the cell inverting?}}

test set-qcrit-cli-1 {cibra qcrit prints both critical charges and the agreement, exit 0} -body {
    lassign [cibra_cli qcrit $::inv -cell cibra_inv_1 -length $::len -input 0] code out
    list $code [regexp -all -line {^critical } $out] [regexp -line {^2% agreement: pass$} $out]
} -result {0 2 1}

# ---- ngspice: chains and models ---------------------------------------------------------

proc ::chain_summary {r} {
    set fitted [dict get $r fit fitted]
    set overlap 0
    foreach p [dict get $r scored] {
        if {[dict get $p id] in $fitted} { incr overlap }
    }
    list [dict get $r verdict] [expr {[dict get $r region2] > 0}] [expr {[dict get $r nfit] > 0}] \
        [expr {[dict get $r nscore] > 0}] $overlap \
        [expr {[dict get $r fit k] >= 0.1 && [dict get $r fit k] <= 4.0}] \
        [lmap reg {2 3 4} {expr {$reg in [lmap p [dict get $r scored] {dict get $p region}]}}]
}

test set-chain-1 {chain, input 0: region-2 gate passes for both models, k fitted and scored on disjoint strikes, regions 2, 3 and 4 reached} -body {
    set ::c0 [cibra::set::chain $::inv cibra_inv_1 -length $::len -input 0]
    chain_summary $::c0
} -result {pass 1 1 1 0 1 {1 1 1}}

test set-chain-2 {chain, input 0: tpLH and tpHL of an inner stage, and its dtp for the 1->0->1 pulse at N3} -body {
    set st [lindex [dict get $::c0 stages] 2]
    list [dict get $st node] [dict get $st pulse] [format %.2f [expr {[dict get $st tplh] * 1e12}]] \
        [format %.2f [expr {[dict get $st tphl] * 1e12}]] [format %.2f [expr {[dict get $st dtp] * 1e12}]]
} -result {N3 101 22.72 22.89 0.17}

test set-chain-3 {chain, input 0: widths of the widest strike at every node (ps)} -body {
    set s [expr {[llength [dict get $::c0 i0s]] - 1}]
    lmap n {N1 N2 N3 N4 N5 N6} {expr {[dict get $::c0 widths width__${n}__i$s] * 1e12}}
} -match tolerance -result {{805.96 839.66 849.18 849.84 849.73 850.18} 1e-3}

test set-chain-4 {chain, input 1: region-2 gate passes, regions 2, 3 and 4 reached} -body {
    set ::c1 [cibra::set::chain $::inv cibra_inv_1 -length $::len -input 1]
    chain_summary $::c1
} -result {pass 1 1 1 0 1 {1 1 1}}

test set-chain-5 {chain, input 1: N1 rests low, so its pulse is 0->1->0 and dtp = tpLH - tpHL of gate 2; the first two stages are the strike's} -body {
    set st [lindex [dict get $::c1 stages] 0]
    list [dict get $st pulse] [expr {[dict get $st dtp] == [dict get $st tplh] - [dict get $st tphl]}] \
        [lmap st [dict get $::c1 stages] {dict get $st kind}]
} -result {010 1 {strike strike gate gate gate}}

test set-chain-cli-1 {cibra chain prints the table and the gate, exit 0} -body {
    lassign [cibra_cli chain $::inv -cell cibra_inv_1 -length $::len -input 0] code out
    list $code [regexp -line {^region-2 gate \(5% or 2 ps, both models\): pass} $out] [regexp -line {^k fitted } $out]
} -result {0 1 1}

# ---- ngspice: seegen cross-check -------------------------------------------------------

test set-seegen-1 {seegen vs the hand-made strike at a high node (190 uA): swing and width agree} -body {
    set s [cibra::set::seegen $::inv cibra_inv_1 -length $::len -input 0]
    list [cibra::set::seegen_gate $s] [expr {abs([dict get $s swing_rel]) < 1e-3}] \
        [expr {[dict get $s bsource width] > 100e-12}] [expr {[dict get $s bsource vext] < 0.9}]
} -result {1 1 1 1}

test set-seegen-2 {seegen vs the hand-made strike at a low node (300 uA): the pulse goes up in both} -body {
    set s [cibra::set::seegen $::inv cibra_inv_1 -length $::len -input 1 -i0 300]
    list [cibra::set::seegen_gate $s] [expr {abs([dict get $s swing_rel]) < 1e-3}] \
        [expr {[dict get $s seegen width] > 100e-12}] [expr {[dict get $s seegen vext] > 0.9}]
} -result {1 1 1 1}

rename ::agree_at {}
rename ::chain_summary {}
cleanupTests
