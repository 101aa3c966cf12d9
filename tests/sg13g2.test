# sg13g2.test -- the second kit, ihp-sg13g2: its facts (corner grammar and
# bounds, pins without wells, device minima in metres, nominal supply), the
# kit's .spiceinit in each run folder and in the run's key, the committed
# Liberty of the drawn set (liberty/cibra_sg13g2_typ_1p20V_25C.lib) against
# transistor runs with a planted fault, its reading by OpenSTA, and the kit
# cross-check of sg13g2_inv_1 with a planted fault.
source [file join [file dirname [info script]] common.tcl]

set ::sg13g2_kit ihp-sg13g2
set ::sg13g2_cases [file join $::cases sg13g2]
set ::sg13g2_lib [file join $::cibra::root liberty cibra_sg13g2_typ_1p20V_25C.lib]

test sg13g2-corner-1 {the kit's corner names parsed: process, temperature (m below 0 C), supply} -body {
    lmap c {typ_1p20V_25C fast_1p32V_m40C slow_1p08V_125C} {
        dict values [dict remove [cibra::kit::corner $c $::sg13g2_kit] name]
    }
} -result {{typ 25 1.2} {fast -40 1.32} {slow 125 1.08}}

test sg13g2-corner-2 {corner names made from their parts, as the kit writes them} -body {
    list [cibra::kit::cornername $::sg13g2_kit typ 25 1.2] [cibra::kit::cornername $::sg13g2_kit fast -40 1.65] \
        [cibra::kit::cornername sky130A tt 25 1.8] [cibra::kit::cornername sky130A ss -40 1.6]
} -result {typ_1p20V_25C fast_1p65V_m40C tt_025C_1v80 ss_n40C_1v60}

test sg13g2-corner-3 {bounds: 1.65 V is the kit's highest supply, 1.66 V is not; 125 C is, 126 C not; a sky130A name is not this kit's} -body {
    list [dict get [cibra::kit::corner fast_1p65V_m40C $::sg13g2_kit] vdd] \
        [cibra_error {cibra::kit::corner fast_1p66V_m40C $::sg13g2_kit}] \
        [cibra_error {cibra::kit::corner slow_1p08V_126C $::sg13g2_kit}] \
        [lindex [cibra_error {cibra::kit::corner tt_025C_1v80 $::sg13g2_kit}] 0]
} -result {1.65 {BADCORNER {BADCORNER: corner "fast_1p66V_m40C": supply 1.66 V lies outside the 0.3 to 1.65 V the devices of kit ihp-sg13g2 are rated for}} {BADTEMP {BADTEMP: corner "slow_1p08V_126C": temperature 126 C lies outside -40 to 125 C}} BADCORNER}

test sg13g2-corner-4 {process letters to the library's sections} -body {
    lmap p {typ slow fast} { lindex [cibra::kit::modellines $::sg13g2_kit $p] end }
} -result {mos_tt mos_ss mos_ff}

test sg13g2-kit-1 {the nominal supply comes from the kit file; sky130A's is the statement's (spec vdd_nominal)} -body {
    list [cibra::kit::vddnominal $::sg13g2_kit] [expr {[cibra::kit::vddnominal sky130A] == [cibra::spec::get vdd_nominal]}] \
        [cibra::kit::default]
} -result {1.2 1 sky130A}

test sg13g2-kit-2 {an unknown kit is still nokit} -body {
    cibra_cli liberty [file join $::sg13g2_cases cibra_inv_1.sp] -cell cibra_inv_1 -kit nokit -o [file join [temporaryDirectory] sg13g2_nokit.lib]
} -match glob -result {2 *nokit: nokit*}

test sg13g2-pins-1 {a cell without well pins: its roles, and its instance with VDD and VSS on the rails} -body {
    set sub [cibra::deck::cell $::sg13g2_kit [file join $::sg13g2_cases cibra_nand2_1.sp] cibra_nand2_1]
    list [dict get $sub roles] [cibra::deck::instance $::sg13g2_kit dut cibra_nand2_1 [dict get $sub pins] {A a B b Y y}]
} -result {{inputs {A B} outputs Y supplies {VDD VSS}} {Xdut a b vdd 0 y cibra_nand2_1}}

test sg13g2-pins-2 {a cell lacking the kit's ground pin is refused} -body {
    cibra_error {cibra::deck::pinroles $::sg13g2_kit {A VDD Y}}
} -result {BADNETLIST {BADNETLIST: cell pins "A VDD Y" lack supply pin VSS}}

test sg13g2-devices-1 {device minima in um from a netlist in metres: 0.15 um passes, 0.14 um is refused} -body {
    set f [makeFile ".subckt sg13g2_narrow A VDD VSS Y\nXMN Y A VSS VSS sg13_lv_nmos w=0.14u l=0.13u\nXMP Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u\n.ends\n" sg13g2_narrow.sp]
    list [dict get [cibra::deck::cell $::sg13g2_kit [file join $::sg13g2_cases cibra_inv_1.sp] cibra_inv_1] name] \
        [cibra_error {cibra::deck::cell $::sg13g2_kit $f sg13g2_narrow}]
} -result [list cibra_inv_1 [list BADNETLIST "BADNETLIST: sg13g2_narrow in [file join [temporaryDirectory] sg13g2_narrow.sp]: device XMN (sg13_lv_nmos) has W = 0.14 um, below the kit's minimum 0.15 um"]]

test sg13g2-area-1 {the area rule on this kit's site: the x1 inverter takes the kit's inv_1 area, 3 sites of 0.48 x 3.78 um} -body {
    dict get [cibra::area::rule $::sg13g2_kit [cibra::deck::subckt [file join $::sg13g2_cases cibra_inv_1.sp] cibra_inv_1]] area
} -match tolerance -result {5.4432 1e-9}

# The runner: a deck that loads the kit's library gets the kit's .spiceinit
# in its folder and in its key; a sky130A deck gets neither.
test sg13g2-runner-1 {the .spiceinit in the run folder and the key; none for sky130A} -body {
    set lines [cibra::kit::modellines $::sg13g2_kit typ]
    set deck "* t\n$lines\n.end\n"
    set control ".control\necho CIBRA_END\n.endc\n"
    set pre [cibra::runner::Preload $deck]
    set plain [string range [sha1::sha1 -hex "$deck\n----\n$control\n----\n[cibra::runner::ModelSig $deck]\n----\n[cibra::runner::Limits]"] 0 11]
    set init [cibra::deck::slurp [cibra::kit::path $::sg13g2_kit libs.tech/ngspice/.spiceinit]]
    set sky "* t\n[cibra::kit::modellines sky130A tt]\n.end\n"
    set skyplain [string range [sha1::sha1 -hex "$sky\n----\n$control\n----\n[cibra::runner::ModelSig $sky]\n----\n[cibra::runner::Limits]"] 0 11]
    list [expr {[dict get $pre text] eq $init}] [dict get $pre env PDK] [expr {[cibra::runner::key $deck $control] ne $plain}] \
        [cibra::runner::Preload $sky] [expr {[cibra::runner::key $sky $control] eq $skyplain}]
} -result {1 ihp-sg13g2 1 {} 1}

# ---- the committed Liberty ----------------------------------------------------

# The committed Liberty cut to its header and one cell, with strings of that
# cell's group replaced (a planted fault); written to NAME.lib.
proc ::sg13g2_planted {name cell map} {
    set fh [open $::sg13g2_lib]; set text [read $fh]; close $fh
    set start [string first "    cell (\"" $text]
    set head [string range $text 0 [expr {$start - 1}]]
    set from [string first "    cell (\"$cell\")" $text]
    set to [string first "\n    cell (\"" $text [expr {$from + 1}]]
    if {$to < 0} { set to [string last "\n\}" $text] }
    set body [string range $text $from $to]
    set new [string map $map $body]
    if {$map ne "" && $new eq $body} { error "planted fault $name changed nothing" }
    set f [makeFile {} $name.lib]
    set fh [open $f w]; puts -nonewline $fh "$head$new\}\n"; close $fh
    return $f
}

# Verify's failing rows as "cell arc entry", sorted.
proc ::sg13g2_fails {out} {
    set rows {}
    foreach line [split $out \n] {
        if {[llength $line] == 8 && [lindex $line 7] eq "FAIL"} {
            lappend rows "[lindex $line 0] [lindex $line 1] [lindex $line 2]"
        }
    }
    return [lsort $rows]
}

test sg13g2-liberty-1 {the committed Liberty holds the drawn set, with pg_pins VDD and VSS and no well pins} -body {
    set lib [cibra::liberty::library $::sg13g2_lib]
    set cells [lmap c [cibra::liberty::children $lib cell] {lindex [dict get $c args] 0}]
    set c [lindex [cibra::liberty::children $lib cell] 0]
    list [lsort $cells] [lmap p [cibra::liberty::children $c pg_pin] {lindex [dict get $p args] 0}]
} -result {{cibra_buf_1 cibra_inv_1 cibra_inv_1p2 cibra_inv_2 cibra_inv_6 cibra_nand2_1 cibra_nor2_1} {VDD VSS}}

test sg13g2-verify-1 {the x1 inverter of the committed Liberty against fresh transistor runs: every entry type within 5 % or 2 ps (leakage by the ground's current less the input's)} -body {
    runs_into [makeDirectory sg13g2_runs]
    lassign [cibra_cli verify [sg13g2_planted sg13g2_inv_alone cibra_inv_1 {}] -netlist $::sg13g2_cases -kit $::sg13g2_kit] code out
    list $code [sg13g2_fails $out] [regexp -all -line { PASS$} $out]
} -cleanup { runs_back } -result {0 {} 12}

test sg13g2-verify-2 {planted: cell_rise and cell_fall swapped on the x1 inverter, caught on those two entries} -body {
    runs_into [makeDirectory sg13g2_runs]
    set bad [sg13g2_planted sg13g2_swap cibra_inv_1 {cell_rise ( cell_fall ( cell_fall ( cell_rise (}]
    lassign [cibra_cli verify $bad -netlist $::sg13g2_cases -kit $::sg13g2_kit] code out
    list $code [lsearch -all -inline -not [sg13g2_fails $out] {* VDD *}]
} -cleanup { runs_back } -result {1 {{cibra_inv_1 A_to_Y cell_fall} {cibra_inv_1 A_to_Y cell_rise}}}

test sg13g2-verify-3 {planted: the x1 inverter's leakage_power with its input high taken twice, caught on leakage_power alone; without the input's gate current in the sum the true Liberty fails too} -body {
    runs_into [makeDirectory sg13g2_runs]
    set fh [open $::sg13g2_lib]; set text [read $fh]; close $fh
    regexp -start [string first {cell ("cibra_inv_1")} $text] {when : "A"; value : ([0-9.e+-]+);} $text -> v
    set bad [sg13g2_planted sg13g2_leak cibra_inv_1 [list "when : \"A\"; value : $v;" "when : \"A\"; value : [expr {$v * 2}];"]]
    lassign [cibra_cli verify $bad -netlist $::sg13g2_cases -kit $::sg13g2_kit] code out
    # The same verify with the ground's current alone (gate_current off).
    set kits $::cibra::kit::kits
    dict set ::cibra::kit::kits $::sg13g2_kit gate_current 0
    try {
        set rows [cibra::verify::verify [sg13g2_planted sg13g2_inv_alone2 cibra_inv_1 {}] $::sg13g2_cases $::sg13g2_kit {}]
    } finally {
        set ::cibra::kit::kits $kits
    }
    set off [lsort [lmap r $rows {expr {[dict get $r verdict] eq "FAIL" ? [dict get $r entry] : [continue]}}]]
    list $code [sg13g2_fails $out] $off
} -cleanup { runs_back } -result {1 {{cibra_inv_1 VDD leakage_power}} {cell_leakage_power leakage_power}}

test sg13g2-read-1 {OpenSTA and Yosys read the committed Liberty with no warning} -body {
    cibra::study::Readcheck $::sg13g2_lib
} -result {{sta.read_liberty.cibra_sg13g2_typ_1p20V_25C.warnings 0 count 0 eq} {yosys.read_liberty.cibra_sg13g2_typ_1p20V_25C.warnings 0 count 0 eq}}

# ---- the kit cross-check --------------------------------------------------------

test sg13g2-kitcheck-1 {sg13g2_inv_1 from the plain netlist at typ_1p20V_25C: every table's median within 25 %} -body {
    runs_into [makeDirectory sg13g2_runs]
    lassign [cibra_cli kitcheck sg13g2_inv_1 -kit $::sg13g2_kit -corner typ_1p20V_25C -netlist plain] code out
    list $code [regexp -all -line {^(cell_rise|cell_fall|rise_transition|fall_transition) .* PASS$} $out]
} -cleanup { runs_back } -result {0 4}

test sg13g2-kitcheck-2 {planted: our cell_rise of sg13g2_inv_1 taken 1.5 times, caught on cell_rise alone} -body {
    runs_into [makeDirectory sg13g2_runs]
    set r [cibra::kitcompare::crosscheck $::sg13g2_kit sg13g2_inv_1 typ_1p20V_25C [makeDirectory sg13g2_kc] plain]
    set lib [dict get $r plain lv typ_1p20V_25C sg13g2_inv_1 lib]
    set fh [open $lib]; set text [read $fh]; close $fh
    # Scale every value row of the cell_rise table by 1.5.
    set start [string first "cell_rise (" $text]
    set end [string first "\}" $text $start]
    set table [string range $text $start $end]
    set scaled [regsub -all {[0-9]+\.[0-9]+} [regsub {index_1[^;]*;\s*index_2[^;]*;} $table {@IDX@}] {[format %.7f [expr {&*1.5}]]}]
    regexp {index_1[^;]*;\s*index_2[^;]*;} $table idx
    set scaled [string map [list @IDX@ $idx] [subst -nobackslashes -novariables $scaled]]
    set bad [makeFile [string replace $text $start $end $scaled] sg13g2_kc_bad.lib]
    set c [cibra::kitcompare::compare $bad sg13g2_inv_1 $::sg13g2_kit typ_1p20V_25C [cibra::spec::get kit_median_plain]]
    list [lsort -stride 2 [dict get $r plain lv typ_1p20V_25C sg13g2_inv_1 verdicts]] [lsort -stride 2 [dict get $c verdicts]]
} -cleanup { runs_back } -result {{cell_fall PASS cell_rise PASS fall_transition PASS rise_transition PASS} {cell_fall PASS cell_rise FAIL fall_transition PASS rise_transition PASS}}

cleanupTests
