# supplyset.tcl -- the main job's step of the SET study at the lower
# supplies: at each chosen supply the supply step signed off (all, or the
# lowest in CI), k of that corner refitted on the same stage kinds as the
# nominal one's (lib/set/kinject.tcl), then the chains of the list that
# tests/cases/chains_supply.txt holds (the x1 chains) with that k, every
# chain's sessions at every supply side by side (lib/set/rounds.tcl):
# critical charges of the struck nodes and the propagated one with their
# fresh decks, the widths, the Load3 width table and the direction table,
# the models scored.  The times that follow the
# gates' speed are stretched by each corner's time scale
# (lib/set/timescale.tcl).  Figures as at nominal with the supply in the
# name (chain.KIND.SIZE.inI.VDD.*, k.KIT.CORNER.*), plots of the critical
# charge and of k against the supply.

namespace eval cibra::study {
    # The chains the lower supplies run, of the study's list (one line a
    # chain, as chains.txt).
    variable supplychainsfile [file join $::cibra::root tests cases chains_supply.txt]
}

# The step: the chain list's chains, the supply step's result (its signed
# corners), the nominal SET step's result (set: its chain results and k,
# the plots' nominal points).  Returns rows, files, text (set.md's
# sections), and per corner its k result and chain results.
proc cibra::study::Supplyset {chains kit corner supply set out} {
    variable supplychainsfile
    set corners [dict get $supply signed]
    set all $chains
    # The chains of the list that tests/cases/chains_supply.txt holds.
    set keep [lmap c [chains $supplychainsfile] {Chainkey $c}]
    set chains [lmap c $chains {expr {[Chainkey $c] in $keep ? $c : [continue]}}]
    # The CI sample (-supplies lowest) strikes them with the input at 0
    # only (Load3's broadening input, Table 6's); the study at 0 and 1.
    variable supplies
    set inputs [expr {$supplies eq "lowest" ? {0} : {0 1}}]
    Step "SET at the lower supplies ([join $corners {, }]): k of each on every stage kind, [llength $chains] chains x [llength $inputs] inputs: critical charges, widths, models"
    if {![llength $corners] || ![llength $chains]} {
        return [dict create rows {} files {} text "" corners {}]
    }
    set kinds [cibra::kinject::kinds $kit [concat [chains [file join $::cibra::root tests cases chains.txt]] $all]]
    set setups {}
    set sizes {}
    set bycorner [dict create]
    foreach lc $corners {
        set kc [cibra::kinject::corner $kit $lc $kinds]
        dict set bycorner $lc k $kc
        foreach c $chains {
            foreach input $inputs {
                set s [cibra::rounds::setup [dict get $c netlist] [dict get $c cell] [dict create kit $kit corner $lc \
                    kind [dict get $c kind] odd-cell [dict get $c odd] length [cibra::spec::get chain_length] \
                    input $input tb [dict get $c tb]]]
                lappend setups [dict set s kfit [dict get $kc fit]]
                lappend sizes [dict get $c size]
            }
        }
    }
    set results [lmap r [cibra::rounds::studies $setups] size $sizes {dict set r size $size}]
    set rows {}
    set text ""
    foreach lc $corners {
        set rs [lmap r $results {expr {[dict get $r setup corner] eq $lc ? $r : [continue]}}]
        dict set bycorner $lc results $rs
        set kc [dict get $bycorner $lc k]
        lappend rows {*}[cibra::kreport::figures $kc]
        foreach r $rs { lappend rows {*}[cibra::chainreport::figures $r] }
        set v [format %.2f [dict get [cibra::kit::corner $lc $kit] vdd]]
        append text \n [cibra::kreport::markdown $kc] \n [cibra::chainreport::markdown $rs "Chains at $v V ($lc)"]
    }
    set dir [file join $out reports]
    file mkdir $dir
    set nominal [dict create $corner [dict create k [dict get $set k] results [dict get $set results]]]
    set all [dict merge $nominal $bycorner]
    set files [list [Supplysetplot $all $kit qcrit [file join $dir supply_qcrit.png]] \
        [Supplysetplot $all $kit k [file join $dir supply_k.png]]]
    return [dict create rows $rows files $files text $text corners $bycorner]
}

# A chain of a list as the words that name it: kind size cell odd tb.
proc cibra::study::Chainkey {c} {
    return [list [dict get $c kind] [dict get $c size] [dict get $c cell] [dict get $c odd] [dict get $c tb]]
}

# One plot against the supply (scripts/supply_plot.gp) of every corner of
# bycorner (corner -> {k results}): qcrit, each chain's critical charge at
# INV001 and the one propagated to its last node where a strike reaches it
# (fC, a line each a chain and input); or k, the corner's k with its
# threshold points' range.
proc cibra::study::Supplysetplot {bycorner kit q png} {
    set series [dict create]
    dict for {lc r} $bycorner {
        set v [dict get [cibra::kit::corner $lc $kit] vdd]
        if {$q eq "k"} {
            set ks [lmap p [dict get $r k points] {dict get $p k}]
            dict lappend series k [format "%.4g %.6g %.6g %.6g" $v [dict get $r k fit k] \
                [tcl::mathfunc::min {*}$ks] [tcl::mathfunc::max {*}$ks]]
            continue
        }
        foreach c [dict get $r results] {
            set name [cibra::chainreport::Name $c]
            set last [cibra::chain::node [dict get $c setup chain length]]
            foreach {node label} [list INV001 $name $last "$name $last"] {
                set qc [dict get $c qcrit $node]
                if {[dict get $qc found]} { dict lappend series $label [format "%.4g %.6g" $v [expr {[dict get $qc q] * 1e15}]] }
            }
        }
    }
    set blocks {}
    set plots {}
    set k 0
    dict for {name lines} $series {
        lappend blocks [join [lsort -real -index 0 $lines] \n]
        if {$q eq "k"} {
            lappend plots "\$data index $k with yerrorbars pt 7 ps 0.6 title \"the threshold points' range\"" \
                "\$data index $k with lines title \"k (their median)\""
        } else {
            set dash [expr {[string match *INV??? $name] ? "dt 2 " : ""}]
            lappend plots "\$data index $k with linespoints ${dash}pt 7 ps 0.5 title \"$name\""
        }
        incr k
    }
    if {$q eq "k"} {
        lassign [cibra::spec::get k_band] lo hi
        set title "k per supply (bars: its threshold points; dashed: spec k_band), tt 25 C"
        set ylabel "k (w_min / tp)"
        set log "unset logscale y"
        lappend plots "$lo with lines dt 2 lc rgb \"black\" notitle" "$hi with lines dt 2 lc rgb \"black\" notitle"
    } else {
        set title "critical charge: INV001 solid, propagated to the last node dashed; tt 25 C"
        set ylabel "critical charge (fC)"
        set log "set logscale y"
    }
    set script [cibra::deck::fill supply_plot.gp [dict create PNG $png TITLE $title YLABEL $ylabel LOG $log \
        DATA [join $blocks "\n\n\n"] PLOTS [join $plots ", \\\n     "]] scripts]
    return [cibra::tools::plot $png $script "the supply plot"]
}
