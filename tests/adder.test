# adder.test -- the three-bit ripple adder of the project's cells
# (tests/cases/cibra_adder3.sp): it adds, and the first document's inputs
# sensitise the path of its Table 7.
source [file join [file dirname [info script]] common.tcl]

set ::adder_file [file join $::cases cibra_adder3.sp]
set ::adder_kit [cibra::kit::default]
set ::adder_corner [cibra::kit::defaultcorner $::adder_kit]

# The first document's Table 7 ("Modeling the Effects of Broadening and
# Degradation of Single Event Transient Pulses in Integrated Circuits",
# section III.D): node, the gate's tpLH and tpHL (ps), the model's SET
# width (ps; inv1's is the struck width).
set ::table7 {
    inv1  {}     {}     752.09
    nand1 157.18 178.27 773.18
    inv2  117.31 79.59  810.90
    nor1  151.32 86.14  745.72
    inv3  174.45 171.38 748.79
    nand2 112.69 170.25 806.35
    nor2  240.70 109.35 937.70
    inv4  93.51  93.53  937.72
    nand3 130.00 142.24 925.48
    s2    154.46 152.29 927.65
}

# The rest level Table 7 implies at each node: the SET at Inv1 is 1->0->1
# (inv1 rests at 1); where the model's width grows by the gate's tpHL -
# tpLH the node's pulse is 0->1->0 (it rests at 0), where by tpLH - tpHL it
# rests at 1 (the document's equations (2), (3) and (5)).
proc ::table7_levels {} {
    set levels [dict create]
    set before {}
    foreach {node lh hl width} $::table7 {
        if {$before eq ""} {
            dict set levels $node 1
        } else {
            set grow [expr {$width - $before}]
            dict set levels $node [expr {abs($grow - ($lh - $hl)) < abs($grow - ($hl - $lh))}]
        }
        set before $width
    }
    return $levels
}

proc ::adder_net {} {
    return [cibra::adder::netlist $::adder_kit $::adder_file cibra_adder3]
}

test adder-1 {the adder is made of the project's x1 cells only, and has every port} -body {
    set net [::adder_net]
    list [lsort [dict keys [dict get $net cells]]] \
        [lmap p [dict get $net pins] {expr {$p in {VGND VNB VPB VPWR} ? "-" : $p}}] \
        [lsort -unique [lmap f [dict values [dict get $net cells]] {file dirname $f}]]
} -result [list {cibra_inv_1 cibra_nand2_1 cibra_nor2_1} {a0 a1 a2 b0 b1 b2 cin - - - - s0 s1 s2 cout} [list [file normalize $::cases]]]

test adder-2 {all 128 input vectors at DC, in one ngspice session, give the sum and the carry} -body {
    set vectors {}
    set want {}
    for {set k 0} {$k < 128} {incr k} {
        set a [expr {$k & 7}]; set b [expr {($k >> 3) & 7}]; set cin [expr {$k >> 6}]
        set v [dict create]
        foreach {x n} [list a $a b $b] {
            for {set i 0} {$i < 3} {incr i} { dict set v $x$i [expr {($n >> $i) & 1}] }
        }
        dict set v cin $cin
        lappend vectors $v
        lappend want [expr {$a + $b + $cin}]
    }
    set before [cibra::runner::stats]
    set rows [cibra::adder::levels $::adder_kit $::adder_corner [::adder_net] $vectors {s0 s1 s2 cout}]
    set after [cibra::runner::stats]
    set wrong {}
    foreach row $rows w $want v $vectors {
        set got [expr {[dict get $row s0] + 2 * [dict get $row s1] + 4 * [dict get $row s2] + 8 * [dict get $row cout]}]
        if {$got != $w} { lappend wrong [list $v $got $w] }
    }
    set sessions [expr {[dict get $after runs] + [dict get $after cached] - [dict get $before runs] - [dict get $before cached]}]
    list [llength $rows] $sessions $wrong
} -result {128 1 {}}

test adder-3 {Table 7's levels: inv1 rests at 1, every gate inverts but the sum's, s2 rests at a + b + cin's bit 2} -body {
    set l [::table7_levels]
    list [dict values $l] [expr {2 + 1 + 1}]
} -result {{1 0 1 0 1 0 1 0 1 1} 4}

test adder-4 {the document's inputs sensitise every gate of the path: inv1's input at both levels flips every node of the path, the side inputs hold} -body {
    # b0 reaches the path only through xn0, inv1's input (a0 = 0 holds
    # gn0 and g0); sc2 is the sum XOR's node between nand3 and s2.
    set sides {cin g0 gn1 tn1 sa2 sb2}
    set path $cibra::adder::path
    set struck $cibra::adder::struck
    lassign [cibra::adder::levels $::adder_kit $::adder_corner [::adder_net] \
        [list $struck [dict replace $struck b0 0]] [concat xn0 $path sc2 $sides]] rest flipped
    set bad {}
    foreach {node level} [::table7_levels] {
        if {[dict get $rest $node] != $level} { lappend bad "$node rests at [dict get $rest $node], Table 7 $level" }
    }
    foreach node [concat xn0 $path sc2] {
        if {[dict get $flipped $node] == [dict get $rest $node]} { lappend bad "$node does not flip" }
    }
    foreach node $sides {
        if {[dict get $flipped $node] != [dict get $rest $node]} { lappend bad "side input $node moves" }
    }
    list [dict get $rest xn0] [dict get $rest sc2] [lmap s $sides {dict get $rest $s}] $bad
} -result {0 0 {1 0 1 0 1 1} {}}

test adder-5 {a level just past logic_margin of either rail is no logic value; just inside it is} -body {
    set vdd 1.8
    set m [cibra::spec::get logic_margin]
    list [cibra::adder::bit [expr {$m * $vdd - 1e-3}] $vdd n] [cibra::adder::bit [expr {(1 - $m) * $vdd + 1e-3}] $vdd n] \
        [cibra_error {cibra::adder::bit [expr {$m * $vdd + 1e-3}] $vdd "cibra_adder3: node s2"}] \
        [cibra_error {cibra::adder::bit [expr {(1 - $m) * $vdd - 1e-3}] $vdd "cibra_adder3: node s2"}]
} -result {0 1 {BADNETLIST {BADNETLIST: cibra_adder3: node s2 rests at 0.181 V, within 10 % of neither rail}} {BADNETLIST {BADNETLIST: cibra_adder3: node s2 rests at 1.619 V, within 10 % of neither rail}}}

test adder-6 {a netlist lacking a port, or naming a cell its folder lacks, is refused before any run; a vector lacking an input too} -body {
    set dir [makeDirectory adder-bad]
    set f1 [makeFile ".subckt half a0 a1 a2 b0 b1 b2 cin VGND VNB VPB VPWR s0 s1 s2\n.ends\n" half.sp $dir]
    set f2 [makeFile ".subckt odd a0 a1 a2 b0 b1 b2 cin VGND VNB VPB VPWR s0 s1 s2 cout\nXx a0 VGND VNB VPB VPWR s0 nocell_1\n.ends\n" odd.sp $dir]
    list [cibra_error {cibra::adder::netlist $::adder_kit $f1 half}] \
        [cibra_error {cibra::adder::netlist $::adder_kit $f2 odd}] \
        [cibra_error {cibra::adder::dcplan $::adder_kit $::adder_corner [::adder_net] [list [dict remove $cibra::adder::struck cin]] s2}]
} -cleanup {
    removeDirectory adder-bad
} -result [list \
    [list BADNETLIST "BADNETLIST: half in [file join [temporaryDirectory] adder-bad half.sp] has no pin cout (has: a0 a1 a2 b0 b1 b2 cin VGND VNB VPB VPWR s0 s1 s2)"] \
    [list NOCELL "NOCELL: no netlist for cell nocell_1 in [file join [temporaryDirectory] adder-bad]"] \
    [list BADVALUE "BADVALUE: an adder vector gives every input 0 or 1: \"a0 0 a1 1 a2 0 b0 1 b1 0 b2 0\" lacks cin or holds another value"]]

test adder-7 {Table 7's path found in the netlist: one cell a step, two for the sum's XOR, and the side inputs each gate holds} -body {
    lmap st [cibra::adder::stages [::adder_net]] {
        list [dict get $st from] [dict get $st to] [dict get $st cells] [dict get $st sides]
    }
} -result {{inv1 nand1 Xnand1 cin} {nand1 inv2 Xinv2 {}} {inv2 nor1 Xnor1 g0} {nor1 inv3 Xinv3 {}} {inv3 nand2 Xnand2 gn1} {nand2 nor2 Xnor2 tn1} {nor2 inv4 Xinv4 {}} {inv4 nand3 Xnand3 gn1} {nand3 s2 {Xsc2 Xs2} {sa2 sb2}}}

test adder-8 {a path that no one or two cells make is refused, naming its step} -body {
    cibra_error {cibra::adder::stages [::adder_net] {inv1 nand1 s2}}
} -result {BADNETLIST {BADNETLIST: cibra_adder3: no one or two cells lead from nand1 to s2}}

test adder-9 {the vectors within two input flips of the document's: 1 + 7 + 21, the document's first, labelled as the document writes them} -body {
    set vs [cibra::adder::near $cibra::adder::struck 2]
    list [llength $vs] [llength [lsort -unique $vs]] [lmap v [lrange $vs 0 2] {cibra::adder::label $v}] [cibra::adder::label [lindex $vs end]]
} -result {29 29 {010_100_1 110_100_1 000_100_1} 010_101_0}

test adder-10 {which vectors sensitise the path, from one DC session: the document's through b0, 010 000 1 through a0 (inv1 rests at 0), none with a1 flipped (gn1 and tn1 move)} -body {
    set doc $cibra::adder::struck
    set r [cibra::adder::sensitise $::adder_kit $::adder_corner [::adder_net] \
        [list $doc [cibra::adder::flip $doc b0] [cibra::adder::flip $doc a1]]]
    lmap x $r {list [cibra::adder::label [dict get $x vector]] [dict get $x toggle] [dict get $x rest inv1]}
} -result {{010_100_1 b0 1} {010_000_1 a0 0} {000_100_1 {} 1}}

# The adder study under the document's inputs (the scope CI runs in the
# study too, on the same runs).
proc ::adder_study {} {
    if {![info exists ::adder_result]} {
        set s [cibra::adderset::setup $::adder_kit $::adder_corner [::adder_net] [cibra::spec::get tau_beta_1] doc]
        set ::adder_result [cibra::adderset::study $s]
    }
    return $::adder_result
}

test adder-11 {the study: every node of the path has a critical charge that fresh decks confirm at Q x 1.02 and deny at Q x 0.98; s0, s1, s2 have a propagated one, cout none (tn2 = 1 holds it)} -body {
    set r [::adder_study]
    set bad {}
    foreach {d kind} [list [dict get $r qcrit] struck [dict get $r qout] propagated] {
        dict for {n q} $d {
            if {![dict get $q found]} continue
            if {[dict get $q agree verdict] ne "PASS" || [dict get $q kind] ne $kind} { lappend bad $n }
            if {([dict get $q hi] - [dict get $q lo]) / [dict get $q hi] >= [cibra::spec::get bisect_bound]} { lappend bad "$n bracket" }
        }
    }
    list [dict keys [dict get $r qcrit]] [lmap o {s0 s1 s2 cout} {dict get $r qout $o found}] $bad
} -result [list $cibra::adder::path {1 1 1 0} {}]

test adder-12 {the study: our Table 7 has a tpLH and tpHL for every gate and a width at every node; one transient without a strike (the tp run), within the spec's count; the region-2 gate holds from nor1 on, the two gates nearest the strike miss it (UNMET row 0b)} -body {
    set r [::adder_study]
    set t [dict get [lindex [dict get $r vectors] 0] table]
    set bad {}
    foreach row [lrange $t 1 end] {
        foreach q {tplh tphl} {
            if {!([dict get $row $q] > 10e-12 && [dict get $row $q] < 200e-12)} { lappend bad "[dict get $row node] $q" }
        }
    }
    foreach row $t { if {!([dict get $row sim] > 0)} { lappend bad "[dict get $row node] width" } }
    list [lmap row $t {dict get $row node}] $bad [dict get $r cost quiet] \
        [expr {[dict get $r cost quiet] <= [cibra::spec::get adder_quiet_max]}] [dict get $r verdict] \
        [expr {[dict get $r strikesummary 2 four worst] > 1}]
} -result [list $cibra::adder::path {} 1 1 PASS 1]

test adder-k-1 {the models take the corner's k from threshold points of the adder's own cells (cibra_inv_1, cibra_nand2_1, cibra_nor2_1 as Load1 stages, both polarities), never from a strike: every strike of every vector is scored, no threshold point among them} -body {
    set r [::adder_study]
    set fitted [dict get $r fit fitted]
    set both [lmap p [concat [dict get $r scored] [dict get $r strikestage]] {
        expr {[dict get $p id] in $fitted ? [dict get $p id] : [continue]}
    }]
    set strikes [lsort -unique [lmap p [concat [dict get $r scored] [dict get $r strikestage]] {dict get $p strike}]]
    list [lsort $fitted] [llength $both] [llength $strikes] [expr {[dict get $r fit k] >= 0.5 && [dict get $r fit k] <= 3}]
} -result {{load1.cibra_inv_1.p010 load1.cibra_inv_1.p101 load1.cibra_nand2_1.p010 load1.cibra_nand2_1.p101 load1.cibra_nor2_1.p010 load1.cibra_nor2_1.p101} 0 8 1}

# Result r with vector 0's Table 7 replaced by t.
proc ::with_table {r t} {
    set vs [dict get $r vectors]
    lset vs 0 [dict replace [lindex $vs 0] table $t]
    return [dict replace $r vectors $vs]
}

test adder-13 {our Table 7 against an independent fresh deck (crossings by time, edges by the node's own level): every tpLH, tpHL and width within 5 % or 2 ps; tpLH and tpHL swapped caught exactly where they differ past the limit, a width doubled caught at its node alone} -body {
    set r [::adder_study]
    set p [cibra::addercheck::plan $r]
    set c [cibra::addercheck::collect $r $p {*}[cibra::runner::run {*}[dict get $p job]]]
    set j [cibra::addercheck::judge $r $c]
    set t [dict get [lindex [dict get $r vectors] 0] table]
    set want {}
    set swapped [lmap row $t {
        if {[dict get $row tplh] eq ""} { set row } else {
            if {[dict get [cibra::gate::within [dict get $row tplh] [dict get $row tphl] tol] verdict] ne "PASS"} {
                lappend want "tplh [dict get $row node]" "tphl [dict get $row node]"
            }
            dict replace $row tplh [dict get $row tphl] tphl [dict get $row tplh]
        }
    }]
    set js [cibra::addercheck::judge [::with_table $r $swapped] $c]
    set doubled [lmap row $t {expr {[dict get $row node] eq "nor1" ? [dict replace $row sim [expr {2 * [dict get $row sim]}]] : $row}}]
    set jd [cibra::addercheck::judge [::with_table $r $doubled] $c]
    list [dict get $j verdict] [dict get $j checked] [dict get $js verdict] \
        [expr {[lmap m [dict get $js misses] {string trimright [join [lrange $m 0 1]] :}] eq $want ? "as expected" : "[dict get $js misses] vs $want"}] \
        [expr {[llength $want] > 0}] [dict get $jd verdict] [lmap m [dict get $jd misses] {string trimright [join [lrange $m 0 1]] :}]
} -result {PASS 28 FAIL {as expected} 1 FAIL {{width nor1}}}

test adder-14 {the cost's gate: the spec's count of transients without a strike passes, one more fails; a scope neither doc nor all is bad input} -setup {
    cibra::figures::reset
} -body {
    set n [cibra::spec::get adder_quiet_max]
    list [cibra::figures::add a.at $n count $n max] [cibra::figures::add a.past [expr {$n + 1}] count $n max] \
        [cibra_error {cibra::adderset::setup $::adder_kit $::adder_corner [::adder_net] 360e-12 some}]
} -cleanup {
    cibra::figures::reset
} -result {PASS FAIL {BADVALUE {BADVALUE: adder scope must be doc or all, got "some"}}}

test adder-15 {the sum's non-inverting step (nand3 -> s2, both resting at 1): its pulse named as an inverting gate's input (0-1-0), its tp the falling edge, its dtp the simulated growth within 1 ps; an inverting step's as before} -body {
    set r [::adder_study]
    set v [lindex [dict get $r vectors] 0]
    set g [lindex [dict get $v gates] end]
    set i [cibra::addermodel::tablestrike]
    set grow [expr {[lindex [dict get $v widths s2] $i] - [lindex [dict get $v widths nand3] $i]}]
    set g1 [lindex [dict get $v gates] 0]
    list [dict get $g from] [dict get $g to] [dict get $g pulse] [expr {[dict get $g tp] == [dict get $g tphl]}] \
        [expr {abs([dict get $g dtp] - $grow) < 1e-12 ? "within 1 ps" : "dtp [dict get $g dtp], grew $grow"}] \
        [dict get $g1 to] [dict get $g1 pulse] [expr {[dict get $g1 tp] == [dict get $g1 tplh]}]
} -result {nand3 s2 010 1 {within 1 ps} nand1 101 1}

cleanupTests
