# supply.test -- the reduced supplies: corner names from their parts, the
# swept supplies, the grid of a reduced supply, the DC noise margin and its
# gate, the rule that chooses the lower supplies (each limit just inside
# and just past), a request below the lowest working supply refused with
# its measured margin, and the planted faults caught on the committed
# Liberty of the lowest chosen supply.  The sweep itself, the Liberty of
# the lowest chosen supply and its sign-off run in study.test (the CI
# study signs off that supply only: -supplies lowest).
source [file join [file dirname [info script]] common.tcl]

proc ::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# The committed Liberty of the lowest chosen supply (reports/figures.tsv
# supply.chosen.N, the last).
proc ::lowestlib {} {
    set v {}
    foreach r [cibra::figures::fromfile [file join $::cibra::root reports figures.tsv]] {
        if {[string match supply.chosen.* [lindex $r 0]]} { set v [lindex $r 1] }
    }
    set corner [cibra::kit::cornername sky130A tt 25 $v]
    return [file join $::cibra::root liberty cibra_$corner.lib]
}

test supply-corner-1 {a corner is named from its parts as the kit names them, and parsed back} -body {
    list [cibra::kit::cornername sky130A tt 25 0.55] [cibra::kit::cornername sky130A ss -40 1.6] \
        [cibra::kit::cornername sky130A ff 100 1.95] [cibra::kit::cornername {} tt 25 1.8] \
        [cibra_error {cibra::kit::cornername sky130A tt 25 0.25}] [cibra_error {cibra::kit::cornername nokit tt 25 1.8}]
} -result {tt_025C_0v55 ss_n40C_1v60 ff_100C_1v95 tt_025C_1v80 {BADCORNER {BADCORNER: corner "tt_025C_0v25": supply 0.25 V lies outside the 0.3 to 1.95 V the devices of kit sky130A are rated for}} {NOKIT {NOKIT: nokit: nokit}}}

test supply-sweep-1 {the swept supplies: vdd_nominal down to the kit's lowest rated supply by supply_step, a count} -body {
    set s [cibra::supply::supplies sky130A]
    list [llength $s] [lindex $s 0] [lindex $s 1] [lindex $s end] [cibra::supply::label sky130A 0.55]
} -result {31 1.8 1.75 0.3 0v55}

# The committed figures: figure -> {value unit}.
proc ::committed {} {
    set out [dict create]
    foreach r [cibra::figures::fromfile [file join $::cibra::root reports figures.tsv]] {
        dict set out [lindex $r 0] [lrange $r 1 2]
    }
    return $out
}

test supply-sweep-2 {the sweep against the Liberty, each made in its own session: at the nominal supply each cell's worst delay at the sweep's point is its table value there (5 % or 2 ps), and at every chosen supply its leakage the Liberty's cell_leakage_power (5 %)} -body {
    set f [committed]
    set bad {}
    set n 0
    set corners [list tt_025C_1v80]
    dict for {k v} $f { if {[string match supply.chosen.* $k]} { lappend corners [cibra::kit::cornername sky130A tt 25 [lindex $v 0]] } }
    foreach corner $corners {
        set lib [cibra::liberty::library [file join $::cibra::root liberty cibra_$corner.lib]]
        set tpl [cibra::liberty::templates $lib]
        set label [lindex [split $corner _] end]
        foreach c [cibra::liberty::children $lib cell] {
            set cell [lindex [dict get $c args] 0]
            set leak [expr {[cibra::liberty::attr $c cell_leakage_power] * 1e-9}]
            set swept [expr {[lindex [dict get $f sweep.$cell.$label.leakage] 0] * 1e-9}]
            if {[lindex [cibra::verify::gate $leak $swept 0.05 0] 0] ne "PASS"} { lappend bad "$cell $label leakage $swept $leak" }
            incr n
            if {$corner ne "tt_025C_1v80"} continue
            lassign [cibra::spec::get supply_point] si li
            set worst 0
            foreach arc [cibra::liberty::arcs $c $tpl] {
                foreach q {cell_rise cell_fall} {
                    set worst [expr {max($worst, [lindex [dict get $arc tables $q values] $si $li] * 1e-9)}]
                }
            }
            set swept [expr {[lindex [dict get $f sweep.$cell.$label.delay] 0] * 1e-12}]
            if {[lindex [cibra::verify::gate $worst $swept] 0] ne "PASS"} { lappend bad "$cell delay $swept $worst" }
            incr n
        }
    }
    list $n $bad
} -result {35 {}}

test supply-grid-1 {a reduced corner's reference is the nominal supply; the kit's own corners and the nominal one have none} -body {
    list [cibra::char::reference sky130A tt_025C_0v55] [cibra::char::reference sky130A tt_025C_1v80] \
        [cibra::char::reference sky130A ss_n40C_1v60] [cibra::char::reference sky130A ff_n40C_1v95] \
        [cibra::char::reference sky130A tt_025C_1v90]
} -result {tt_025C_1v80 {} {} {} {}}

test supply-grid-2 {a reduced supply's grid: max_transition stretched by the drive's time against the reference, two digits, 11 points; the loads stay the nominal ones; no stretch, the nominal grid} -body {
    set nominal [cibra::char::grid 156.634e-6 1.8]
    # Drive 100 times weaker at half the supply: the time C x VDD / I 50 times longer.
    lassign [cibra::char::grid 1.56634e-6 0.9 {156.634e-6 1.8}] slews loads
    list [llength $slews] [llength $loads] [format %.4g [lindex $slews end]] [format %.4g [lindex $slews 0]] \
        [format %.4g [lindex $loads end]] [format %.4g [lindex [lindex $nominal 1] end]] \
        [expr {[cibra::char::grid 200e-6 1.8 {156.634e-6 1.8}] eq [cibra::char::grid 200e-6 1.8]}]
} -result {11 11 2.5e-08 5e-10 4.4e-14 4.4e-14 1}

# A margin dict as cibra::margin::collect makes it before Judge.
proc ::curve {gain} { dict create from A to Y sides {} sense negative_unate gain $gain }

test supply-margin-1 {the margins of a curve: NMH = VOH - VIH, NML = VIL - VOL (the output at the unit-gain points), for either sense; no unit-gain point or a gain under 1 is 0} -body {
    set inv [cibra::margin::Judge [curve 12] negative_unate 0.75 1.0 1.75 0.07]
    set buf [cibra::margin::Judge [curve 20] positive_unate 0.8 0.95 0.02 1.78]
    set flat [cibra::margin::Judge [curve 0.99] negative_unate {} {} {} {}]
    list [dict get $inv nmh] [dict get $inv nml] [dict get $inv margin] \
        [dict get $buf nmh] [dict get $buf nml] [dict get $buf margin] [dict get $flat margin] \
        [dict get [cibra::margin::worst [list $inv $buf $flat]] gain]
} -match tolerance -result {{0.75 0.68 0.68 0.83 0.78 0.78 0 0.99} 1e-9}

test supply-margin-2 {the gate: a margin of 10 % of VDD works, just under it is LOWSUPPLY naming the cell, corner, arc and margins} -body {
    set at [cibra::margin::Judge [curve 9] negative_unate 0.3 0.4 0.4500001 0.05]
    set under [cibra::margin::Judge [curve 9] negative_unate 0.3 0.4 0.4499999 0.05]
    list [llength [cibra::margin::check c tt_025C_0v50 0.5 [list $at]]] \
        [cibra_error {cibra::margin::check c tt_025C_0v50 0.5 [list $at $under]}] \
        [cibra_error {cibra::margin::check c tt_025C_0v50 0.5 [list [cibra::margin::Judge [curve 0.5] negative_unate {} {} {} {}]]}]
} -result {1 {LOWSUPPLY {LOWSUPPLY: c at tt_025C_0v50 works no more: its DC noise margin is 10 % of VDD (0.5 V), under the specification's 10 % (supply_margin_min); A -> Y: NMH 0.05 V, NML 0.25 V (VIL 0.3, VIH 0.4, VOL 0.05, VOH 0.45 V)}} {LOWSUPPLY {LOWSUPPLY: c at tt_025C_0v50 works no more: its DC noise margin is 0 % of VDD (0.5 V), under the specification's 10 % (supply_margin_min); A -> Y: the transfer curve's gain peaks at 0.5, under 1: no level is regenerated}}}

# A planted sweep of one cell: rows {vdd delay margin grows} highest
# first, the delay that of its one arc's both edges (s).
proc ::plantsweep {rows} {
    set supplies {}
    foreach r $rows {
        lassign $r v d m g
        set mg [dict create from A to Y sides {} sense negative_unate gain 9 vil {} vih {} voh {} vol {} nmh $m nml $m margin $m]
        lappend supplies [dict create vdd $v leakage 1e-12 idrive 1e-6 levels 1 margins [list $mg] margin $m \
            delays [dict create A_to_Y [dict create cell_rise $d cell_fall $d]] delay $d grows $g \
            works [expr {$m >= [cibra::spec::get supply_margin_min] * $v}]]
    }
    return [list [dict create cell c slew 1e-10 load 1e-15 supplies $supplies]]
}

test supply-rule-1 {the rule: the highest supply at 2 and 4 times the nominal delay (exactly 2 is chosen), the lowest where every cell works and its delays grow with slew} -body {
    set c [cibra::supply::choose [plantsweep {{1.8 10 0.5 1} {1.5 19.999 0.5 1} {1.2 20 0.4 1} {1.0 39.999 0.3 1} {0.8 40 0.2 1} {0.5 80 0.0500001 1} {0.4 160 0.0399999 1}}]]
    list [dict get $c chosen] [dict get $c byratio] [dict get $c lowest] [dict get $c timed]
} -result {{1.2 0.8 0.5} {2 1.2 4 0.8} 0.5 0.5}

test supply-rule-2 {a margin just under 10 % of VDD ends the working supplies; a delay that falls with slew ends the chosen ones above it; a ratio no such supply reaches is BADVALUE} -body {
    set c [cibra::supply::choose [plantsweep {{1.8 10 0.5 1} {1.2 20 0.4 1} {0.8 40 0.2 1} {0.5 80 0.0499999 1}}]]
    set g [cibra::supply::choose [plantsweep {{1.8 10 0.5 1} {1.2 20 0.4 1} {0.8 40 0.2 1} {0.6 80 0.3 0}}]]
    list [dict get $c lowest] [dict get $c chosen] [dict get $g lowest] [dict get $g chosen] \
        [string match "at 0.6 V the delay of an arc of c *" [cibra::supply::why [dict get $g untimed] 1]] \
        [cibra_error {cibra::supply::choose [plantsweep {{1.8 10 0.5 1} {1.2 20 0.4 1} {0.8 39 0.2 1} {0.6 80 0.01 1}}]}]
} -result {0.8 {1.2 0.8} 0.6 {1.2 0.8} 1 {BADVALUE {BADVALUE: no supply down to 0.8 V slows the cell set by 4 times}}}

test supply-rule-3 {the sweep's figures: delay, margin over VDD and leakage per cell and supply} -body {
    lmap r [cibra::supply::figures [plantsweep {{1.8 1e-11 0.5 1} {0.55 8e-11 0.2 1}}] sky130A] {lrange $r 0 2}
} -result {{sweep.c.1v80.delay 1e-11 s} {sweep.c.1v80.margin 0.2777777777777778 ratio} {sweep.c.1v80.leakage 1e-12 W} {sweep.c.0v55.delay 8e-11 s} {sweep.c.0v55.margin 0.36363636363636365 ratio} {sweep.c.0v55.leakage 1e-12 W}}

test supply-refuse-1 {a Liberty below the lowest working supply is refused with the margin measured there (one DC session), exit 2} -body {
    set out [file join [temporaryDirectory] low.lib]
    lassign [cibra_cli liberty [file join $::cases cibra_inv_1.sp] -cell cibra_inv_1 -corner tt_025C_0v35 -o $out] code text
    list $code [regexp {LOWSUPPLY: cibra_inv_1 at tt_025C_0v35 works no more: its DC noise margin is [0-9.]+ % of VDD \(0.35 V\), under the specification's 10 % \(supply_margin_min\); A -> Y: NMH [-0-9.e]+ V} $text] [file exists $out]
} -result {2 1 0}

test supply-monotone-1 {with the rows' input_net_transition, a transition may fall with load where it is shorter than the row's slew (a hair shorter passes, a hair longer fails); a delay may not} -body {
    set arc [dict create from A to Y]
    set good [dict create cell_rise {{1 2 3} {2 3 4}} cell_fall {{1 2 3} {2 3 4}} \
        rise_transition {{1 2 3} {2 3 4}} fall_transition {{1 2 3} {2 3 4}}]
    set tr [dict replace $good rise_transition {{1 2 3} {4 3.5 5}}]
    set dl [dict replace $good cell_fall {{1 2 3} {4 3.5 5}}]
    list [cibra_error {cibra::char::Monotone c $arc $tr /r {1 3.5000001}}] \
        [cibra_error {cibra::char::Monotone c $arc $tr /r {1 3.4999999}}] \
        [cibra_error {cibra::char::Monotone c $arc $dl /r {1 100}}]
} -result {{OK {}} {NOTMONOTONE {NOTMONOTONE: c A_to_Y rise_transition falls with load at s1 l1: 3.5 s after 4 s at l0 (run folder /r)}} {NOTMONOTONE {NOTMONOTONE: c A_to_Y cell_fall falls with load at s1 l1: 3.5 s after 4 s at l0 (run folder /r)}}}

test supply-study-1 {cibra study with a -supplies that is neither all nor lowest is bad input, before any run} -body {
    cibra_cli study -supplies some -out [makeDirectory study-supplies]
} -result {2 {BADVALUE: -supplies some is neither all nor lowest}}

test supply-plot-1 {the sweep's plots: delay, noise margin and leakage against supply, each a PNG under 100 kB} -body {
    lmap q {delay margin leakage} {
        set png [file join $::cibra::root reports supply_$q.png]
        set fh [open $png rb]; set head [read $fh 8]; close $fh
        list [expr {$head eq "\x89PNG\r\n\x1a\n"}] [expr {[file size $png] < 100000}]
    }
} -result {{1 1} {1 1} {1 1}}

# ---- the planted faults on the lowest chosen supply's Liberty ----------------

# The lowest Liberty's text cut to the header and one cell with strings of
# its group replaced; written to NAME.lib.
proc ::plantlow {name cell map} {
    set text [slurp [lowestlib]]
    set start [string first "    cell (\"" $text]
    set from [string first "    cell (\"$cell\")" $text]
    set to [string first "\n    cell (\"" $text [expr {$from + 1}]]
    if {$to < 0} { set to [string last "\n\}" $text] }
    set body [string range $text $from $to]
    set new [string map $map $body]
    if {$map ne "" && $new eq $body} { error "planted fault $name changed nothing" }
    set f [makeFile {} $name.lib]
    set fh [open $f w]; puts -nonewline $fh "[string range $text 0 [expr {$start - 1}]]$new\}\n"; close $fh
    return $f
}

proc ::lowfails {out} {
    set rows {}
    foreach line [split $out \n] {
        if {[llength $line] == 8 && [lindex $line 7] eq "FAIL"} { lappend rows "[lindex $line 0] [lindex $line 1] [lindex $line 2]" }
    }
    return [lsort $rows]
}

test supply-fault-0 {the lowest chosen supply's Liberty of cibra_inv_1 holds every entry: the faults below are its own} -body {
    lassign [cibra_cli verify [plantlow low_inv cibra_inv_1 {}] -netlist $::cases] code out
    list $code [lowfails $out] [regexp {tt_025C_0v[0-9]+} [slurp [lowestlib]]]
} -result {0 {} 1}

test supply-fault-1 {rise and fall swapped on cibra_inv_1 at the lowest supply: caught on cell_rise and cell_fall} -body {
    lassign [cibra_cli verify [plantlow low_swap cibra_inv_1 {cell_rise ( cell_fall ( cell_fall ( cell_rise (}] -netlist $::cases] code out
    list $code [lowfails $out]
} -result {1 {{cibra_inv_1 A_to_Y cell_fall} {cibra_inv_1 A_to_Y cell_rise}}}

test supply-fault-2 {the inverter's arc written positive_unate at the lowest supply: caught on timing_sense} -body {
    lassign [cibra_cli verify [plantlow low_sense cibra_inv_1 {negative_unate positive_unate}] -netlist $::cases] code out
    list $code [lowfails $out]
} -result {1 {{cibra_inv_1 A_to_Y timing_sense}}}

test supply-fault-3 {a rise_capacitance off by 1000 at the lowest supply is caught} -body {
    regexp {rise_capacitance : ([0-9.]+);} [slurp [plantlow low_probe cibra_inv_1 {}]] -> v
    lassign [cibra_cli verify [plantlow low_unit cibra_inv_1 [list "rise_capacitance : $v;" "rise_capacitance : [format %.7f [expr {$v * 1000}]];"]] -netlist $::cases] code out
    list $code [lowfails $out]
} -result {1 {{cibra_inv_1 A rise_capacitance}}}

test supply-fault-4 {NMOS length doubled in the inverter at the lowest supply: caught on cell_fall, not by a simulator error} -body {
    set dir [makeDirectory low_longn]
    set text [regsub {(XMN [^\n]*) l=0.15} [slurp [file join $::cases cibra_inv_1.sp]] {\1 l=0.30}]
    set fh [open [file join $dir cibra_inv_1.sp] w]; puts -nonewline $fh $text; close $fh
    lassign [cibra_cli verify [plantlow low_inv2 cibra_inv_1 {}] -netlist $dir] code out
    list $code [expr {"cibra_inv_1 A_to_Y cell_fall" in [lowfails $out]}] [regexp {MEASFAIL|RUNFAIL} $out]
} -result {1 1 0}

cleanupTests
