# core.test -- reporter, flags, kit corners, decks, measure names, runner.
source [file join [file dirname [info script]] common.tcl]

test report-1 {an error carries its ID and exit kind} -body {
    catch {cibra::report::raise NOKIT "nokit: nokit"} msg opts
    list $msg [dict get $opts -errorcode]
} -result {{NOKIT: nokit: nokit} {CIBRA NOKIT 2}}

test report-2 {an unknown ID is itself an error} -body {
    catch {cibra::report::raise NOSUCH "x"} msg
    set msg
} -result {INTERNAL: unknown report ID "NOSUCH" for: x}

test flags-1 {flags, defaults and positionals} -body {
    set o [cibra::flags::parse {net.sp -cell inv -o x.lib} {-cell required -corner tt_025C_1v80 -o required -v bool} {1 1}]
    lmap k {cell corner o v args} {dict get $o $k}
} -result {inv tt_025C_1v80 x.lib 0 net.sp}

test flags-2 {an unknown flag names the known ones} -body {
    cibra_error {cibra::flags::parse {-cel inv} {-cell required}}
} -result {BADFLAG {BADFLAG: unknown flag "-cel"; known: -cell}}

test flags-3 {a required flag} -body {
    cibra_error {cibra::flags::parse {} {-cell required}}
} -result {USAGE {USAGE: flag "-cell" is required}}

test flags-4 {a flag without its value} -body {
    cibra_error {cibra::flags::parse {-cell} {-cell required}}
} -result {BADFLAG {BADFLAG: flag "-cell" needs a value}}

test flags-5 {negative numbers are values, not flags} -body {
    dict get [cibra::flags::parse {-t -40} {-t 0}] t
} -result -40

test corner-1 {the kit's corner names} -body {
    lmap c {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95 sf_125C_1v20 fs_n40C_1v60} {
        dict values [cibra::kit::corner $c]
    }
} -result {{tt_025C_1v80 tt 25 1.8} {ss_n40C_1v44 ss -40 1.44} {ff_100C_1v95 ff 100 1.95} {sf_125C_1v20 sf 125 1.2} {fs_n40C_1v60 fs -40 1.6}}

test corner-2 {temperature just past 125 C fails} -body {
    cibra_error {cibra::kit::corner tt_126C_1v80}
} -result {BADTEMP {BADTEMP: corner "tt_126C_1v80": temperature 126 C lies outside -40 to 125 C}}

test corner-3 {temperature just past -40 C fails} -body {
    cibra_error {cibra::kit::corner tt_n41C_1v80}
} -result {BADTEMP {BADTEMP: corner "tt_n41C_1v80": temperature -41 C lies outside -40 to 125 C}}

test corner-4 {an unknown process} -body {
    lindex [cibra_error {cibra::kit::corner xx_025C_1v80}] 0
} -result BADCORNER

test corner-5 {the supply the kit's devices are rated for: just inside and just past each end} -body {
    lmap c {tt_025C_1v95 tt_025C_1v96 tt_025C_0v30 tt_025C_0v29} {lindex [cibra_error {cibra::kit::corner $c sky130A}] 0}
} -result {OK BADCORNER OK BADCORNER}

test corner-6 {a 9.99 V corner of 1.8 V devices is bad input, exit 2, before any simulation} -body {
    cibra_cli liberty $::cases/cibra_inv_1.sp -cell cibra_inv_1 -corner tt_025C_9v99 -o [file join [temporaryDirectory] never.lib]
} -result {2 {BADCORNER: corner "tt_025C_9v99": supply 9.99 V lies outside the 0.3 to 1.95 V the devices of kit sky130A are rated for}}

test kit-1 {an unknown kit is nokit, exit 2} -body {
    cibra_cli liberty $::cases/cibra_inv_1.sp -cell cibra_inv_1 -kit nokit -o /dev/null
} -result {2 {nokit: nokit
NOKIT: nokit: nokit}}

test kit-1b {the kits are the kit files; the default kit and corner are the kit file's} -body {
    list [cibra::kit::known] [cibra::kit::default] [cibra::kit::defaultcorner [cibra::kit::default]] \
        [cibra::kit::modellines sky130A tt]
} -result [list {ihp-sg13g2 sky130A} sky130A tt_025C_1v80 ".lib [file join [cibra::kit::pdkroot] sky130A libs.tech combined sky130.lib.spice] tt"]

test kit-1c {the engine under lib/ names no kit, device or pin of a kit} -body {
    set bad {}
    foreach f [lsort [glob [file join $::cibra::root lib *.tcl] [file join $::cibra::root lib * *.tcl]]] {
        set fh [open $f]; set n 0
        foreach line [split [read $fh] \n] {
            incr n
            if {[regexp {sky130|VPWR|VGND|VPB|VNB|nfet_01v8|pfet_01v8|tt_025C_1v80} $line]} { lappend bad [file tail $f]:$n }
        }
        close $fh
    }
    set bad
} -result {}

test kit-1d {a kit file lacking a fact, or naming another kit, is refused} -body {
    set full [cibra::spec::readdict [file join $::cibra::root kits sky130A.tcl]]
    set f1 [makeFile [dict remove $full devices] nodevices.tcl]
    set f2 [makeFile [dict set full name other] other.tcl]
    list [cibra_error {cibra::kit::readfile $f1 sky130A}] [cibra_error {cibra::kit::readfile $f2 sky130A}]
} -result [list [list BADSPEC "BADSPEC: kit file [file join [temporaryDirectory] nodevices.tcl] has no \"devices\""] \
    [list BADSPEC "BADSPEC: kit file [file join [temporaryDirectory] other.tcl] names kit \"other\", not sky130A"]]

test kit-device-1 {a device below the kit's minimum W is refused before any simulation, naming it and its W} -setup {
    runs_into [makeDirectory runs-devmin]
} -body {
    set f [makeFile ".subckt narrow A VGND VNB VPB VPWR Y\nXMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.41 l=0.15\nXMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n.ends\n" narrow.sp]
    list [cibra_cli liberty $f -cell narrow -o [file join [temporaryDirectory] narrow.lib]] \
        [glob -nocomplain -directory $::env(CIBRA_RUNS) *]
} -cleanup {
    runs_back
} -result [list [list 2 "BADNETLIST: narrow in [file join [temporaryDirectory] narrow.sp]: device XMN (sky130_fd_pr__nfet_01v8) has W = 0.41 um, below the kit's minimum 0.42 um"] {}]

test kit-device-2 {the minimum itself passes; L below the minimum fails; another kind of card is not checked} -body {
    set ok [makeFile ".subckt edge A VGND VNB VPB VPWR Y\nXMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nXR Y A sub4\n.ends\n" edge.sp]
    set short [makeFile ".subckt short A VGND VNB VPB VPWR Y\nXMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.14\n.ends\n" short.sp]
    list [dict get [cibra::deck::cell sky130A $ok edge] name] \
        [cibra_error {cibra::deck::cell sky130A $short short}]
} -result [list edge [list BADNETLIST "BADNETLIST: short in [file join [temporaryDirectory] short.sp]: device XMP (sky130_fd_pr__pfet_01v8_hvt) has L = 0.14 um, below the kit's minimum 0.15 um"]]

test kit-device-3 {the kit's own netlist (650000u, 1e+06u) reads in um} -body {
    lmap d [cibra::deck::devices [cibra::deck::subckt [cibra::kit::cellnetlist sky130A] sky130_fd_sc_hd__nand2_1]] {
        list [dict get $d model] [dict get $d w] [dict get $d l]
    }
} -result {{sky130_fd_pr__pfet_01v8_hvt 1.0 0.15} {sky130_fd_pr__pfet_01v8_hvt 1.0 0.15} {sky130_fd_pr__nfet_01v8 0.65 0.15} {sky130_fd_pr__nfet_01v8 0.65 0.15}}

test kit-2 {the header is the kit's: units and thresholds} -body {
    set h [cibra::liberty::kitheader sky130A]
    lmap k {time_unit capacitive_load_unit input_threshold_pct_rise slew_lower_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {dict get $h $k}
} -result {1ns {1.0 pf} 50.000000000 20.000000000 80.00000000 1.0000000000}

test deck-1 {an unfilled placeholder is an error} -body {
    cibra_error {cibra::deck::fill cell {CELL x}}
} -match glob -result {BADVALUE {BADVALUE: deck template cell: placeholder @*@ not filled}}

test deck-2 {subckt pins, and a missing cell} -body {
    list [dict get [cibra::deck::subckt $::cases/cibra_inv_1.sp cibra_inv_1] pins] \
        [cibra_error {cibra::deck::subckt $::cases/cibra_inv_1.sp nand9}]
} -result [list {A VGND VNB VPB VPWR Y} [list NOCELL "NOCELL: no subcircuit nand9 in $::cases/cibra_inv_1.sp"]]

test measure-1 {a measure name splits back to its table and point} -body {
    cibra::measure::decode cell_rise__a_to_y__s3_l2
} -result {quantity cell_rise where A_TO_Y point {s 3 l 2} from A to Y}

test measure-2 {a name that does not split} -body {
    cibra_error {cibra::measure::name cell_rise A_to_Y s3__l2}
} -result {BADVALUE {BADVALUE: measure name "cell_rise__A_to_Y__s3__l2" does not split into QUANTITY__WHERE__POINT}}

test measure-3 {parse values; a failed measure is an error naming deck and point} -body {
    set text "cell_rise__a_to_y__s0_l0=  1.5e-11 targ=1 trig=2\n meas tran cell_fall__a_to_y__s0_l0 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1 failed!\n"
    list [cibra::measure::collect /r $text cell_rise__A_to_Y__s0_l0] \
        [cibra_error {cibra::measure::collect /r $text {cell_rise__A_to_Y__s0_l0 cell_fall__A_to_Y__s0_l0}}] \
        [cibra_error {cibra::measure::collect /r $text {rise_transition__A_to_Y__s0_l1}}]
} -result {{cell_rise__A_to_Y__s0_l0 1.5e-11} {MEASFAIL {MEASFAIL: measure cell_fall__A_to_Y__s0_l0 failed in /r/deck.sp at s 0 l 0}} {MEASMISSING {MEASMISSING: measure rise_transition__A_to_Y__s0_l1 missing from /r/deck.sp at s 0 l 1}}}

test measure-4 {a name printed twice is an error} -body {
    cibra_error {cibra::measure::parse "x__Y__c0 = 1\nx__Y__c0 = 2\n"}
} -result {DUPMEAS {DUPMEAS: measure x__y__c0 printed twice: names are never reused}}

test control-1 {a control script reusing a measure name is refused} -body {
    cibra_error {cibra::control::script "meas tran a__Y__c0 find v(out) at=1n\nmeas tran a__Y__c0 find v(out) at=2n"}
} -result {DUPMEAS {DUPMEAS: measure name a__Y__c0 used twice in one control script}}

test runner-1 {a run without the sentinel keeps its deck and raises} -setup {
    runs_into [makeDirectory runs-core]
} -body {
    set deck "* broken\nV1 a 0 1\nR1 a 0 1k\n.end\n"
    set control [cibra::control::script "tran 1p 1n\nquit"]
    # "quit" ends ngspice before it echoes the sentinel.
    set r [cibra_error {cibra::runner::run broken $deck $control {}}]
    list [lindex $r 0] [regexp {deck kept at (\S+)/deck.sp;} [lindex $r 1] -> dir] [file exists $dir/deck.sp]
} -cleanup {
    runs_back
} -result {RUNFAIL 1 1}

test runner-2 {the cache is keyed by deck and control: a second run is a hit} -setup {
    runs_into [makeDirectory runs-core]
} -body {
    set deck "* ok\nV1 a 0 1\nR1 a 0 1k\n.end\n"
    set control [cibra::control::script "op\nlet ia__V1__c0 = i(v1)\nprint ia__V1__c0"]
    set before [dict get [cibra::runner::stats] cached]
    lassign [cibra::runner::run ok $deck $control {}] dir1 text1
    lassign [cibra::runner::run ok $deck $control {}] dir2 text2
    list [string equal $dir1 $dir2] [expr {[dict get [cibra::runner::stats] cached] - $before}] \
        [cibra::measure::collect $dir1 $text1 ia__V1__c0] [lsort [glob -tails -directory $dir1 *]]
} -cleanup {
    runs_back
} -result {1 1 {ia__V1__c0 -0.001} {conditions.dict control.sp deck.sp limits.sp ngspice.out ngspice.sum}}

test cli-1 {help lists the commands} -body {
    lindex [cibra_cli --help] 0
} -result 0

cleanupTests
