# study.tcl -- the main job: `cibra study`.
#
# On the drawn cell set (tests/cases/cells.txt) and the default kit:
# characterise every cell, write the set's Liberty sample, verify it against
# transistor runs, sign it off in OpenSTA and Yosys (a 3-bit adder mapped
# onto it, timed and its power reported), sweep the cells' supply and
# write and sign off the set's Liberty at each lower supply the sweep
# chooses (supply.tcl), cross-check the kit's own cells
# from their netlist and their layout against the shipped tables, run the
# SET study on the chains of tests/cases/chains.txt, then again at each
# lower supply signed off, k refitted there (supplyset.tcl), run ngspice's
# Monte Carlo on the chain list's cells (montecarlo.tcl), and write
# reports/figures.tsv, the reports and UNMET.md.  Each step (steps.tcl)
# returns a dict: its figure rows ({figure value unit limit kind}, added
# here), the files it wrote, and what its report needs; the reports
# (reports.tcl) are made from those.  Progress lines go to stderr; exit 1
# if any gated figure failed that unmet.tsv does not list, or a listed one
# passed.

namespace eval cibra::study {
    # The drawn cell set: one cell a line, "CELL" or "CELL matches CELL2"
    # (sized so its worst-case drive matches CELL2's); netlist CELL.sp beside.
    variable cellsfile [file join $::cibra::root tests cases cells.txt]
    # The SET study's chains: "KIND SIZE CELL ODDCELL TAU_BETA" a line.
    variable chainsfile [file join $::cibra::root tests cases chains.txt]
    # The figures other producers write into reports/figures.tsv, which
    # the main job keeps as they are: by producer, their prefixes
    # (scripts/producers.tcl).
    variable kept [cibra::spec::readdict [file join $::cibra::root scripts producers.tcl]]
    # The count of steps, set by run.
    variable steps 12
    # The Monte Carlo's samples per cell and kind (cmd's -samples).
    variable samples {}
}

# The lines of a list file that are neither blank nor comments (#): a flat
# list of line number, line, words.
proc cibra::study::Lines {file} {
    set out {}
    set lineno 0
    foreach line [split [cibra::deck::slurp $file] \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend out $lineno $line [regexp -all -inline {\S+} $line]
    }
    return $out
}

# The lines of a list file of WHAT (chain, cell), each of one of COUNTS
# words, else BADVALUE: "FILE line N: "LINE" USAGE"; a file with none is
# BADVALUE too.  A flat list of line number, line, words.
proc cibra::study::Records {file what counts usage} {
    set out {}
    foreach {lineno line words} [Lines $file] {
        if {[llength $words] ni $counts} {
            cibra::report::raise BADVALUE "$file line $lineno: \"$line\" $usage"
        }
        lappend out $lineno $line $words
    }
    if {![llength $out]} {
        cibra::report::raise BADVALUE "$file lists no $what"
    }
    return $out
}

# The study's chains: a list of dicts {kind size cell odd tb netlist}; a
# line "KIND SIZE CELL ODDCELL TAU_BETA", ODDCELL - for none, TAU_BETA the
# spec entry of the strike's tau_beta (tau_beta_1 ...).  Cells are
# tests/cases/CELL.sp beside the file.  A line of kind adder names the
# adder's netlist (CELL.sp) and in place of ODDCELL its scope (doc or
# all, cibra::adderset::setup), in the dict's key scope.
proc cibra::study::chains {{file {}}} {
    variable chainsfile
    if {$file eq ""} { set file $chainsfile }
    set out {}
    set kinds [concat $cibra::chain::kinds adder]
    foreach {lineno line words} [Records $file chain {5} "is not KIND SIZE CELL ODDCELL TAU_BETA"] {
        lassign $words kind size cell odd tbname
        if {$kind ni $kinds} {
            cibra::report::raise BADVALUE "$file line $lineno: chain kind \"$kind\" is not one of [join $kinds {, }]"
        }
        if {$kind eq "adder" && $odd ni {doc all}} {
            cibra::report::raise BADVALUE "$file line $lineno: the adder's scope \"$odd\" is neither doc nor all"
        }
        set c [dict create kind $kind size $size cell $cell odd [expr {$odd eq "-" || $kind eq "adder" ? "" : $odd}] \
            tb [cibra::spec::get $tbname] netlist [file dirname [file normalize $file]]]
        if {$kind eq "adder"} { dict set c scope $odd }
        lappend out $c
    }
    return $out
}

# The drawn cells: a list of dicts {cell netlist matches}.
proc cibra::study::cells {{file {}}} {
    variable cellsfile
    if {$file eq ""} { set file $cellsfile }
    set out {}
    set usage "is neither CELL nor CELL matches CELL2"
    foreach {lineno line words} [Records $file cell {1 3} $usage] {
        if {[llength $words] == 3 && [lindex $words 1] ne "matches"} {
            cibra::report::raise BADVALUE "$file line $lineno: \"$line\" $usage"
        }
        set cell [lindex $words 0]
        lappend out [dict create cell $cell netlist [file join [file dirname $file] $cell.sp] \
            matches [lindex $words 2]]
    }
    set names [lmap c $out {dict get $c cell}]
    foreach c $out {
        if {[dict get $c matches] ne "" && [dict get $c matches] ni $names} {
            cibra::report::raise BADVALUE "$file: [dict get $c cell] matches [dict get $c matches], which the list lacks"
        }
    }
    return $out
}

# The study's plan: what is characterised, from which netlist, at which
# corner and with which RC.  corners derives the corner-RC pairs from it
# (tests/spec.test compares them with the spec's corner_rc).
proc cibra::study::plan {kit corner} {
    set out {}
    foreach pc [concat [list $corner] [pvtcorners $kit]] {
        foreach c [cells] {
            lappend out [dict create cell [dict get $c cell] netlist [dict get $c netlist] source drawn corner $pc rc none]
        }
    }
    set x [cibra::kit::get $kit stdcells crosscheck]
    foreach c [concat [dict get $x corners] [dict get $x reduced]] {
        foreach cell [dict get $x cells] {
            lappend out [dict create cell $cell netlist kit source plain corner $c rc none compare only]
            lappend out [dict create cell $cell netlist layout source extracted corner $c rc extracted]
        }
    }
    return $out
}

# Corner-RC pairs of the plan: {corner rc ...}; a corner whose RC comes from
# layout is written CORNER@layout.  The plain kit netlist is compared only.
proc cibra::study::corners {{kit {}} {corner {}}} {
    set kit [cibra::kit::resolve $kit]
    set corner [cibra::kit::defaultcorner $kit $corner]
    set out {}
    foreach p [plan $kit $corner] {
        if {[dict exists $p compare]} continue
        set c [dict get $p corner]
        if {[dict get $p rc] eq "extracted"} { append c @layout }
        if {$c ni [dict keys $out]} { dict set out $c [dict get $p rc] }
    }
    return $out
}

proc cibra::study::Step {what} {
    variable steps
    variable done
    incr done
    cibra::report::progress study $done $steps
    puts stderr "  $what"
}

# cibra study: o is the option dict of its declaration (lib/core/commands.tcl).
proc cibra::study::cmd {o} {
    variable chainsfile
    if {[dict get $o chains] ne ""} { set chainsfile [file normalize [dict get $o chains]] }
    if {[dict get $o supplies] ni {all lowest}} {
        cibra::report::raise BADVALUE "-supplies [dict get $o supplies] is neither all nor lowest"
    }
    set ::cibra::study::supplies [dict get $o supplies]
    set ::cibra::study::samples [cibra::spec::get mc_samples]
    if {[dict get $o samples] ne ""} {
        set ::cibra::study::samples [cibra::flags::number -samples [dict get $o samples] int 2 [cibra::spec::get mc_samples]]
    }
    if {[dict get $o corners] ni {all sample}} {
        cibra::report::raise BADVALUE "-corners [dict get $o corners] is neither all nor sample"
    }
    set ::cibra::study::sample [expr {[dict get $o corners] eq "sample"}]
    if {[dict get $o flipflop] ni {yes no}} {
        cibra::report::raise BADVALUE "-flipflop [dict get $o flipflop] is neither yes nor no"
    }
    set ::cibra::study::flipflop [dict get $o flipflop]
    if {[dict get $o latch] ni {all sample}} {
        cibra::report::raise BADVALUE "-latch [dict get $o latch] is neither all nor sample"
    }
    set ::cibra::study::latch [dict get $o latch]
    set out [dict get $o out]
    if {$out eq ""} { set out $::cibra::root }
    # The output folder, checked before any run: a folder, writable.
    if {[file exists $out] && ![file isdirectory $out]} {
        cibra::report::raise BADVALUE "-out $out is a file, not a folder"
    }
    if {[file exists $out] && ![file writable $out]} {
        cibra::report::raise NOFILE "-out $out is not writable"
    }
    set kit [cibra::kit::resolve [dict get $o kit]]
    set r [run $kit [cibra::kit::defaultcorner $kit [dict get $o corner]] $out]
    puts "wrote [join [dict get $r files] {, }]"
    set j [cibra::figures::judge [cibra::unmet::figures]]
    foreach f [dict get $r failed] {
        if {$f ni [dict get $j failed]} { puts stderr "unmet (listed in unmet.tsv): $f" }
    }
    if {[llength [dict get $j failed]]} {
        cibra::report::raise FIGURE "[llength [dict get $j failed]] figures out of tolerance: [join [dict get $j failed] {, }]"
    }
    if {[llength [dict get $j stale]]} {
        cibra::report::raise FIGURE "[llength [dict get $j stale]] figures listed in unmet.tsv do not fail; remove them from the list: [join [dict get $j stale] {, }]"
    }
    return 0
}

proc cibra::study::run {kit corner out} {
    variable done 0
    variable steps
    # Twelve steps (the latching window's among them), the flip-flop's
    # unless -flipflop no, and one more for each adder of the chain list.
    variable flipflop
    if {![info exists flipflop]} { set flipflop yes }
    set chains [chains]
    set steps [expr {12 + ($flipflop eq "yes") + [llength [lsearch -all -index 1 [lmap c $chains {list kind [dict get $c kind]}] adder]]}]
    cibra::kit::check $kit
    cibra::kit::corner $corner $kit
    set t0 [clock milliseconds]
    set a0 [dict get [cibra::runner::stats] analysis]
    cibra::figures::reset
    set cells [cells]
    set lib [file join $out liberty cibra_${corner}.lib]
    set first [lindex $cells 0]
    set results [dict create]
    dict set results characterise [Characterise $cells $kit $corner $lib]
    dict set results verify [Verify $lib $cells $kit $corner]
    dict set results signoff [Signoff $lib $first $kit $corner $out]
    if {$flipflop eq "yes"} { dict set results dff [Dff $lib $kit $corner $out] }
    dict set results supply [Supply $cells $kit $corner $out]
    dict set results pvt [Pvt $cells $kit $out]
    dict set results kit [Kit $kit $corner $out]
    dict set results set [Set $chains [dict get $first netlist] [dict get $first cell] $kit $corner]
    dict set results supplyset [Supplyset $chains $kit $corner [dict get $results supply] [dict get $results set] $out]
    dict set results methods [Methods [dict get $results set] $lib $kit $corner $out]
    dict set results montecarlo [Montecarlo $chains $kit $corner $out [Samples]]
    dict set results latch [Latch $kit $corner [Latchlib $out $corner] [dict get $results set]]
    dict set results run [Runfigures $t0 $a0]
    set files {}
    dict for {step r} $results {
        foreach row [dict get $r rows] { cibra::figures::add {*}$row }
        if {[dict exists $r files]} { lappend files {*}[dict get $r files] }
    }
    variable kept
    lappend files [cibra::figures::write [file join $out reports figures.tsv] [concat {*}[dict values $kept]]]
    lappend files {*}[Reports $results [file join $out reports]]
    lappend files [Supplyreport [dict get $results supply] [cibra::figures::rows] [file join $out reports supply.md]]
    lappend files [Pvtreport [dict get $results pvt] [cibra::figures::rows] [file join $out reports pvt.md]]
    lappend files [cibra::unmet::write [cibra::unmet::rows] [file join $out UNMET.md]]
    return [dict create files [lsort $files] failed [cibra::figures::failed]]
}

# The run's own figures: wall time, ngspice's analysis time within it and
# their ratio, runs made and found cached.
proc cibra::study::Runfigures {t0 a0} {
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set stats [cibra::runner::stats]
    set analysis [expr {[dict get $stats analysis] - $a0}]
    return [dict create rows [list \
        [list study.wall_time $wall sec - report] \
        [list study.ngspice_analysis_time $analysis sec - report] \
        [list study.overhead_ratio [expr {$analysis > 0 ? $wall / $analysis : 0}] ratio - report] \
        [list study.ngspice_runs [dict get $stats runs] count - report] \
        [list study.ngspice_runs_cached [dict get $stats cached] count - report]]]
}
