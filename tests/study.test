# study.test -- the main job on the default cell and kit, run afresh on the
# CI sample of the chains (tests/cases/chains_ci.txt), of the lower
# supplies (-supplies lowest: of the supplies its sweep chooses only the
# lowest gets its Liberty and sign-off here, the one farthest from the
# nominal supply; each costs a characterisation and a verify of the set)
# and of the Monte Carlo (-samples 10: the x1 cell of chains_ci.txt, 10
# samples a kind, the sessions tests/montecarlo.test made before),
# and of the corners beyond the nominal one (-corners sample: the kit
# cross-check's reduced-supply corners of the kit's crosscheck sample, no
# PVT corner; tests/pvt.test signs off the committed Liberty of spec
# pvt_sample afresh), without the flip-flop (-flipflop no: its step,
# minutes of bisections, is the full study's, and tests/dff.test verifies
# its committed Liberty) and with the latching window at the planted
# widths alone, both polarities (-latch sample):
# it writes the Liberty samples, reports/figures.tsv and the reports; its
# failed figures are exactly those of the unmet list that it writes; the
# committed samples are what it writes, and the committed figures (of the
# full study, tests/cases/chains.txt, every chosen supply) hold its rows
# with the same names, units, limits and verdicts.
source [file join [file dirname [info script]] common.tcl]

proc ::study_run {} {
    if {![info exists ::study_out]} {
        set ::study_out [makeDirectory study-out]
        set ::study_cli [cibra_cli study -out $::study_out -chains [file join $::cases chains_ci.txt] -supplies lowest -samples 10 -corners sample -flipflop no -latch sample]
    }
    return $::study_cli
}

proc ::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# The committed figures' names that the full study writes and the CI
# sample does not, as glob patterns: the PVT corners, the reduced-supply
# corners of the kit cross-check but the sample's, and at
# the sample's the cells, libraries and netlists it leaves out (kit_median,
# kit_median_abs, kit_pin_error, kit_drive and each Liberty's read).
proc ::fullonly {} {
    set out {}
    foreach c [cibra::study::pvtcorners sky130A] { lappend out pvt.$c.* }
    set x [cibra::kit::get sky130A stdcells crosscheck]
    set s [dict get $x sample]
    foreach c [dict get $x reduced] {
        if {$c ni [dict get $s corners]} {
            lappend out kit_*.$c.* *.read_liberty.cibra_*_$c.warnings
            continue
        }
        foreach m [cibra::kit::modelsets sky130A] {
            if {$m ni [dict get $s models]} { lappend out kit_*.$m.*.$c.* *.read_liberty.cibra_*_${m}_$c.warnings }
        }
        foreach cell [dict get $x cells] {
            if {$cell ni [dict get $s cells]} { lappend out kit_*.$cell.$c.* }
        }
        foreach src {plain extracted} {
            if {$src ni [dict get $s sources]} { lappend out kit_*.$src.*.$c.* *.read_liberty.cibra_${src}_*_$c.warnings }
        }
    }
    return $out
}

# The corners of the lower supplies the committed figures chose
# (supply.chosen.N), highest first.
proc ::chosencorners {} {
    set out {}
    foreach r [cibra::figures::fromfile [file join $::cibra::root reports figures.tsv]] {
        if {[string match supply.chosen.* [lindex $r 0]]} { lappend out [cibra::kit::cornername sky130A tt 25 [lindex $r 1]] }
    }
    return $out
}

test study-1 {the study exits 0: no failed figure outside the unmet list; progress lines as it works} -body {
    lassign [study_run] code out
    list $code [regexp {progress study 1/\d+} $out] [regexp {progress study (\d+)/\1} $out]
} -result {0 1 1}

test study-2 {it writes the Liberty sample, the figures and the reports} -body {
    study_run
    lsort [glob -tails -directory $::study_out liberty/* reports/*]
} -result [lsort [list liberty/cibra_tt_025C_1v80.lib liberty/cibra_[lindex [chosencorners] end].lib reports/pvt.md reports/cells.md reports/figures.tsv reports/kit.md reports/kit_worst.png reports/latch.md reports/liberty.md reports/mc_mismatch.png reports/mc_process.png reports/method_a.png reports/method_b.png reports/method_c.png reports/method_d.png reports/methods.md reports/montecarlo.md reports/run.md reports/set.md reports/sta_adder3.md reports/supply.md reports/supply_delay.png reports/supply_k.png reports/supply_leakage.png reports/supply_margin.png reports/supply_qcrit.png]]

test study-3 {the committed Liberty samples are the study's, byte for byte: the nominal one and the lowest chosen supply's} -body {
    study_run
    lmap c [list tt_025C_1v80 [lindex [chosencorners] end]] {
        string equal [slurp $::study_out/liberty/cibra_$c.lib] [slurp [file join $::cibra::root liberty cibra_$c.lib]]
    }
} -result {1 1}

test study-11 {the full study's Liberty at each PVT corner is committed} -body {
    lmap c [cibra::study::pvtcorners sky130A] {file exists [file join $::cibra::root liberty cibra_$c.lib]}
} -result {1 1 1 1}

test study-10 {the study's sweep chooses the committed lower supplies; each has its committed Liberty, at least two below the nominal supply} -body {
    study_run
    set fresh [lmap r [cibra::figures::fromfile $::study_out/reports/figures.tsv] {
        expr {[string match supply.chosen.* [lindex $r 0]] ? [lindex $r 1] : [continue]}
    }]
    set committed [lmap c [chosencorners] {lindex [split $c _] end}]
    list [expr {[lmap v $fresh {cibra::supply::label sky130A $v}] eq $committed}] [expr {[llength $committed] >= 2}] \
        [lmap c [chosencorners] {file exists [file join $::cibra::root liberty cibra_$c.lib]}]
} -result [list 1 1 [lmap c [chosencorners] {expr 1}]]

# The chains of a list as figure prefixes: chain.KIND.SIZE.in (the adder's
# line aside).
proc ::chainprefixes {file} {
    lmap c [cibra::study::chains $file] {
        if {[dict get $c kind] eq "adder"} continue
        string cat chain. [cibra::chainreport::kindlabel [dict get $c kind]] . [dict get $c size] .in
    }
}

# The adder's scope in a chain list.
proc ::adderscope {file} {
    foreach c [cibra::study::chains $file] {
        if {[dict get $c kind] eq "adder"} { return [dict get $c scope] }
    }
    return {}
}

# The prefixes of the adder's figures that scope all writes and doc does
# not: the other vectors' (adder.vLABEL.) and the critical charges of the
# nets off Table 7's path.
proc ::adderonly {} {
    set net [cibra::adder::netlist [cibra::kit::default] [file join $::cases cibra_adder3.sp] cibra_adder3]
    set out [list adder.v]
    foreach n [cibra::adder::nets $net] {
        if {$n ni $cibra::adder::path} { lappend out adder.qcrit.$n. }
    }
    return $out
}

test study-4 {failed figures are exactly the ones of the unmet list that the run writes; every listed figure is the full study's} -body {
    study_run
    set failed {}
    set names {}
    foreach r [cibra::figures::fromfile $::study_out/reports/figures.tsv] {
        lappend names [lindex $r 0]
        if {[lindex $r 4] eq "FAIL"} { lappend failed [lindex $r 0] }
    }
    set listed [lmap f [cibra::unmet::figures] {expr {$f in $names ? $f : [continue]}}]
    set committed [lmap r [cibra::figures::fromfile [file join $::cibra::root reports figures.tsv]] {lindex $r 0}]
    set stray [lmap f [cibra::unmet::figures] {expr {$f in $committed ? [continue] : $f}}]
    expr {[lsort $failed] eq [lsort $listed] && ![llength $stray] ? "same" : "failed: $failed; listed: $listed; listed but not written: $stray"}
} -result same

test study-5 {the committed figures have the study's names, units, limits and verdicts; the rest are the full study's other chains} -body {
    study_run
    set fresh [cibra::figures::fromfile $::study_out/reports/figures.tsv]
    set sample [chainprefixes [file join $::cases chains_ci.txt]]
    set others [lmap p [chainprefixes [file join $::cases chains.txt]] {expr {$p in $sample ? [continue] : $p}}]
    # The method comparison's rows of those chains: method.M.KIND.SIZE.in..
    lappend others {*}[lmap p $others {string cat method.? [string range $p [string length chain] end]}]
    if {[adderscope [file join $::cases chains_ci.txt]] eq "doc" && [adderscope [file join $::cases chains.txt]] eq "all"} {
        lappend others {*}[adderonly]
    }
    # The Monte Carlo of the cells the CI chain list lacks (it runs the x1
    # cell only, at 10 samples: the same names).
    set cisizes [lmap c [cibra::study::Mccells [cibra::study::chains [file join $::cases chains_ci.txt]]] {dict get $c size}]
    foreach c [cibra::study::Mccells [cibra::study::chains [file join $::cases chains.txt]]] {
        if {[dict get $c size] in $cisizes} continue
        foreach k {nominal process mismatch} {
            lappend others mc.$k.load1.[dict get $c size]. mc.$k.load3.[dict get $c size]. mc.$k.[dict get $c cell].
        }
    }
    # The lower supplies the CI study does not sign off (all but the lowest):
    # their Liberty's rows, their k and the CI chains' rows there.
    foreach c [lrange [chosencorners] 0 end-1] {
        lappend others supply.$c. k.sky130A.$c
        set label [cibra::supply::label sky130A [dict get [cibra::kit::corner $c sky130A] vdd]]
        foreach p $sample { lappend others $p?.$label. }
    }
    # At the lowest the CI sample strikes its chains with the input at 0 only.
    set label [cibra::supply::label sky130A [dict get [cibra::kit::corner [lindex [chosencorners] end] sky130A] vdd]]
    foreach p $sample { lappend others ${p}1.$label. }
    # The flip-flop's step (-flipflop no: tests/dff.test verifies its Liberty).
    lappend others {*}[cibra::study::dffprefixes]
    # The latching window's widths the CI sample leaves out (-latch sample).
    lappend others {*}[cibra::study::latchonly]
    # The rows other producers write (cibra::study::kept: the benchmarks',
    # the second kit's script's) are not the study's; the other chains',
    # supplies' and corners' rows (fullonly) the full study's only.
    set committed [lmap r [cibra::figures::fromfile [file join $::cibra::root reports figures.tsv]] {
        set kept 0
        foreach p [concat {*}[dict values $cibra::study::kept]] { if {[string match $p* [lindex $r 0]]} { set kept 1 } }
        if {$kept} continue
        set other 0
        foreach p $others { if {[string match $p* [lindex $r 0]]} { set other 1 } }
        foreach p [fullonly] { if {[string match $p [lindex $r 0]]} { set other 1 } }
        if {$other} continue
        set r
    }]
    set key {r {list [lindex $r 0] [lindex $r 2] [lindex $r 3] [lindex $r 4]}}
    expr {[lmap r $fresh {apply $key $r}] eq [lmap r $committed {apply $key $r}]}
} -result 1

test study-9 {the chain lists: the full study's 9 chains and the adder's scope all, the CI sample within them and the adder's scope doc; a bad line is bad input} -body {
    set full [chainprefixes [file join $::cases chains.txt]]
    set ci [chainprefixes [file join $::cases chains_ci.txt]]
    list [llength $full] [llength [lmap p $ci {expr {$p in $full ? $p : [continue]}}]] [llength $ci] \
        [adderscope [file join $::cases chains.txt]] [adderscope [file join $::cases chains_ci.txt]] \
        [cibra_error {cibra::study::chains [makeFile "load2 x1 cibra_inv_1 - tau_beta_1\n" c1.txt]}] \
        [cibra_error {cibra::study::chains [makeFile "adder x1 cibra_adder3 some tau_beta_1\n" c2.txt]}]
} -result [list 9 1 1 all doc [list BADVALUE "BADVALUE: [file join [temporaryDirectory] c1.txt] line 1: chain kind \"load2\" is not one of load1, load3, unbalanced, adder"] \
    [list BADVALUE "BADVALUE: [file join [temporaryDirectory] c2.txt] line 1: the adder's scope \"some\" is neither doc nor all"]]

# The chains of a list that the lower supplies run: KIND.SIZE each.
proc ::study_supplychains {file} {
    set keep [lmap c [cibra::study::chains $cibra::study::supplychainsfile] {cibra::study::Chainkey $c}]
    lmap c [cibra::study::chains $file] {
        expr {[cibra::study::Chainkey $c] in $keep ? "[dict get $c kind].[dict get $c size]" : [continue]}
    }
}

test study-11 {the chains of the lower supplies: of the study's list those chains_supply.txt holds (the full list: the three x1 chains; the CI sample: its Load3 x1 chain); a chain's figures there carry the supply, at the default corner none} -body {
    list [study_supplychains [file join $::cases chains.txt]] [study_supplychains [file join $::cases chains_ci.txt]] \
        [cibra::chainreport::cornerlabel sky130A tt_025C_1v80] [cibra::chainreport::cornerlabel sky130A tt_025C_0v55] \
        [cibra::chainreport::cornerlabel sky130A ss_n40C_1v60]
} -result {{load1.x1 load3.x1 unbalanced.x1} load3.x1 {} 0v55 ss_n40C_1v60}

test study-6 {every gated figure is PASS or FAIL with a numeric limit; reported ones carry none} -body {
    study_run
    set bad {}
    foreach r [cibra::figures::fromfile $::study_out/reports/figures.tsv] {
        lassign $r f v u l verdict
        if {$verdict eq "REPORTED" && $l ne "-"} { lappend bad $f }
        if {$verdict in {PASS FAIL} && ![string is double -strict $l]} { lappend bad $f }
        if {$verdict ni {PASS FAIL REPORTED}} { lappend bad $f }
        if {![string is double -strict $v]} { lappend bad $f }
    }
    set bad
} -result {}

test study-7 {rows are sorted by figure name} -body {
    study_run
    set names [lmap r [cibra::figures::fromfile $::study_out/reports/figures.tsv] {lindex $r 0}]
    expr {$names eq [lsort $names]}
} -result 1

test study-8 {an unknown kit is nokit, exit 2} -body {
    cibra_cli study -kit nokit -out [makeDirectory study-nokit]
} -result {2 {nokit: nokit
NOKIT: nokit: nokit}}

test figures-1 {a figure just past its limit fails, just inside passes, each kind} -setup {
    cibra::figures::reset
} -body {
    list [cibra::figures::add a.max1 0.1 ratio 0.1 max] [cibra::figures::add a.max2 0.1000001 ratio 0.1 max] \
        [cibra::figures::add a.min1 0.98 ratio 0.98 min] [cibra::figures::add a.min2 0.9799999 ratio 0.98 min] \
        [cibra::figures::add a.eq1 0 count 0 eq] [cibra::figures::add a.eq2 1 count 0 eq] \
        [cibra::figures::add a.abs1 -0.1 ratio 0.1 abs] [cibra::figures::add a.abs2 -0.1000001 ratio 0.1 abs] \
        [cibra::figures::add a.abs3 0.1 ratio 0.1 abs] [cibra::figures::add a.abs4 0.1000001 ratio 0.1 abs] \
        [cibra::figures::add a.rep 5 s - report]
} -cleanup {
    cibra::figures::reset
} -result {PASS FAIL PASS FAIL PASS FAIL PASS FAIL PASS FAIL REPORTED}

test figures-2 {a figure reported twice is an error} -setup {
    cibra::figures::reset
} -body {
    cibra::figures::add b.x 1 s - report
    cibra_error {cibra::figures::add b.x 2 s - report}
} -cleanup {
    cibra::figures::reset
} -result {BADVALUE {BADVALUE: figure b.x reported twice}}

test unmet-1 {the unmet list names its figures from its data file} -body {
    set f [makeFile "id\tfeature\tfigures\tstatement\tstate\n1\tx\tkit_median.a.b kit_median.c.d\ts\tt\n2\tfeature\t\ts\tt" unmet.tsv]
    list [cibra::unmet::figures [cibra::unmet::rows $f]] [llength [cibra::unmet::rows $f]]
} -result {{kit_median.a.b kit_median.c.d} 2}

test unmet-2 {a bad unmet file is bad input: its header, a row of the wrong width} -body {
    list [cibra_error {cibra::unmet::rows [makeFile "id\tfeature\n" u1.tsv]}] \
        [cibra_error {cibra::unmet::rows [makeFile "id\tfeature\tfigures\tstatement\tstate\n1\tx\n" u2.tsv]}]
} -result [list [list BADVALUE "BADVALUE: [file join [temporaryDirectory] u1.tsv] does not start with the header \"id, feature, figures, statement, state\" (tab-separated)"] \
    [list BADVALUE "BADVALUE: [file join [temporaryDirectory] u2.tsv] line 2: 2 fields, not 5"]]

test unmet-3 {the committed UNMET.md is the page unmet.tsv makes} -body {
    set fh [open [file join $::cibra::root UNMET.md]]; set md [read $fh]; close $fh
    expr {$md eq [cibra::unmet::markdown [cibra::unmet::rows]]}
} -result 1

test cells-list-1 {the drawn cell list: every cell with its netlist; a match names its reference} -body {
    lmap c [cibra::study::cells] {list [dict get $c cell] [file tail [dict get $c netlist]] [dict get $c matches]}
} -result {{cibra_inv_1 cibra_inv_1.sp {}} {cibra_inv_2 cibra_inv_2.sp {}} {cibra_inv_6 cibra_inv_6.sp {}} {cibra_inv_1p2 cibra_inv_1p2.sp {}} {cibra_nand2_1 cibra_nand2_1.sp cibra_inv_1} {cibra_nor2_1 cibra_nor2_1.sp cibra_inv_1} {cibra_buf_1 cibra_buf_1.sp cibra_inv_1}}

test cells-list-2 {a bad line, a match to a cell not listed, an empty list: bad input} -body {
    list [cibra_error {cibra::study::cells [makeFile "a b\n" l1.txt]}] \
        [cibra_error {cibra::study::cells [makeFile "a matches z\n" l2.txt]}] \
        [cibra_error {cibra::study::cells [makeFile "# none\n" l3.txt]}]
} -result [list [list BADVALUE "BADVALUE: [file join [temporaryDirectory] l1.txt] line 1: \"a b\" is neither CELL nor CELL matches CELL2"] \
    [list BADVALUE "BADVALUE: [file join [temporaryDirectory] l2.txt]: a matches z, which the list lacks"] \
    [list BADVALUE "BADVALUE: [file join [temporaryDirectory] l3.txt] lists no cell"]]

test figures-3 {figures speak the field's units: SI in, ps fF fC uA nW out, the verdict taken in SI} -setup {
    cibra::figures::reset
} -body {
    cibra::figures::add u.t 1.5e-12 s 2e-12 max
    cibra::figures::add u.c 2e-15 F - report
    cibra::figures::add u.q 5.3e-14 C - report
    cibra::figures::add u.i 1.566e-4 A - report
    cibra::figures::add u.p 3.8e-10 W - report
    cibra::figures::add u.r 0.5 ratio 1 max
    lmap r [cibra::figures::rows] {lrange $r 1 4}
} -cleanup {
    cibra::figures::reset
} -result {{2 fF - REPORTED} {156.6 uA - REPORTED} {0.38 nW - REPORTED} {53 fC - REPORTED} {0.5 ratio 1 PASS} {1.5 ps 2 PASS}}

cleanupTests
