# montecarlo.tcl -- the main job's Monte Carlo step: ngspice's own Monte
# Carlo (lib/set/montecarlo.tcl) on the cells of the chain list, the
# statement's "ngspice's built-in Monte Carlo with a fixed seed and 50
# samples on critical charge": per cell the critical charge of INV001 of
# its Load1 chain with the input at 0 and at 1, tpLH/tpHL and the Load3
# stage pair's dtp, with process variation and with mismatch apart; the
# fresh decks of spec mc_fresh_step; the figures, a histogram per kind
# and the text of reports/montecarlo.md.  The CI sample runs the CI chain
# list's cell (x1) at fewer samples (cibra study -samples), its figures
# named as the full study's.

# The Monte Carlo's samples per cell and kind: cmd's -samples, else the
# spec's.
proc cibra::study::Samples {} {
    variable samples
    if {$samples eq ""} { return [cibra::spec::get mc_samples] }
    return $samples
}

# The cells of the chain list, one per size: the first chain line of each
# size (the adder aside) gives its stage cell, netlist folder and tau_beta.
# A list of dicts size cell netlist tb.
proc cibra::study::Mccells {chains} {
    set out {}
    set seen {}
    foreach c $chains {
        if {[dict get $c kind] eq "adder" || [dict get $c size] in $seen} continue
        lappend seen [dict get $c size]
        lappend out [dict create size [dict get $c size] cell [dict get $c cell] netlist [dict get $c netlist] tb [dict get $c tb]]
    }
    return $out
}

# The step: the Monte Carlo of the chain list's cells at CORNER, SAMPLES
# samples a cell and kind; the histograms under OUT/reports.  Returns rows,
# files, text (of montecarlo.md) and results.
proc cibra::study::Montecarlo {chains kit corner out samples} {
    set cells [Mccells $chains]
    set kinds $cibra::montecarlo::kinds
    Step "Monte Carlo: [join [lmap c $cells {dict get $c size}] {, }] x [join $kinds {, }], $samples samples each: critical charge of INV001 (input 0 and 1), tpLH/tpHL, Load3 pair dtp; fresh decks"
    set setups [lmap c $cells {
        cibra::montecarlo::setup $kit $corner [dict get $c netlist] [dict get $c cell] [dict get $c tb]
    }]
    set results [lmap r [cibra::montecarlo::run $setups $samples $kinds] c $cells {dict set r size [dict get $c size]}]
    set rows [cibra::mcreport::figures $results $kinds]
    set dir [file join $out reports]
    set files {}
    set pngs [dict create]
    foreach k $kinds {
        dict set pngs $k mc_$k.png
        lappend files [cibra::mcreport::plot $results $k [file join $dir mc_$k.png]]
    }
    return [dict create rows $rows files $files results $results text [cibra::mcreport::markdown $results $kinds $pngs]]
}

# reports/montecarlo.md (FILE): the figures' table of ROWS (the mc. ones),
# then the step's TEXT.
proc cibra::study::Mcreport {file rows text} {
    return [cibra::figures::markdown $file "Monte Carlo: critical charge and tpLH/tpHL" \
        "ngspice's own Monte Carlo on the cells of the chain list, process variation and mismatch apart, a fixed seed per kind: per sample the critical charge of INV001 of the cell's Load1 chain with the input at 0 and at 1 (bisection on I0), tpLH/tpHL of the Load1 stage and the Load3 stage pair's dtp; mean, standard deviation, min, max and p02 (the charge all samples but one in fifty exceed); fresh batch decks of a fixed choice of samples, each drawing its sample again, must upset at Q x 1.02 and must not at Q x 0.98 (gate: the count of samples that miss, 0). Names: mc.KIND.load1.SIZE.inI.qcrit.*, mc.KIND.CELL.tplh|tphl.*, mc.KIND.load3.SIZE.pair_dtp.*; mc.nominal.* the same short chains at the corner's own models." \
        {mc.} $rows {`./cibra study`} $text]
}
