# badinput.test -- bad input and faults: every one a clear error with a stable
# ID (exit 2 bad input, 3 a run or tool that failed), nothing half-written,
# nothing left running.  Three parts: the inputs (Liberty, netlists, paths,
# flags, kits, corners), the ngspice runner (a deck that never settles, a
# DC point that does not converge, runs at once, interruptions, the cache),
# and the command line (help, units, progress lines).
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ==== input ============================================================
# bad input at the command line: a Liberty cut off
# or without what verify reads, output and netlist paths, a malformed number
# in an output, and the kinds of bad input that Cibra has long refused.
# Each case runs the real command line on a fresh, empty run folder and
# asserts the exit code, the ID and first line of the message, and that no
# run folder was made and nothing was written at -o.
set ::sample [file join $::cibra::root liberty cibra_tt_025C_1v80.lib]
set ::inv1 [file join $::cases cibra_inv_1.sp]

# Run the command line with CIBRA_RUNS a fresh empty folder: {exitcode
# first-line files}, the files it left in the run folders.
proc ::badinput {args} {
    set runs [file join [temporaryDirectory] badinput_runs]
    file delete -force $runs
    file mkdir $runs
    set saved [expr {[info exists ::env(CIBRA_RUNS)] ? $::env(CIBRA_RUNS) : ""}]
    set ::env(CIBRA_RUNS) $runs
    try {
        lassign [cibra_cli {*}$args] code out
    } finally {
        if {$saved eq ""} { unset ::env(CIBRA_RUNS) } else { set ::env(CIBRA_RUNS) $saved }
    }
    set left [lsort [glob -nocomplain -tails -directory $runs * */*]]
    file delete -force $runs
    return [list $code [Firstline $out] $left]
}

# The first line of a command's output that is no progress line.
proc ::Firstline {out} {
    foreach line [split $out \n] {
        if {![regexp {^progress |^  } $line]} { return $line }
    }
    return ""
}

# The sample's text.
proc ::sampletext {} {
    set fh [open $::sample]; set text [read $fh]; close $fh
    return $text
}

# A Liberty NAME.lib of TEXT in the temporary folder: its path.
proc ::libfile {name text} {
    set f [makeFile {} $name.lib]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}

# The sample with its first match of RE replaced by SUB.
proc ::planted {name re sub} {
    set text [sampletext]
    if {![regsub $re $text $sub text]} { error "planted $name: no match of $re" }
    return [libfile $name $text]
}

# ---- 1: a Liberty cut off ------------------------------------------------------------

test input-lib-cut-1 {verify on a Liberty cut off (head -n 72, or inside a values list): BADLIB naming the file and the line of what is left open, at once, no run} -body {
    set lines [split [sampletext] \n]
    set a [libfile cut72 "[join [lrange $lines 0 71] \n]\n"]
    set b [libfile cut133 "[join [lrange $lines 0 132] \n]\n"]
    list [badinput verify $a -netlist $::cases] [badinput verify $b -netlist $::cases]
} -result [list \
    [list 2 "BADLIB: Liberty [file join [temporaryDirectory] cut72.lib] line 69: unclosed group lu_table_template (cibra_7x7_0317fa)" {}] \
    [list 2 "BADLIB: Liberty [file join [temporaryDirectory] cut133.lib] line 133: unclosed ( in values" {}]]

test input-lib-cut-2 {a reader error names the line in the file also where one cell group is read alone; comments and continuations keep the count} -body {
    set text [sampletext]
    regsub {(\n    cell \("cibra_nand2_1"\) \{)} $text "\n/* one\n   two */\\1" text
    regsub {(cell \("cibra_nand2_1"\).*?related_pin : "A";)} $text "\\1 nonsense" text
    set f [libfile comment $text]
    set line [expr {[lsearch [split $text \n] {*related_pin : "A"; nonsense*}] + 1}]
    list [expr {[lindex [cibra_error {cibra::liberty::cell $f cibra_nand2_1}] 1] eq \
        "BADLIB: Liberty $f line $line: unexpected token \"nonsense\" in timing ()"}] \
        [expr {[cibra_error {cibra::liberty::library $f}] eq [cibra_error {cibra::liberty::cell $f cibra_nand2_1}]}]
} -result {1 1}

# ---- 2: a Liberty without what verify reads --------------------------------------------

test input-lib-empty-1 {verify on a Liberty with no cell, an empty file, a file of a comment alone: BADLIB, no run} -body {
    set a [libfile nocell "library (\"nocell\") \{\n    time_unit : \"1ns\";\n\}\n"]
    set b [libfile empty ""]
    set c [libfile blank "/* nothing */\n\n"]
    list [badinput verify $a -netlist $::cases] [badinput verify $b -netlist $::cases] [badinput verify $c -netlist $::cases]
} -result [list \
    [list 2 "BADLIB: [file join [temporaryDirectory] nocell.lib] holds no cell: nothing to verify" {}] \
    [list 2 "BADLIB: Liberty [file join [temporaryDirectory] empty.lib]: no group: the text is empty" {}] \
    [list 2 "BADLIB: Liberty [file join [temporaryDirectory] blank.lib]: no group: the text is empty" {}]]

test input-lib-table-1 {a table with no values, text where a number stands in a table, a timing group with no table, a leakage value that is no number: BADLIB naming file, line and group, before any run} -body {
    set arc {(timing \(\) \{\s+related_pin : "A";\s+timing_sense : "positive_unate";\s+timing_type : "combinational";)(.*?)(\n            \})}
    list \
        [badinput verify [planted novalues {values \("0\.0314655[^;]*;} {}] -netlist $::cases] \
        [badinput verify [planted text {0\.0314655} {0.03l4655}] -netlist $::cases] \
        [badinput verify [planted notables $arc {\1\3}] -netlist $::cases] \
        [badinput verify [planted leak {(leakage_power \(\) \{ when : "[^"]*"; value : )[-0-9.e]+} {\1n/a}] -netlist $::cases]
} -result [list \
    [list 2 "BADLIB: Liberty [file join [temporaryDirectory] novalues.lib] line 130: table cell_rise (cibra_7x7_544896) has no values" {}] \
    [list 2 "BADLIB: Liberty [file join [temporaryDirectory] text.lib] line 130: cell_rise (cibra_7x7_544896) values: \"0.03l4655\" where a number stands" {}] \
    [list 2 "BADLIB: Liberty [file join [temporaryDirectory] notables.lib] line 126: pin X timing () of related_pin \"A\" has no cell_rise, cell_fall, rise_transition or fall_transition table" {}] \
    [list 2 "BADLIB: Liberty [file join [temporaryDirectory] leak.lib] line 104: leakage_power () value: \"n/a\" where a number stands" {}]]

test input-lib-table-2 {a template index that is no number, a capacitance that is no number: BADLIB naming file, line and group} -body {
    list [lindex [cibra_error {cibra::liberty::templates [cibra::liberty::library [planted tindex {0\.0191938} {0.0l91938}]]}] 1] \
        [badinput verify [planted cap {rise_capacitance : [0-9.]+} {rise_capacitance : 1.5fF}] -netlist $::cases]
} -result [list \
    "BADLIB: Liberty [file join [temporaryDirectory] tindex.lib] line 37: lu_table_template (cibra_7x7_544896) index_1: \"0.0l91938\" where a number stands" \
    [list 2 "BADLIB: Liberty [file join [temporaryDirectory] cap.lib] line 110: pin (A) rise_capacitance: \"1.5fF\" where a number stands" {}]]

# ---- 5: paths checked before any simulation ---------------------------------------------

test input-path-1 {liberty: a netlist that is a folder, -o into a missing folder or onto a folder: exit 2 before any run, nothing at -o} -body {
    set missing [file join [temporaryDirectory] nosuchdir x.lib]
    list [badinput liberty $::cases -cell cibra_inv_1 -o [file join [temporaryDirectory] f.lib]] \
        [file exists [file join [temporaryDirectory] f.lib]] \
        [badinput liberty $::inv1 -cell cibra_inv_1 -o $missing] [file exists $missing] \
        [badinput liberty $::inv1 -cell cibra_inv_1 -o [temporaryDirectory]]
} -result [list [list 2 "NOFILE: netlist $::cases is a folder, not a file" {}] 0 \
    [list 2 "NOFILE: -o [file join [temporaryDirectory] nosuchdir x.lib]: folder [file join [temporaryDirectory] nosuchdir] does not exist" {}] 0 \
    [list 2 "BADVALUE: -o [temporaryDirectory] is a folder, not a file" {}]]

test input-path-2 {liberty: -o under a path whose folder is a plain file: exit 2 before any run, nothing written} -setup {
    set plain [makeFile {not a folder} plainfile]
} -body {
    list [badinput liberty $::inv1 -cell cibra_inv_1 -o [file join $plain x.lib]] [file isfile $plain]
} -cleanup {
    removeFile plainfile
} -result [list [list 2 "NOFILE: -o [file join [temporaryDirectory] plainfile x.lib]: folder [file join [temporaryDirectory] plainfile] does not exist" {}] 1]

test input-path-3 {verify, chain, qcrit, kitcheck: a Liberty that is a folder, a netlist path that does not exist, a folder without the cell, a kit cell without a layout: exit 2 before any run} -body {
    set none [file join [temporaryDirectory] nosuch]
    set emptydir [file join [temporaryDirectory] emptydir]
    file mkdir $emptydir
    list [badinput verify [temporaryDirectory] -netlist $::cases] \
        [badinput verify $::sample -netlist $none] \
        [badinput verify $::sample -netlist $emptydir] \
        [badinput chain $none -cell cibra_inv_1] \
        [badinput qcrit $emptydir -cell cibra_inv_1] \
        [badinput kitcheck sky130_fd_sc_hd__nosuch_1]
} -cleanup {
    file delete -force $emptydir
} -result [list \
    [list 2 "NOFILE: Liberty [temporaryDirectory] is a folder, not a file" {}] \
    [list 2 "NOFILE: netlist [file join [temporaryDirectory] nosuch] is neither a file nor a folder" {}] \
    [list 2 "NOCELL: no netlist for cell cibra_buf_1 in [file join [temporaryDirectory] emptydir]" {}] \
    [list 2 "NOFILE: netlist [file join [temporaryDirectory] nosuch] is neither a file nor a folder" {}] \
    [list 2 "NOCELL: no netlist for cell cibra_inv_1 in [file join [temporaryDirectory] emptydir]" {}] \
    [list 2 "NOCELL: no layout of sky130_fd_sc_hd__nosuch_1 in kit sky130A ([cibra::kit::celllayout sky130A sky130_fd_sc_hd__nosuch_1])" {}]]

# ---- 9: a number in an output that is no number -----------------------------------------

test input-measure-1 {a measured value that is no number (a cut or garbled output) is MEASFAIL naming the measure and the deck, exit 3, never a Tcl error} -body {
    set text "cell_rise__a_to_y__s0_l0=  1.260538e-11 targ=  2.795544e-10\ncell_fall__a_to_y__s0_l0=  1.2.3e-11 targ=  1\n"
    set r [cibra_error {cibra::measure::collect /runs/sweep_x-1 $text {cell_rise__A_to_Y__s0_l0 cell_fall__A_to_Y__s0_l0}}]
    catch {cibra::measure::collect /runs/sweep_x-1 $text cell_rise__A_to_Y__s0_l0} msg opts
    list $r [cibra::report::exitcode [dict get $opts -errorcode]] \
        [cibra_error {cibra::measure::parse "x__Y__c0 = 1e-\n"}]
} -result {{MEASFAIL {MEASFAIL: measure cell_fall__a_to_y__s0_l0 in the output of /runs/sweep_x-1/deck.sp: "1.2.3e-11" is no number}} 3 {MEASFAIL {MEASFAIL: measure x__y__c0 in the output: "1e-" is no number}}}

# ---- the kinds of bad input refused before -------------------------------------------------

test input-kinds-1 {an unknown kit (nokit), a missing netlist, a missing subcircuit, a missing supply pin: exit 2, nothing run or written} -body {
    set nopin [makeFile [string map {VPWR VPWX} [cibra::deck::slurp $::inv1]] cibra_inv_1.sp]
    set o [file join [temporaryDirectory] k.lib]
    list [badinput liberty $::inv1 -cell cibra_inv_1 -o $o -kit nokit] \
        [badinput liberty [file join [temporaryDirectory] nosuch.sp] -cell cibra_inv_1 -o $o] \
        [badinput liberty $::inv1 -cell cibra_xor2_1 -o $o] \
        [badinput liberty $nopin -cell cibra_inv_1 -o $o] [file exists $o]
} -result [list {2 {nokit: nokit} {}} \
    [list 2 "NOFILE: netlist [file join [temporaryDirectory] nosuch.sp] is not readable" {}] \
    [list 2 "NOCELL: no subcircuit cibra_xor2_1 in $::inv1" {}] \
    {2 {BADNETLIST: cell pins "A VGND VNB VPB VPWX Y" lack supply pin VPWR} {}} 0]

test input-kinds-3 {an I0 outside the bisection's bracket (a value in A or mA for uA), a study whose output folder is a file: exit 2, nothing run} -body {
    set f [makeFile {} notafolder]
    list [badinput chain $::cases -cell cibra_inv_1 -i0 0.0005] [badinput chain $::cases -cell cibra_inv_1 -i0 300000] \
        [badinput study -out $f]
} -cleanup {
    removeFile notafolder
} -result [list {2 {BADVALUE: -i0 must lie in [1, 5000] uA, got 0.0005 uA} {}} {2 {BADVALUE: -i0 must lie in [1, 5000] uA, got 300000 uA} {}} \
    [list 2 "BADVALUE: -out [file join [temporaryDirectory] notafolder] is a file, not a folder" {}]]

test input-kinds-2 {a corner out of range (supply, temperature, grammar), bad flag values, a unit off by 1000 (-tb in fs): exit 2, nothing run} -body {
    set o [file join [temporaryDirectory] k.lib]
    list [badinput liberty $::inv1 -cell cibra_inv_1 -o $o -corner tt_025C_9v99] \
        [badinput verify $::sample -netlist $::cases -corner tt_1025C_1v80] \
        [badinput kitcheck sky130_fd_sc_hd__inv_1 -corner xx_1] \
        [badinput chain $::cases -cell cibra_inv_1 -length 4] \
        [badinput qcrit $::cases -cell cibra_inv_1 -length 2.5] \
        [badinput qcrit $::cases -cell cibra_inv_1 -input 2] \
        [badinput kitcheck sky130_fd_sc_hd__inv_1 -netlist bogus] \
        [badinput chain $::cases -cell cibra_inv_1 -tb 360e-15] [file exists $o]
} -result [list \
    {2 {BADCORNER: corner "tt_025C_9v99": supply 9.99 V lies outside the 0.3 to 1.95 V the devices of kit sky130A are rated for} {}} \
    {2 {BADTEMP: corner "tt_1025C_1v80": temperature 1025 C lies outside -40 to 125 C} {}} \
    {2 {BADCORNER: corner "xx_1" is not PROCESS_TEMPC_SUPPLY with process tt, ss, ff, sf or fs (e.g. tt_025C_1v80, ss_n40C_1v44)} {}} \
    {2 {BADVALUE: -length must lie in [8, 999], got 4} {}} \
    {2 {BADVALUE: -length must be an integer, got "2.5"} {}} \
    {2 {BADVALUE: chain input must be 0 or 1, got "2"} {}} \
    {2 {BADVALUE: --netlist must be plain or extracted, got "bogus"} {}} \
    {2 {BADVALUE: -tb must lie in [1e-12, 1e-6] s, got 360e-15 s} {}} 0]

test input-kinds-3 {a missing Liberty, an unknown cell or pin of a Liberty: exit 2, nothing run} -body {
    list [badinput verify [file join [temporaryDirectory] nosuch.lib] -netlist $::cases] \
        [lindex [cibra_error {cibra::liberty::cell $::sample cibra_xor2_1}] 0]
} -result [list [list 2 "NOFILE: Liberty [file join [temporaryDirectory] nosuch.lib] is not readable" {}] NOCELL]

test input-kinds-4 {a truncated cached output is run again: exit 0, the Liberty byte for byte the one of the whole cache, nothing left half-written} -body {
    set full [file join [temporaryDirectory] full.lib]
    set again [file join [temporaryDirectory] again.lib]
    lassign [cibra_cli liberty $::inv1 -cell cibra_inv_1 -o $full] code0
    set runs [file join [temporaryDirectory] cut_runs]
    file delete -force $runs
    file mkdir $runs
    foreach d [glob -directory [cibra::runner::root] dc_cibra_inv_1-* sweep_cibra_inv_1-*] {
        file copy $d $runs
    }
    set cut 0
    foreach out [glob -nocomplain -directory $runs */ngspice.out] {
        set text [cibra::deck::slurp $out]
        set fh [open $out w]; puts -nonewline $fh [string range $text 0 [expr {[string length $text] / 2}]]; close $fh
        incr cut
    }
    set saved [expr {[info exists ::env(CIBRA_RUNS)] ? $::env(CIBRA_RUNS) : ""}]
    set ::env(CIBRA_RUNS) $runs
    try {
        lassign [cibra_cli liberty $::inv1 -cell cibra_inv_1 -o $again] code out
    } finally {
        if {$saved eq ""} { unset ::env(CIBRA_RUNS) } else { set ::env(CIBRA_RUNS) $saved }
    }
    list $code0 [expr {$cut > 0}] $code [lsearch -inline [split $out \n] "wrote *"] \
        [expr {[cibra::deck::slurp $full] eq [cibra::deck::slurp $again]}] \
        [glob -nocomplain -directory $runs {*/*.[0-9]*} .todo*]
} -cleanup {
    file delete -force $runs $full $again
} -result [list 0 1 0 "wrote [file join [temporaryDirectory] again.lib]" 1 {}]

# ==== runner ============================================================
# faults of the ngspice runner: a deck that never
# settles, a DC point that does not converge, two runs at once on one
# CIBRA_RUNS, an interrupted run, a cache entry whose output changed or
# lacks a measure, a table that does not grow with load.  Interruptions are
# decided by counts (the Nth run started), never by a fixed wait.
# A small RC deck and its control, K naming it: the run's time points are
# STOP / 1 ps.  Returns a runner job {tag deck control conditions}.
proc ::rb_job {k stop} {
    set deck "* rc $k\nV1 a 0 pulse(0 1 0 1n 1n 1n 4n)\nR1 a b [expr {1000 + $k}]\nC1 b 0 1p\n.end\n"
    set control [cibra::control::script "tran 1p $stop 0 1p\nmeas tran vb__B__c$k find v(b) at=$stop"]
    return [list rc$k $deck $control {}]
}

# A script that runs N such jobs side by side and prints each measure: the
# same jobs in every process, so the same run folders.
set ::rb_script [makeFile [string map [list @LIB@ [file join $::cibra::root lib cibra.tcl] @TESTS@ [info script]] {
    source {@LIB@}
    lassign $argv n stop
    proc rb_job {k stop} {
        set deck "* rc $k\nV1 a 0 pulse(0 1 0 1n 1n 1n 4n)\nR1 a b [expr {1000 + $k}]\nC1 b 0 1p\n.end\n"
        set control [cibra::control::script "tran 1p $stop 0 1p\nmeas tran vb__B__c$k find v(b) at=$stop"]
        return [list rc$k $deck $control {}]
    }
    set jobs {}
    for {set k 0} {$k < $n} {incr k} { lappend jobs [rb_job $k $stop] }
    if {[catch {cibra::runner::batch $jobs} runs]} { puts stderr $runs; exit 3 }
    set k 0
    foreach run $runs {
        puts [cibra::measure::collect {*}$run vb__B__c$k]
        incr k
    }
}] rb_jobs.tcl]

# Start the job script on folder RUNS with JOBS at once: the channel.
proc ::rb_start {runs n stop {jobs 2}} {
    set save [array get ::env CIBRA_*]
    set ::env(CIBRA_RUNS) $runs
    set ::env(CIBRA_JOBS) $jobs
    set chan [open |[list tclsh $::rb_script $n $stop 2>@1] r]
    array unset ::env CIBRA_*
    array set ::env $save
    return $chan
}

# Wait for the script's end: {exitcode output}.
proc ::rb_finish {chan} {
    set out [read $chan]
    set code 0
    if {[catch {close $chan} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $code [string trim $out]]
}

# Files NAME.PID (a run's output or input being written) under a folder.
proc ::rb_partial {runs} {
    return [glob -nocomplain -directory $runs -types f */*.\[0-9\]* .todo.*]
}

# Processes whose working folder is inside runs (ngspice runs in its folder).
proc ::rb_inside {runs} {
    set n 0
    foreach p [glob -nocomplain -directory /proc -tails {[0-9]*}] {
        if {![catch {file readlink /proc/$p/cwd} cwd] && [string match $runs/* $cwd]} { incr n }
    }
    return $n
}

# Poll (a count of polls, each a short pause) until script is true.
proc ::rb_until {script {polls 3000}} {
    for {set i 0} {$i < $polls} {incr i} {
        if {[uplevel 1 [list expr $script]]} { return 1 }
        after 10
    }
    return 0
}

# The value of an output's measure line, changed in place: a cache entry
# whose output no longer is what the run wrote.
proc ::rb_rewrite {file from to} {
    set fh [open $file]; set text [read $fh]; close $fh
    set fh [open $file w]; puts -nonewline $fh [string map [list $from $to] $text]; close $fh
}

# ---- 3. every run has a limit by count -------------------------------------

test runner-limit-1 {every run folder holds the limit: stop after spec run_points_max time points} -setup {
    runs_into [makeDirectory rb-limit]
} -body {
    lassign [cibra::runner::run {*}[rb_job 0 2n]] dir text
    set fh [open $dir/limits.sp]; set limits [read $fh]; close $fh
    list $limits [cibra::spec::get run_points_max] [cibra::measure::collect $dir $text vb__B__c0]
} -cleanup {
    runs_back
} -match glob -result [list ".control\nstop after 500000\n.endc\n" 500000 {vb__B__c0 0.76*}]

test runner-limit-2 {a run past the limit (2000 time points, limit 1000) is RUNFAIL naming the deck} -setup {
    runs_into [makeDirectory rb-limit]
    set spec [cibra::spec::readdict [file join $::cibra::root spec spec.tcl]]
    dict set spec run_points_max value 1000
    cibra::spec::init [makeFile $spec rb_spec.tcl]
} -body {
    set job [rb_job 0 2n]
    set dir [file join [cibra::runner::root] rc0-[cibra::runner::key [lindex $job 1] [lindex $job 2]]]
    set r [cibra_error {cibra::runner::run {*}$job}]
    list [lindex $r 0] [string equal [lindex [split [lindex $r 1] \n] 0] \
        "RUNFAIL: ngspice run of $dir/deck.sp stopped after 1000 time points of one analysis (spec run_points_max): it never settles; deck kept"] \
        [file exists $dir/deck.sp]
} -cleanup {
    cibra::spec::init
    runs_back
} -result {RUNFAIL 1 1}

test runner-limit-3 {the same deck under the spec's own limit is another folder and runs to its end} -setup {
    runs_into [makeDirectory rb-limit]
} -body {
    lassign [cibra::runner::run {*}[rb_job 0 2n]] dir text
    dict get [cibra::measure::collect $dir $text vb__B__c0] vb__B__c0
} -cleanup {
    runs_back
} -match tolerance -result {0.7674558 1e-6}

# ---- 4. a DC point that does not converge ----------------------------------

set ::rb_flip [makeFile {* cibra_flip_1: an inverter with a B source that flips with V(Y): no DC point.
.subckt cibra_flip_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
B1 Y VGND I = V(Y) > 0.9 ? 1m : -1m
.ends
} cibra_flip_1.sp]

test runner-noconv-1 {a DC point ngspice could not find is NOCONV naming the node ngspice names, not a truth table} -body {
    set plan [cibra::char::truthjob $::rb_flip cibra_flip_1 sky130A tt_025C_1v80]
    set job [dict get $plan job]
    set dir [file join [cibra::runner::root] [lindex $job 0]-[cibra::runner::key [lindex $job 1] [lindex $job 2]]]
    set r [cibra_error {cibra::char::truth $::rb_flip cibra_flip_1 sky130A tt_025C_1v80}]
    list [lindex $r 0] [string equal [lindex [split [lindex $r 1] \n] 0] \
        "NOCONV: DC point (op) did not converge at node \"v_in_a#branch\" in $dir/deck.sp (ngspice: gmin stepping failed; source stepping failed; Transient op failed; op simulation(s) aborted)"]
} -result {NOCONV 1}

test runner-noconv-2 {cibra liberty on it exits 3 with NOCONV and writes nothing at -o} -setup {
    set out [file join [temporaryDirectory] rb_flip.lib]
    file delete $out
} -body {
    lassign [cibra_cli liberty $::rb_flip -cell cibra_flip_1 -o $out] code text
    # The error's line, after the progress lines on stderr.
    set line [lsearch -inline -regexp [split $text \n] {^[A-Z]+: }]
    list $code [regexp {^NOCONV: DC point \(op\) did not converge at node "v_in_a#branch" in \S+/dc_cibra_flip_1-[0-9a-f]{12}/deck.sp \(ngspice: } $line] \
        [file exists $out]
} -result {3 1 0}

# ---- 6. two runs at once on one CIBRA_RUNS ---------------------------------

test runner-concurrent-1 {two processes on one fresh folder at once, 3 trials of 6 runs: both succeed, the same output, no partial file left} -body {
    set result {}
    for {set trial 0} {$trial < 3} {incr trial} {
        set runs [makeDirectory rb-both-$trial]
        set a [rb_start $runs 6 20n]
        set b [rb_start $runs 6 20n]
        lassign [rb_finish $a] ca oa
        lassign [rb_finish $b] cb ob
        lappend result [list $ca $cb [string equal $oa $ob] [llength [split $oa \n]] [llength [rb_partial $runs]]]
        removeDirectory rb-both-$trial
    }
    set result
} -result {{0 0 1 6 0} {0 0 1 6 0} {0 0 1 6 0}}

# ---- 7. interrupted runs ----------------------------------------------------

# Interrupt the job script with SIGNAL once its third run has started, then
# run it again to its end.  Returns {processes-left-in-runs partial-files
# rerun-exitcode rerun-output-equals-reference partial-files-after}.
proc ::rb_interrupt {signal name} {
    set ref [makeDirectory rb-ref]
    lassign [rb_finish [rb_start $ref 6 200n]] code reference
    set runs [makeDirectory rb-$name]
    set chan [rb_start $runs 6 200n]
    set started [rb_until {[llength [glob -nocomplain -directory $runs */ngspice.out.*]] >= 3}]
    exec kill -$signal [pid $chan]
    catch {close $chan}
    set gone [rb_until {[rb_inside $runs] == 0}]
    set left [rb_inside $runs]
    lassign [rb_finish [rb_start $runs 6 200n]] again output
    set result [list $code $started $gone $left $again [string equal $output $reference] [llength [rb_partial $runs]]]
    removeDirectory rb-$name
    return $result
}

test runner-interrupt-1 {SIGKILL of the Tcl process ends its xargs and ngspice; a rerun gives the same results and leaves no partial file} -body {
    rb_interrupt KILL kill
} -result {0 1 1 0 0 1 0}

test runner-interrupt-2 {SIGINT likewise: no .todo or partial output left, the rerun the same} -body {
    rb_interrupt INT int
} -result {0 1 1 0 0 1 0}

test runner-interrupt-3 {partial output of a process no longer alive is deleted when its folder runs again} -setup {
    runs_into [makeDirectory rb-debris]
} -body {
    set job [rb_job 0 2n]
    set dir [cibra::runner::prepare {*}$job]
    # A process id that is no process: one past the largest the kernel gives.
    set fh [open /proc/sys/kernel/pid_max]; set dead [expr {[string trim [read $fh]] + 1}]; close $fh
    foreach f [list $dir/ngspice.out.$dead [cibra::runner::root]/.todo.$dead] {
        set fh [open $f w]; puts $fh "half a run"; close $fh
    }
    lassign [cibra::runner::run {*}$job] dir2 text
    list [string equal $dir $dir2] [llength [rb_partial [cibra::runner::root]]] [dict get [cibra::measure::collect $dir $text vb__B__c0] vb__B__c0]
} -cleanup {
    runs_back
} -match glob -result {1 0 0.76*}

# ---- 8. the cache's digest, missing measures, monotone tables ---------------

test runner-digest-1 {an output changed after its run (sentinel kept) is run again, and the value is the run's} -setup {
    runs_into [makeDirectory rb-digest]
} -body {
    lassign [cibra::runner::run {*}[rb_job 0 2n]] dir text
    set v0 [cibra::measure::collect $dir $text vb__B__c0]
    rb_rewrite $dir/ngspice.out 7.674558e-01 9.674558e-01
    set before [dict get [cibra::runner::stats] runs]
    lassign [cibra::runner::run {*}[rb_job 0 2n]] dir text
    list [expr {[dict get [cibra::runner::stats] runs] - $before}] [string equal $v0 [cibra::measure::collect $dir $text vb__B__c0]]
} -cleanup {
    runs_back
} -result {1 1}

test runner-digest-2 {an output without its digest is run again; with it, a hit} -setup {
    runs_into [makeDirectory rb-digest]
} -body {
    lassign [cibra::runner::run {*}[rb_job 0 2n]] dir text
    file delete $dir/ngspice.sum
    set s0 [cibra::runner::stats]
    cibra::runner::run {*}[rb_job 0 2n]
    set s1 [cibra::runner::stats]
    cibra::runner::run {*}[rb_job 0 2n]
    set s2 [cibra::runner::stats]
    list [expr {[dict get $s1 runs] - [dict get $s0 runs]}] [expr {[dict get $s2 cached] - [dict get $s1 cached]}]
} -cleanup {
    runs_back
} -result {1 1}

test runner-missing-1 {a cached output with its sentinel and digest but a measure missing is run once more and read again} -setup {
    runs_into [makeDirectory rb-missing]
} -body {
    lassign [cibra::runner::run {*}[rb_job 0 2n]] dir text
    # As a later process finds it: a cache entry, its output lacking the
    # measure though its digest matches.
    dict unset ::cibra::runner::fresh $dir
    rb_rewrite $dir/ngspice.out vb__b__c0 other
    set fh [open $dir/ngspice.sum w]; puts $fh [cibra::runner::Digest $dir/ngspice.out]; close $fh
    lassign [cibra::runner::run {*}[rb_job 0 2n]] dir text
    set before [dict get [cibra::runner::stats] runs]
    set v [cibra::measure::collect $dir $text vb__B__c0]
    list [expr {[dict get [cibra::runner::stats] runs] - $before}] [dict get $v vb__B__c0]
} -cleanup {
    runs_back
} -match glob -result {1 0.76*}

test runner-missing-2 {a measure still missing after the run made again: MEASMISSING saying to remove the folder} -setup {
    runs_into [makeDirectory rb-missing]
} -body {
    lassign [cibra::runner::run {*}[rb_job 0 2n]] dir text
    dict unset ::cibra::runner::fresh $dir
    dict unset ::cibra::runner::reran $dir
    cibra_error {cibra::measure::collect $dir $text {vb__B__c0 vc__B__c0}}
} -cleanup {
    runs_back
} -match glob -result [list MEASMISSING "MEASMISSING: measure vc__B__c0 missing from [file join [temporaryDirectory] rb-missing]/rc0-*/deck.sp at c 0; the run was made again and still lacks it: remove the folder [file join [temporaryDirectory] rb-missing]/rc0-*"]

test runner-missing-3 {a measure missing from a run made in this process is MEASMISSING at once, the message as before} -setup {
    runs_into [makeDirectory rb-missing3]
} -body {
    lassign [cibra::runner::run {*}[rb_job 0 2n]] dir text
    set before [dict get [cibra::runner::stats] runs]
    set r [cibra_error {cibra::measure::collect $dir $text vc__B__c0}]
    list [expr {[dict get [cibra::runner::stats] runs] - $before}] [lindex $r 0] \
        [string equal [lindex $r 1] "MEASMISSING: measure vc__B__c0 missing from $dir/deck.sp at c 0"]
} -cleanup {
    runs_back
} -result {0 MEASMISSING 1}

test runner-monotone-1 {a delay that falls with load is NOTMONOTONE naming the table and point; growing tables pass} -body {
    set arc [dict create from A to Y]
    set good [dict create cell_rise {{1 2 3} {2 3 4}} cell_fall {{1 1 2} {2 3 4}} \
        rise_transition {{1 2 3} {2 3 4}} fall_transition {{1 2 3} {2 3 4}}]
    set bad [dict replace $good fall_transition {{1 2 3} {2 4 3.5}}]
    list [cibra_error {cibra::char::Monotone cibra_inv_1 $arc $good /r}] \
        [cibra_error {cibra::char::Monotone cibra_inv_1 $arc $bad /r}]
} -result {{OK {}} {NOTMONOTONE {NOTMONOTONE: cibra_inv_1 A_to_Y fall_transition falls with load at s1 l2: 3.5 s after 4 s at l1 (run folder /r)}}}

# ==== cli ============================================================
# what a newcomer meets at the command line: each
# command's help and usage from its declaration (lib/core/commands.tcl),
# every flag with its unit, messages in the user's units, progress lines on
# stderr (stdout unchanged), and reports and printed tables in the field's
# units (ps, fF, fC, uA, fJ, nW).
set ::sample [file join $::cibra::root liberty cibra_tt_025C_1v80.lib]

# The progress lines of a stderr text, in order.
proc ::progress_lines {text} {
    return [regexp -all -inline -line {^progress \S+ \d+/\d+$} $text]
}

# ---- 10: help and usage from the declaration, flags with their units ----------------------

test badinput-cli-help-1 {every command's --help, -h and help CMD print its declared help on stdout, nothing on stderr, exit 0} -body {
    lmap name [cibra::commands::names] {
        set want [list 0 [cibra::commands::help $name] ""]
        list $name [expr {[cibra_cli_split $name --help] eq $want}] [expr {[cibra_cli_split $name -h] eq $want}] \
            [expr {[cibra_cli_split help $name] eq $want}]
    }
} -result {{liberty 1 1 1} {verify 1 1 1} {chain 1 1 1} {qcrit 1 1 1} {kitcheck 1 1 1} {study 1 1 1}}

test badinput-cli-help-2 {every command that needs an argument, run with none: its declared usage on stderr, nothing on stdout, exit 2} -body {
    lmap name [cibra::commands::names] {
        if {![cibra::commands::needsargs $name]} continue
        list $name [expr {[cibra_cli_split $name] eq [list 2 "" [cibra::commands::usage $name]]}]
    }
} -result {{liberty 1} {verify 1} {chain 1} {qcrit 1} {kitcheck 1}}

test badinput-cli-help-3 {a bad flag: the error's first line, then the command's declared usage, on stderr, exit 2} -body {
    lassign [cibra_cli_split chain x.sp -cell c -tau 1] code out err
    list $code $out [lindex [split $err \n] 0] [expr {[join [lrange [split $err \n] 1 end] \n] eq [cibra::commands::usage chain]}]
} -result {2 {} {BADFLAG: unknown flag "-tau"; known: -cell, -corner, -i0, -input, -kind, -kit, -length, -odd-cell, -tb} 1}

test badinput-cli-flags-1 {every flag a command parses is in its usage, and each declared unit is printed with its flag} -body {
    set bad {}
    foreach name [cibra::commands::names] {
        set usage [cibra::commands::usage $name]
        dict for {flag f} [dict get [cibra::commands::get $name] flags] {
            set meta [expr {[dict exists $f value] ? " [dict get $f value]" : ""}]
            set lines [split $usage \n]
            set i [lsearch -regexp $lines "^  [string map {| \\|} $flag$meta] "]
            if {$i < 0} { lappend bad "$name $flag: not in the usage"; continue }
            # The flag's line and the lines its help wraps onto.
            set line [lindex $lines $i]
            while {[string match "    *" [lindex $lines [incr i]]]} { append line " " [string trim [lindex $lines $i]] }
            if {$line eq ""} { lappend bad "$name $flag: not in the usage"; continue }
            if {[dict exists $f unit] && ![string match "*(in [dict get $f unit]*" $line]} {
                lappend bad "$name $flag: no unit [dict get $f unit]"
            }
        }
        set argv [dict get {liberty {n.sp -cell c -o x.lib} verify {x.lib -netlist d} chain {d -cell c}
            qcrit {d -cell c} kitcheck {c} study {}} $name]
        foreach key [dict keys [cibra::commands::parse $name $argv]] {
            if {$key ne "args" && ![string match "*\n  -$key*" $usage]} { lappend bad "$name -$key: parsed, not in the usage" }
        }
    }
    set bad
} -result {}

test badinput-cli-flags-2 {the quantity flags and their units: -tb in s, -length in stages, -i0 in uA (the strike's user unit)} -body {
    set out {}
    foreach name [cibra::commands::names] {
        dict for {flag f} [dict get [cibra::commands::get $name] flags] {
            if {[dict exists $f unit]} { lappend out "$name $flag [dict get $f unit]" }
        }
    }
    list $out [lindex $cibra::strike::userunit 0]
} -result {{{chain -length stages} {chain -tb s} {chain -i0 uA} {qcrit -length stages} {qcrit -tb s}} uA}

# ---- 10: messages in the user's units ------------------------------------------------------

test badinput-cli-units-1 {a bisection that did not converge names its bracket in uA, the user's unit of I0, not A} -body {
    list [cibra_error {cibra::rounds::converged 99.8e-6 100e-6 INV001}] [cibra_error {cibra::rounds::converged 0 0 INV001}]
} -result {{NOCONV {NOCONV: bisection on I0 for INV001 did not converge: bracket [99.8, 100] uA is 0.002 of its upper end, bound 0.002 (the count of halvings follows spec bisect_bound)}} {NOCONV {NOCONV: bisection on I0 for INV001 did not converge: bracket [0, 0] uA is 1 of its upper end, bound 0.002 (the count of halvings follows spec bisect_bound)}}}

test badinput-cli-units-2 {-tb given in ps (off by 1e12) or under tau_alpha: BADVALUE in s, the unit -tb is given in, exit 2, before any run} -setup {
    runs_into [makeDirectory runs-tb]
} -body {
    set out {}
    foreach tb {360 1e-13 5e-12 10e-12} {
        lassign [cibra_cli_split qcrit $::cases -cell cibra_inv_1 -length 8 -tb $tb] code o e
        lappend out [list $code $o [lindex [split $e \n] 0]]
    }
    list $out [glob -nocomplain -directory $::env(CIBRA_RUNS) *]
} -cleanup {
    removeDirectory [file tail $::env(CIBRA_RUNS)]
    runs_back
} -result {{{2 {} {BADVALUE: -tb must lie in [1e-12, 1e-6] s, got 360 s}} {2 {} {BADVALUE: -tb must lie in [1e-12, 1e-6] s, got 1e-13 s}} {2 {} {BADVALUE: -tb (5e-12 s) must exceed tau_alpha (10e-12 s)}} {2 {} {BADVALUE: -tb (10e-12 s) must exceed tau_alpha (10e-12 s)}}} {}}

test badinput-cli-units-3 {-i0 that is no number: BADVALUE naming uA, exit 2, before any run} -setup {
    runs_into [makeDirectory runs-i0]
} -body {
    lassign [cibra_cli_split chain $::cases -cell cibra_inv_1 -length 8 -i0 250uA] code o e
    list $code $o [lindex [split $e \n] 0] [glob -nocomplain -directory $::env(CIBRA_RUNS) *]
} -cleanup {
    removeDirectory [file tail $::env(CIBRA_RUNS)]
    runs_back
} -result {2 {} {BADVALUE: I0 must be a number (in uA), got "250uA"} {}}

# ---- 12: reports and printed tables in the field's units ------------------------------------

test badinput-cli-report-1 {verify's entry types and their units: SI for the figures, the field's unit in print} -body {
    lmap e {cell_rise rise_transition rise_capacitance fall_capacitance leakage_power cell_leakage_power rise_power fall_power internal_power function timing_sense timing} {
        list $e [cibra::verify::unit $e] [lindex [cibra::figures::fieldunit [cibra::verify::unit $e]] 0]
    }
} -result {{cell_rise s ps} {rise_transition s ps} {rise_capacitance F fF} {fall_capacitance F fF} {leakage_power W nW} {cell_leakage_power W nW} {rise_power J fJ} {fall_power J fJ} {internal_power J fJ} {function V V} {timing_sense V V} {timing s ps}}

test badinput-cli-report-2 {kitcheck's text: the index points in ps and fF from the kit's ns and pF, the error columns named ratio} -body {
    set r [dict create kit sky130A corner tt_025C_1v80 source plain models combined cell c shipped /k/kit.lib \
        tables {cell_rise {n 4 signed 0.0123 median 0.02 worst 0.05}} \
        points {cell_rise {index_1 {0.01 0.5} index_2 {0.0005 0.1}}} dropped {cell_rise {}} \
        verdicts {cell_rise PASS} signed_verdicts {cell_rise PASS} limit 0.1]
    lrange [split [cibra::kitcompare::text $r] \n] 1 end
} -result {{points: the shipped table's own index points inside our grid (ps, fF)} {  cell_rise        input_net_transition {10 500} x total_output_net_capacitance {0.5 100}} {table            points  signed_median  median_abs    worst  limit unit  verdict} {cell_rise             4        +0.0123      0.0200   0.0500   0.10 ratio PASS}}

test badinput-cli-report-3 {figures.tsv keeps the field's units in its unit column (no SI column): a time in ps, a charge in fC, a current in uA, its limit alike} -setup {
    cibra::figures::reset
} -body {
    cibra::figures::add t.delay 12.5e-12 s 20e-12 max
    cibra::figures::add t.q 1.5e-15 C - report
    cibra::figures::add t.i0 250e-6 A 200e-6 min
    set f [cibra::figures::write [file join [temporaryDirectory] figures-units.tsv]]
    set fh [open $f]; set text [read $fh]; close $fh
    split [string trim $text] \n
} -cleanup {
    file delete [file join [temporaryDirectory] figures-units.tsv]
    cibra::figures::reset
} -result [list "figure\tvalue\tunit\tlimit\tverdict" "t.delay\t12.5\tps\t20\tPASS" "t.i0\t250\tuA\t200\tPASS" "t.q\t1.5\tfC\t-\tREPORTED"]

test badinput-cli-report-4 {the markdown reports in reports/ speak the field's units: no SI time, capacitance, charge, current or energy unit in a unit column} -body {
    set bad {}
    foreach f [lsort [glob -directory [file join $::cibra::root reports] *.md]] {
        set fh [open $f]; set lines [split [read $fh] \n]; close $fh
        foreach line $lines {
            if {[regexp {^\| [A-Za-z0-9_.]+ \| [^|]+ \| (s|F|C|A|J|W) \|} $line]} { lappend bad "[file tail $f]: $line" }
        }
    }
    set bad
} -result {}

# ---- 11: progress on stderr; 12: the printed tables (ngspice, cached runs) ------------------

test badinput-cli-progress-liberty {liberty: a progress line as its DC and its sweep session start, on stderr; stdout only "wrote FILE"} -body {
    set lib [file join [temporaryDirectory] progress_inv.lib]
    lassign [cibra_cli_split liberty [file join $::cases cibra_inv_1.sp] -cell cibra_inv_1 -o $lib] code out err
    list $code [expr {$out eq "wrote $lib"}] [progress_lines $err] \
        [regexp -line {^  one DC session per cell \(1\): } $err] [regexp -line {^  one sweep session per cell \(1\): } $err]
} -cleanup {
    file delete [file join [temporaryDirectory] progress_inv.lib]
} -result {0 1 {{progress liberty 1/2} {progress liberty 2/2}} 1 1}

test badinput-cli-progress-verify {verify: progress on stderr as its DC and verify sessions start; its table in ps, fF, fJ, nW, V with a unit column} -body {
    lassign [cibra_cli_split verify $::sample -netlist $::cases] code out err
    set lines [split $out \n]
    set bad {}
    set n 0
    foreach line [lrange $lines 1 end] {
        lassign $line cell arc entry worst limit unit points verdict
        incr n
        set want [lindex [cibra::figures::fieldunit [cibra::verify::unit $entry]] 0]
        if {[llength $line] != 8 || $unit ne $want} { lappend bad $line }
        # A delay's or transition's limit is at least 2 ps, printed as >= 2.
        if {$entry in {cell_rise cell_fall rise_transition fall_transition} && !($limit >= 2.0)} { lappend bad $line }
    }
    list $code [progress_lines $err] [regsub -all {\s+} [lindex $lines 0] " "] [expr {$n > 50}] $bad \
        [regexp {progress} $out]
} -result {0 {{progress verify 1/2} {progress verify 2/2}} {cell arc entry worst_err limit unit points verdict} 1 {} 0}

test badinput-cli-progress-qcrit {qcrit: a progress line as each of its four rounds starts, on stderr; stdout only the critical charges in fC and uA} -body {
    lassign [cibra_cli_split qcrit $::cases -cell cibra_inv_1 -length 8] code out err
    list $code [progress_lines $err] [regexp -all -line {^round [1-4]: } [string map {"  round" round} $err]] \
        [llength [split $out \n]] [regexp -all -line {^INV00[1-8] +(struck|propagated) +Q [0-9.]+ fC  I0 [0-9.]+ uA  fresh decks (PASS|FAIL|-)$} $out]
} -result {0 {{progress qcrit 1/4} {progress qcrit 2/4} {progress qcrit 3/4} {progress qcrit 4/4}} 4 4 4}

test badinput-cli-progress-chain {chain: a progress line as each of its four rounds starts, on stderr; none on stdout} -body {
    lassign [cibra_cli_split chain $::cases -cell cibra_inv_1 -length 8] code out err
    list [expr {$code in {0 1}}] [progress_lines $err] [regexp {progress} $out] [expr {[string length $out] > 0}]
} -result {1 {{progress chain 1/4} {progress chain 2/4} {progress chain 3/4} {progress chain 4/4}} 0 1}

test badinput-cli-progress-i0 {chain -i0, one session: no progress, stdout unchanged} -body {
    lassign [cibra_cli_split chain $::cases -cell cibra_inv_1 -kind load1 -length 8 -input 0 -tb 360e-12 -i0 300] code out err
    list $code [progress_lines $err] [llength [split $out \n]]
} -result {0 {} 17}

cleanupTests
