# pvt.test -- the set's Liberty at the PVT corners (spec pvt_process): the
# committed Liberty of each corner holds its corner's conditions, a bad
# -corners is bad input, the committed Liberty of the CI sample's corner
# (spec pvt_sample) is signed off afresh as the study signs it off (every
# entry of every cell against transistor runs, OpenSTA's and Yosys's read,
# the adder mapped and timed), and planted faults are caught on it, among
# them a cell characterised at the other end of the temperature range.
# The full study characterises and signs off all four corners (cibra study
# -corners sample, in study.test, characterises none).
source [file join [file dirname [info script]] common.tcl]

proc ::pvt_slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# The committed Liberty of a PVT corner; the CI sample's corner.
proc ::pvt_lib {corner} { file join $::cibra::root liberty cibra_$corner.lib }
proc ::pvt_sample {} { cibra::study::pvtsample sky130A }

test pvt-header-1 {each PVT corner's committed Liberty is at its corner: nominal process, temperature and voltage, its operating conditions the default} -body {
    lmap c [cibra::study::pvtcorners sky130A] {
        set lib [cibra::liberty::library [pvt_lib $c]]
        set k [cibra::kit::corner $c sky130A]
        list [expr {[cibra::liberty::attr $lib nom_temperature] == [dict get $k temp]}] \
            [expr {[cibra::liberty::attr $lib nom_voltage] == [dict get $k vdd]}] \
            [cibra::liberty::attr $lib default_operating_conditions] \
            [llength [cibra::liberty::children $lib cell]]
    }
} -result {{1 1 ss_n40C_1v80 7} {1 1 ss_125C_1v80 7} {1 1 ff_n40C_1v80 7} {1 1 ff_125C_1v80 7}}

test pvt-study-1 {cibra study with a -corners that is neither all nor sample is bad input, before any run} -body {
    cibra_cli study -corners some -out [makeDirectory study-corners]
} -result {2 {BADVALUE: -corners some is neither all nor sample}}

test pvt-signoff-1 {the CI sample corner's committed Liberty signed off afresh as the study does: every gated figure passes, verify covers every cell of the set and each entry type, the figures named pvt.CORNER.} -body {
    set c [pvt_sample]
    set rows [dict get [cibra::study::Supplysignoff [pvt_lib $c] [cibra::study::cells] sky130A $c pvt] rows]
    set bad {}
    set cells {}
    set entries {}
    foreach r $rows {
        lassign $r f v u l kind
        if {![string match pvt.$c.* $f]} { lappend bad "name $f" }
        if {[cibra::gate::bound $v $l $kind $f] eq "FAIL"} { lappend bad $f }
        if {[regexp "^pvt\\.$c\\.(?:verify|internal_power)\\.(\[a-z0-9_\]+)\\.\[^.\]+\\.(\[a-z_\]+)$" $f -> cell entry]} {
            lappend cells $cell
            lappend entries $entry
        }
    }
    list $bad [lsort -unique $cells] [lsort -unique $entries]
} -result {{} {cibra_buf_1 cibra_inv_1 cibra_inv_1p2 cibra_inv_2 cibra_inv_6 cibra_nand2_1 cibra_nor2_1} {cell_fall cell_leakage_power cell_rise fall_capacitance fall_power fall_transition function leakage_power rise_capacitance rise_power rise_transition timing_sense}}

# The sample corner's Liberty cut to its header and one cell, whose group
# is taken from the Liberty of FROM (a corner) with strings replaced;
# written to NAME.lib.
proc ::pvt_plant {name cell map {from {}}} {
    set text [pvt_slurp [pvt_lib [pvt_sample]]]
    set src [expr {$from eq "" ? $text : [pvt_slurp [pvt_lib $from]]}]
    set start [string first "    cell (\"" $text]
    set at [string first "    cell (\"$cell\")" $src]
    set to [string first "\n    cell (\"" $src [expr {$at + 1}]]
    if {$to < 0} { set to [string last "\n\}" $src] }
    set body [string range $src $at $to]
    set new [string map $map $body]
    if {$map ne "" && $new eq $body} { error "planted fault $name changed nothing" }
    set f [makeFile {} $name.lib]
    set fh [open $f w]; puts -nonewline $fh "[string range $text 0 [expr {$start - 1}]]$new\}\n"; close $fh
    return $f
}

# The failing rows of verify's output: {cell arc entry}, sorted.
proc ::pvt_fails {out} {
    set rows {}
    foreach line [split $out \n] {
        if {[llength $line] == 8 && [lindex $line 7] eq "FAIL"} { lappend rows "[lindex $line 0] [lindex $line 1] [lindex $line 2]" }
    }
    return [lsort -unique $rows]
}

test pvt-fault-0 {the CI sample corner's Liberty of cibra_inv_1 holds every entry: the faults below are its own} -body {
    lassign [cibra_cli verify [pvt_plant pvt_inv cibra_inv_1 {}] -netlist $::cases] code out
    list $code [pvt_fails $out] [pvt_sample]
} -result {0 {} ff_125C_1v80}

test pvt-fault-1 {cibra_inv_1 characterised at the other end of the temperature range (its group from the same process's -40 C Liberty) in the 125 C Liberty: caught on its leakage and its delays} -body {
    set cold [cibra::kit::cornername sky130A [lindex [cibra::spec::get pvt_sample] 0] [cibra::spec::get temp_min] [cibra::spec::get vdd_nominal]]
    lassign [cibra_cli verify [pvt_plant pvt_cold cibra_inv_1 {} $cold] -netlist $::cases] code out
    set f [pvt_fails $out]
    list $code [expr {"cibra_inv_1 VPWR cell_leakage_power" in $f}] [expr {"cibra_inv_1 A_to_Y cell_fall" in $f}] \
        [expr {"cibra_inv_1 A_to_Y cell_rise" in $f}] [regexp {MEASFAIL|RUNFAIL} $out]
} -result {1 1 1 1 0}

test pvt-fault-2 {rise and fall swapped on cibra_inv_1 at the CI sample corner: caught on cell_rise and cell_fall} -body {
    lassign [cibra_cli verify [pvt_plant pvt_swap cibra_inv_1 {cell_rise ( cell_fall ( cell_fall ( cell_rise (}] -netlist $::cases] code out
    list $code [pvt_fails $out]
} -result {1 {{cibra_inv_1 A_to_Y cell_fall} {cibra_inv_1 A_to_Y cell_rise}}}

cleanupTests
