# spec.test -- every number of the statement the code uses stands, with its
# sentence, in the spec; each sentence stands verbatim in the statement and
# holds the number.  The project's SDC, derates, limits and corner-RC pairs
# are compared with the spec's values.
source [file join [file dirname [info script]] common.tcl]

# The statement: shared/ beside the checkout (as CI lays it), or $CIBRA_SHARED.
if {[info exists ::env(CIBRA_SHARED)]} {
    set ::sow [file join $::env(CIBRA_SHARED) statement-of-work.txt]
} else {
    set ::sow [file join [file dirname $::cibra::root] shared statement-of-work.txt]
}

proc ::sowtext {} {
    set fh [open $::sow]
    fconfigure $fh -encoding utf-8
    set t [read $fh]
    close $fh
    return $t
}

# The value a "says" text stands for, in SI.
proc ::saysvalue {says in} {
    set words {twice 2 VDD/2 0.5}
    if {[dict exists $words $says]} { return [dict get $words $says] }
    if {![regexp {^(-?[0-9.]+)\s*(%|ps|C|V|minutes|samples)?$} $says -> n u]} {
        error "says \"$says\" not understood"
    }
    if {$u eq ""} { set u $in }
    set scale [dict get {% 0.01 ps 1e-12 C 1 V 1 minutes 1 samples 1 "" 1} $u]
    return [expr {$n * $scale}]
}

test spec-1 {the statement is there to compare with} -body {
    file readable $::sow
} -result 1

test spec-2 {every sentence stands verbatim in the statement and holds its number} -body {
    set text [sowtext]
    set bad {}
    dict for {name e} [cibra::spec::entries] {
        if {![dict exists $e sentence]} continue
        if {[string first [dict get $e sentence] $text] < 0} { lappend bad "$name: sentence not in the statement" }
        if {[string first [dict get $e says] [dict get $e sentence]] < 0} { lappend bad "$name: sentence lacks [dict get $e says]" }
        set in [expr {[dict exists $e in] ? [dict get $e in] : ""}]
        set v [saysvalue [dict get $e says] $in]
        if {abs($v - [dict get $e value]) > 1e-9 * max(abs($v), 1e-30)} {
            lappend bad "$name: value [dict get $e value] but the statement says [dict get $e says]"
        }
    }
    set bad
} -result {}

test spec-3 {every project choice gives its reason} -body {
    set bad {}
    dict for {name e} [cibra::spec::entries] {
        if {![dict exists $e sentence] && [string length [dict get $e reason]] < 20} { lappend bad $name }
    }
    set bad
} -result {}

test spec-4 {a planted sentence that is not the client's is caught} -body {
    set text [sowtext]
    string first "worst error, not the median, is at most 6% or 2 ps" $text
} -result -1

test spec-5 {no number of the statement is typed in lib/ outside the spec} -body {
    # The statement's gate numbers, as code would write them.
    set bad {}
    foreach f [glob [file join $::cibra::root lib *.tcl] [file join $::cibra::root lib * *.tcl]] {
        set fh [open $f]; set t [read $fh]; close $fh
        foreach pat {{\m0\.05\M} {\m2e-12\M} {\m0\.10?\M} {\m0\.25\M} {\m0\.02\M} {\m1\.1\M} {\m360e-12\M} {\m10e-12\M}} {
            foreach line [split $t \n] {
                if {[string first # [string trimleft $line]] == 0 || [string match "*variable version*" $line]} continue
                if {[regexp $pat $line]} { lappend bad "[file tail $f]: [string trim $line]" }
            }
        }
    }
    lsort -unique $bad
} -result {}

test limits-1 {the Liberty's limits: max_transition is the spec's slew_max; each cell's max_capacitance is its largest load index, the spec's load_rule on its drive} -body {
    set lib [cibra::liberty::library [file join $::cibra::root liberty cibra_tt_025C_1v80.lib]]
    set templates [cibra::liberty::templates $lib]
    set vdd [cibra::liberty::attr $lib nom_voltage]
    set tmax [format %.7f [expr {[cibra::spec::get slew_max] / 1e-9}]]
    set bad {}
    if {[cibra::liberty::attr $lib default_max_transition] ne $tmax} { lappend bad default_max_transition }
    foreach cell [cibra::liberty::children $lib cell] {
        set name [lindex [dict get $cell args] 0]
        set arc [lindex [cibra::liberty::arcs $cell $templates] 0]
        set last [lindex [dict get $arc tables cell_rise index_2] end]
        set first [lindex [dict get $arc tables cell_rise index_2] 0]
        if {abs($last / $first - [cibra::spec::get load_span]) > 1e-6} { lappend bad "$name span" }
        foreach pin [cibra::liberty::children $cell pin] {
            if {[cibra::liberty::attr $pin max_transition] ne $tmax} { lappend bad "$name max_transition" }
            set mc [cibra::liberty::attr $pin max_capacitance]
            if {$mc ne "" && abs($mc - $last) > 1e-9} { lappend bad "$name max_capacitance" }
        }
    }
    set bad
} -result {}

test limits-2 {the load rule on the measured drive gives each cell's largest load index} -body {
    set lib [cibra::liberty::library [file join $::cibra::root liberty cibra_tt_025C_1v80.lib]]
    set templates [cibra::liberty::templates $lib]
    set out {}
    # The cells' DC sessions side by side, then each read.
    set plans [lmap c [cibra::study::cells] {cibra::char::truthjob [dict get $c netlist] [dict get $c cell] sky130A tt_025C_1v80}]
    set runs [cibra::runner::batch [lmap p $plans {dict get $p job}]]
    foreach c [cibra::study::cells] p $plans run $runs {
        set t [cibra::char::truthcollect $p {*}$run]
        set want [lindex [cibra::char::loads [dict get $t idrive] [dict get $t vdd]] end]
        foreach cell [cibra::liberty::children $lib cell] {
            if {[lindex [dict get $cell args] 0] ne [dict get $c cell]} continue
            set got [lindex [dict get [lindex [cibra::liberty::arcs $cell $templates] 0] tables cell_rise index_2] end]
            lappend out [expr {abs($got * 1e-12 - $want) < 1e-18}]
        }
    }
    set out
} -result {1 1 1 1 1 1 1}

test sdc-1 {the SDC of the timed path holds the spec's values and no derate} -body {
    set sdc [cibra::sta::sdc [cibra::sta::sdcdict]]
    set got {}
    regexp {create_clock[^\n]*-period\s+([0-9.eE+-]+)} $sdc -> p
    regexp {set_input_transition\s+([0-9.eE+-]+)} $sdc -> tr
    regexp {set_load\s+([0-9.eE+-]+)} $sdc -> ld
    list [expr {abs($p * 1e-9 - [cibra::spec::get sdc_period]) < 1e-15}] \
        [expr {abs($tr * 1e-9 - [cibra::spec::get sdc_input_transition]) < 1e-18}] \
        [expr {abs($ld * 1e-12 - [cibra::spec::get sdc_load]) < 1e-21}] \
        [regexp -line {^\s*set_timing_derate} $sdc] [cibra::spec::get sdc_derate]
} -result {1 1 1 0 none}

test sdc-2 {OpenSTA's report_power runs under the spec's SDC with the spec's input activity and duty} -body {
    set lib [file join $::cibra::root liberty cibra_tt_025C_1v80.lib]
    set p [cibra::sta::power $lib [file join $::cases two_stage.v] two_stage [cibra::sta::sdcdict] [cibra::spec::get power_activity]]
    set fh [open [file join [dict get $p dir] run.tcl]]; set script [read $fh]; close $fh
    set fh [open [dict get $p sdc]]; set sdc [read $fh]; close $fh
    regexp {set_power_activity -input -activity (\S+) -duty (\S+)\]} $script -> a d
    list [expr {$a == [cibra::spec::get power_activity]}] [expr {$d == [cibra::spec::get power_duty]}] \
        [expr {$sdc eq [cibra::sta::sdc [cibra::sta::sdcdict]]}]
} -result {1 1 1}

test corners-1 {each corner with its RC, as the spec pairs them} -body {
    cibra::study::corners
} -result [cibra::spec::get corner_rc]

test corners-2 {every corner of the study parses and keeps within -40 to 125 C} -body {
    lmap {c rc} [cibra::study::corners] {
        set t [dict get [cibra::kit::corner [lindex [split $c @] 0]] temp]
        expr {$t >= [cibra::spec::get temp_min] && $t <= [cibra::spec::get temp_max]}
    }
} -result [lrepeat [expr {[llength [cibra::spec::get corner_rc]] / 2}] 1]

test corners-3 {the PVT corners: each process of pvt_process at the statement's lowest and highest temperature, at the nominal supply, each a corner of the study with no RC; the CI study characterises none of them, CI signs off the committed Liberty of one} -body {
    set pairs [cibra::study::corners]
    set pvt [cibra::study::pvtcorners sky130A]
    set ::cibra::study::sample 1
    set s [cibra::study::Pvtplan sky130A]
    set ::cibra::study::sample 0
    list $pvt [lmap c $pvt {dict get $pairs $c}] [lmap c $pvt {dict get [cibra::kit::corner $c sky130A] temp}] \
        [expr {[cibra::study::Pvtplan sky130A] eq $pvt}] $s [cibra::study::pvtsample sky130A]
} -result {{ss_n40C_1v80 ss_125C_1v80 ff_n40C_1v80 ff_125C_1v80} {none none none none} {-40 125 -40 125} 1 {} ff_125C_1v80}

cleanupTests
