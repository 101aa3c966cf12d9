# reports.tcl -- the main job's short reports, made from its steps'
# results and the figures they gave (never re-read from a file).

# The reports of the run's RESULTS (step -> dict) into DIR: the figures of
# each report by prefix, with the text a step made for it.
proc cibra::study::Reports {results dir} {
    set rows [cibra::figures::rows]
    set files {}
    lappend files [cibra::figures::markdown [file join $dir liberty.md] "Liberty: verify and sign-off" \
        "The cell set's Liberty sample against fresh transistor-level runs, one session per cell, at points between the index values (worst error per cell, arc and entry type; gate [cibra::gate::text tol]; internal power [cibra::gate::text power]; capacitance and leakage [cibra::gate::text rel]), each cell's area by the spec's rule, read by OpenSTA and Yosys (warnings counted from their own output), mapped by Yosys (also by its default synth; abc -liberty), OpenSTA's report_power on the mapped adder at the spec's activity, a two-stage path timed and its power reported in OpenSTA against ngspice, and the mapped adder's path from cin to s2 that the SET study's inputs sensitise, timed with the other inputs held by set_case_analysis and simulated with them tied at those levels (gate [cibra::gate::text path]). The adder's worst path is in sta_adder3.md." \
        {area. verify. internal_power. sta. yosys. path. power.} $rows]
    lappend files [cibra::figures::markdown [file join $dir cells.md] "The drawn cells: drive" \
        "Each drawn cell's weakest pull-up and pull-down current per output (|Vgs| = |Vds| = VDD, from its DC session); the NAND2 and NOR2 are sized to match the x1 inverter (gate: spec drive_match). The weakest sets the cell's load index (spec load_rule)." \
        {drive.} $rows]
    if {[dict exists $results dff]} { lappend files [Dffreport $rows $dir] }
    if {[dict exists $results latch]} { lappend files [Latchreport $rows [dict get $results latch] $dir] }
    set k [dict get $results kit]
    set kitmd [file join $dir kit.md]
    cibra::deck::spit $kitmd [cibra::kitreport::tables [dict get $k crosscheck] [dict get $k driverows]][dict get $k text]
    lappend files $kitmd
    lappend files [cibra::figures::markdown [file join $dir set.md] "SET: critical charge and propagation" \
        "Chains (tests/cases/chains.txt) struck at INV001: critical charges by bisection on I0 in one ngspice session, checked by fresh single-point decks; pulse widths at every node against the four-region model (its k fitted at the corner on threshold points, the first section below) and the bare rule, every strike scored (region 2 gated at [cibra::gate::text region2]; regions 3/4 and whole-chain errors reported); the seegen cross-check of the strike. Every chain figure is in reports/figures.tsv (chain.KIND.SIZE.inI.*, and chain.KIND.SIZE.inI.VDD.* at each lower supply the supply step signed off, reports/supply.md, where k is refitted: k.KIT.CORNER.*); the gated summaries are below, the tables after them, each lower supply's at the end, with the critical charge and k against the supply in supply_qcrit.png and supply_k.png." \
        {k. seegen.} $rows {`./cibra study`} [dict get $results set text][dict get $results supplyset text]]
    set methodsmd [file join $dir methods.md]
    cibra::deck::spit $methodsmd [dict get $results methods text]
    lappend files $methodsmd
    lappend files [Mcreport [file join $dir montecarlo.md] $rows [dict get $results montecarlo text]]
    lappend files [cibra::figures::markdown [file join $dir run.md] "The study's run" \
        "Wall time of the study and the ngspice analysis time inside it; their ratio is the overhead (model loading, process start, Tcl)." \
        {study.} $rows]
    return $files
}

# The worst timed path of a mapped design as a short markdown report.
proc cibra::study::Pathreport {file lib mapped t} {
    set v [cibra::verilog::netlist $mapped adder3]
    set count [dict create]
    foreach i [dict get $v instances] { dict incr count [lindex $i 1] }
    set L [list "# adder3 on $lib: the worst path in OpenSTA" "" \
        "\`tests/cases/adder3.v\` (\`assign {cout, s} = a + b + cin;\`) mapped by Yosys (synth, abc -liberty) onto the project's Liberty \`liberty/$lib.lib\` only: [join [lmap {c n} [lsort -stride 2 -index 0 $count] {string cat "$n $c"}] {, }]. Timed by OpenSTA under the spec's SDC (input transition, load, no derate); the worst arrival over both output edges, with its path:" \
        "" "\`\`\`" [string trimright [dict get $t report]] "\`\`\`" "" "Made by \`./cibra study\`."]
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts $fh [join $L \n]
    close $fh
    return $file
}
