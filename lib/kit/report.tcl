# report.tcl -- reports/kit.md and its plot (reports/kit_worst.png).
#
# tables: from the cross-check's result, the signed and absolute medians
# per cell, corner, netlist and table type, one column pair per model
# library, and the drive of the drive cell's transistors.
# markdown: the parts that are not figures, from the cross-check's result:
# the comparison points of every comparison and the worst table's plot.
# plot: that table (ours from each model library, and the kit's shipped
# one) along total_output_net_capacitance at one input_net_transition,
# drawn by gnuplot (scripts/kit_plot.gp).

namespace eval cibra::kitreport {}

# The medians of cross-check result R (source -> models -> corner -> cell ->
# compare result) as a dict source -> cell -> corner -> table -> models ->
# {signed abs limit verdict}: where the result is gated (the client's
# library) both medians are judged by the gate against its limit (the signed
# one on either side), PASS only if both pass; REPORTED where not gated.
proc cibra::kitreport::Medians {r} {
    set out [dict create]
    dict for {source bymodels} $r {
        dict for {models bycorner} $bymodels {
            dict for {corner bycell} $bycorner {
                dict for {cell c} $bycell {
                    set gated [dict get $c gated]
                    set limit [dict get $c limit]
                    dict for {table signed} [dict get $c signed] {
                        set abs [dict get $c medians $table]
                        set verdict REPORTED
                        if {$gated} {
                            set verdict [cibra::gate::all [list [cibra::gate::bound $signed $limit abs] \
                                [cibra::gate::bound $abs $limit max]]]
                        }
                        dict set out $source $cell $corner $table $models \
                            [dict create signed $signed abs $abs limit $limit verdict $verdict]
                    }
                }
            }
        }
    }
    return $out
}

# A ratio in %: signed (+ shown) or, with SIGN 0, a magnitude.
proc cibra::kitreport::Pct {v {sign 1}} {
    if {![string is double -strict $v]} { return $v }
    return [format [expr {$sign ? "%+.1f" : "%.1f"}] [expr {100.0 * $v}]]
}

# The tables part of reports/kit.md (markdown text): the medians of
# cross-check result R, then the drive figures (rows as cibra::kitdrive::
# figures gives them).
proc cibra::kitreport::tables {r driverows} {
    set m [Medians $r]
    set modelsets {}
    dict for {source bycell} $m {
        dict for {cell bycorner} $bycell {
            dict for {corner bytable} $bycorner {
                dict for {table bymodels} $bytable { lappend modelsets {*}[dict keys $bymodels] }
            }
        }
    }
    set modelsets [lsort -unique $modelsets]
    set L [list "# Kit cross-check" "" \
        "The kit's cells characterised by Cibra (the same code as \`cibra liberty\`) from the kit's plain netlist and from Magic's extraction of their layout with the layout's stress terms (sa, sb), at each corner with each of the kit's model libraries, against the kit's shipped Liberty of that corner. Errors are taken at the shipped table's own index points that lie inside our grid (listed below), our table interpolated there; nothing is fitted to the shipped tables. Per cell, corner, netlist and table type over all arcs: the signed median of the relative error in % (+ ours slower or larger) and the median of its magnitude (|e|). The client's library (combined) is gated, both medians within [cibra::gate::text kit_plain] (plain) or [cibra::gate::text kit_extracted] (extracted); the per-corner library is reported beside it." \
        ""]
    set head "| cell | corner | netlist | table |"
    set rule "|---|---|---|---|"
    foreach models $modelsets {
        append head " $models signed % | $models \\|e\\| % |"
        append rule "---|---|"
    }
    append head " limit % | verdict |"
    append rule "---|---|"
    lappend L $head $rule
    foreach source [lsort [dict keys $m]] {
        foreach cell [lsort [dict keys [dict get $m $source]]] {
            foreach corner [lsort [dict keys [dict get $m $source $cell]]] {
                foreach table [lsort [dict keys [dict get $m $source $cell $corner]]] {
                    set d [dict get $m $source $cell $corner $table]
                    set line "| $cell | $corner | $source | $table |"
                    set limit -
                    set verdict -
                    foreach models $modelsets {
                        if {![dict exists $d $models]} { append line " - | - |"; continue }
                        set v [dict get $d $models]
                        append line " [Pct [dict get $v signed]] | [Pct [dict get $v abs] 0] |"
                        if {[dict get $v verdict] ne "REPORTED"} {
                            set limit [expr {round(100 * [dict get $v limit])}]
                            # A FAIL of any gated library stays.
                            if {$verdict ne "FAIL"} { set verdict [dict get $v verdict] }
                        }
                    }
                    lappend L "$line $limit | $verdict |"
                }
            }
        }
    }
    lappend L "" "## Drive of the transistors with and without their stress terms" "" \
        "Idsat (|Vgs| = |Vds| = VDD) of the extracted cell's two transistors, each alone, with the sa/sb its layout gives (stress) and without (nostress)." \
        "" "| figure | value | unit |" "|---|---|---|"
    foreach row $driverows {
        lassign $row figure value unit
        lassign [cibra::figures::fieldunit $unit] fu f
        lappend L "| $figure | [cibra::figures::fmt [expr {$value * $f}]] | $fu |"
    }
    lappend L "" "Pin capacitance errors are in reports/figures.tsv (kit_pin_error.*), reported." ""
    return [join $L \n]
}

# The worst gated table of cross-check result R among the extracted ones:
# {source models corner cell table signed}, the largest |signed median|.
proc cibra::kitreport::worst {r} {
    set best {}
    set top -1
    foreach source [lsort [dict keys $r]] {
        if {$source ne "extracted"} continue
        dict for {models bycorner} [dict get $r $source] {
            dict for {corner bycell} $bycorner {
                dict for {cell c} $bycell {
                    if {![dict get $c gated]} continue
                    dict for {q v} [dict get $c signed] {
                        if {abs($v) > $top} {
                            set top [expr {abs($v)}]
                            set best [list $source $models $corner $cell $q $v]
                        }
                    }
                }
            }
        }
    }
    if {$best eq ""} {
        cibra::report::raise BADVALUE "kit cross-check result has no gated extracted comparison to plot"
    }
    return $best
}

# The first arc's QUANTITY table of CELL in Liberty LIBFILE, in the file's
# own units, with the file's {time cap} scales to SI: whole 1 reads the
# whole library (ours: its tables take their index from templates), 0 only
# the cell group (the kit's large file, whose HEADER gives the units).
proc cibra::kitreport::Table {libfile cell quantity whole {header {}}} {
    if {$whole} {
        set lib [cibra::liberty::library $libfile]
        set arcs [cibra::liberty::arcs [cibra::liberty::cellgroup $lib $cell $libfile] [cibra::liberty::templates $lib]]
        set u [cibra::liberty::libunits $lib $libfile]
    } else {
        set arcs [cibra::liberty::arcs [cibra::liberty::cell $libfile $cell]]
        set u [cibra::liberty::units $header]
    }
    if {![llength $arcs] || ![dict exists [lindex $arcs 0] tables $quantity]} {
        cibra::report::raise BADLIB "$libfile: cell $cell has no $quantity table"
    }
    return [list [dict get [lindex $arcs 0] tables $quantity] [dict get $u time] [dict get $u cap]]
}

# Plot the worst table of cross-check result R (worst) into PNG with
# gnuplot: the kit's shipped values along its own load index at one of its
# slews inside our grid (the middle one), and ours from each model library
# interpolated at that slew along our load index; in ps and fF.  Returns
# the worst {source models corner cell table signed}.
proc cibra::kitreport::plot {r png} {
    lassign [worst $r] source models corner cell table signed
    set any [dict get $r $source $models $corner $cell]
    set header [cibra::liberty::kitheader [dict get $any kit] $corner]
    lassign [Table [dict get $any shipped] $cell $table 0 $header] shipped kts kcs
    # The middle of the shipped slews inside our grid: the same numbers as
    # the shipped index (points holds them as read).
    set used [dict get $any points $table index_1]
    set kslew [lindex $used [expr {[llength $used] / 2}]]
    set i [lsearch -exact -real [dict get $shipped index_1] $kslew]
    set slew [expr {$kslew * $kts}]
    set blocks {}
    set plots {}
    set lines {}
    foreach y [dict get $shipped index_2] v [lindex [dict get $shipped values] $i] {
        lappend lines [format "%.6g %.6g" [expr {$y * $kcs * 1e15}] [expr {$v * $kts * 1e12}]]
    }
    lappend blocks [join $lines \n]
    lappend plots "\$data index 0 with linespoints lw 2 pt 7 title \"shipped [file tail [dict get $any shipped]]\""
    set k 1
    foreach m [lsort [dict keys [dict get $r $source]]] {
        set c [dict get $r $source $m $corner $cell]
        lassign [Table [dict get $c lib] $cell $table 1] ours ots ocs
        set lines {}
        foreach y [dict get $ours index_2] {
            set v [cibra::liberty::bilinear $ours [expr {$slew / $ots}] $y]
            lappend lines [format "%.6g %.6g" [expr {$y * $ocs * 1e15}] [expr {$v * $ots * 1e12}]]
        }
        lappend blocks [join $lines \n]
        lappend plots "\$data index $k with linespoints pt 5 title \"ours, $source, $m models\""
        incr k
    }
    set title [format {%s %s at %s\ninput_net_transition %.4g ps; signed median over the table %+.1f %%} \
        $cell $table $corner [expr {$slew * 1e12}] [expr {100 * $signed}]]
    set script [cibra::deck::fill kit_plot.gp [dict create PNG $png TITLE $title YLABEL "$table (ps)" \
        DATA [join $blocks "\n\n\n"] PLOTS [join $plots ", \\\n     "]] scripts]
    cibra::tools::plot $png $script "the kit plot"
    return [list $source $models $corner $cell $table $signed]
}

# The parts of reports/kit.md that are not figures: the comparison points
# of every comparison in R, and the plot of WORST (file name PNG).
proc cibra::kitreport::markdown {r worst png drivecell} {
    lassign $worst source models corner cell table signed
    set h [cibra::liberty::kitheader [dict get $r $source $models $corner $cell kit] $corner]
    # Units as the field writes them: 1ns -> ns, (1, pf) -> pF.
    set tu [regsub {^1\s*} [dict get $h time_unit] {}]
    lassign [dict get $h capacitive_load_unit] cn cu
    set cu [expr {$cn == 1 ? "" : "[cibra::figures::fmt $cn] "}][string map {pf pF ff fF} [string tolower $cu]]
    set L [list "" "## The worst table" "" \
        [format "Of the gated extracted comparisons, %s of %s at %s (%s models) has the largest signed median, %+.1f %%: ours against the shipped table along total_output_net_capacitance at one input_net_transition of the shipped index inside our grid (first arc)." \
            $table $cell $corner $models [expr {100 * $signed}]] \
        "" "!\[$cell $table at $corner\]($png)" "" \
        "## Comparison points" "" \
        "The shipped table's own index values inside our grid (ours spans input_net_transition 0.01 to 0.5 ns and a load range set by the cell's own drive), the same for the four table types; in the shipped Liberty's units ($tu, $cu)." \
        "" "| cell | corner | netlist | models | input_net_transition ($tu) | total_output_net_capacitance ($cu) | points per arc |" \
        "|---|---|---|---|---|---|---|"]
    foreach source [lsort [dict keys $r]] {
        foreach models [lsort [dict keys [dict get $r $source]]] {
            foreach corner [lsort [dict keys [dict get $r $source $models]]] {
                foreach cell [lsort [dict keys [dict get $r $source $models $corner]]] {
                    set p [dict get $r $source $models $corner $cell points cell_rise]
                    set n [expr {[llength [dict get $p index_1]] * [llength [dict get $p index_2]]}]
                    lappend L "| $cell | $corner | $source | $models | [join [lmap v [dict get $p index_1] {format %.4g $v}] {, }] | [join [lmap v [dict get $p index_2] {format %.4g $v}] {, }] | $n |"
                }
            }
        }
    }
    lappend L "" "Left out (the shipped value is not positive, so no relative error; in the shipped units):" ""
    set none 1
    foreach source [lsort [dict keys $r]] {
        foreach models [lsort [dict keys [dict get $r $source]]] {
            foreach corner [lsort [dict keys [dict get $r $source $models]]] {
                foreach cell [lsort [dict keys [dict get $r $source $models $corner]]] {
                    set c [dict get $r $source $models $corner $cell]
                    foreach q [lsort [dict keys [dict get $c dropped]]] {
                        foreach d [dict get $c dropped $q] {
                            lassign $d from x y v
                            lappend L "- $cell $corner $source $models $q, arc from $from: ($x, $y) shipped $v ($tu)"
                            set none 0
                        }
                    }
                }
            }
        }
    }
    if {$none} { lappend L "- none" }
    lappend L "" "The drive figures are of $drivecell's extracted netlist." "" "Made by \`./cibra study\`."
    return [join $L \n]\n
}

# The worst gated table of one corner and netlist of cross-check result R,
# per table type: table -> {cell signed other} where signed is the gated
# library's signed median with the largest magnitude over the cells and
# other the same cell's with each other library (models -> signed).
proc cibra::kitreport::Worsttables {r source corner} {
    set out [dict create]
    dict for {models bycorner} [dict get $r $source] {
        if {![dict exists $bycorner $corner]} continue
        dict for {cell c} [dict get $bycorner $corner] {
            if {![dict get $c gated]} continue
            dict for {q v} [dict get $c signed] {
                if {[dict exists $out $q] && abs($v) <= abs([dict get $out $q signed])} continue
                set other [dict create]
                dict for {m bc} [dict get $r $source] {
                    if {$m ne $models && [dict exists $bc $corner $cell signed $q]} {
                        dict set other $m [dict get $bc $corner $cell signed $q]
                    }
                }
                dict set out $q [dict create cell $cell signed $v verdict [dict get $c verdicts $q] \
                    sverdict [dict get $c signed_verdicts $q] other $other]
            }
        }
    }
    return $out
}

# The share of a miss SIGNED (the gated library's signed median) that
# another library explains, whose same table is OTHER: 1 - |other| /
# |signed|, 0 where the other is no nearer.
proc cibra::kitreport::Explained {signed other} {
    if {$signed == 0 || abs($other) >= abs($signed)} { return 0.0 }
    return [expr {1.0 - abs($other) / abs($signed)}]
}

# The reduced-supply section of reports/kit.md: per corner of CORNERS and
# netlist of cross-check result R, the worst gated table of each type with
# the same cell's from each other library and the share of the miss it
# explains; the drive cell's Idsat with its stress terms per library (DRIVE,
# cibra::kitdrive::idsat's rows); a line per corner saying what the miss
# means for a Liberty made with the gated library there.
proc cibra::kitreport::reduced {r drive corners} {
    if {![llength $corners]} { return "" }
    set any [lindex [dict values [lindex [dict values [lindex [dict values [lindex [dict values $r] 0]] 0]] 0]] 0]
    set gated [cibra::kit::get [dict get $any kit] models default]
    set L [list "" "## The kit's corners at reduced supply" "" \
        "Per corner and netlist, for each table type the cell whose signed median with the gated library (the client's) is largest, beside the same cell's with the kit's per-corner library, and the share of the miss the model libraries explain there (1 - |per-corner| / |client's|; 0 where the per-corner one is no nearer). The drive figures are the drive cell's extracted transistors with their stress terms, |Vgs| = |Vds| = VDD." "" \
        "| corner | netlist | table | cell | client's signed % | per-corner signed % | explained % | verdict |" \
        "|---|---|---|---|---|---|---|---|"]
    set lines {}
    foreach corner $corners {
        set fails 0
        set total 0
        set shares {}
        set signs {}
        foreach source [lsort [dict keys $r]] {
            set w [Worsttables $r $source $corner]
            foreach q [lsort [dict keys $w]] {
                set t [dict get $w $q]
                set others [dict values [dict get $t other]]
                set o [expr {[llength $others] ? [lindex $others 0] : ""}]
                set share [expr {$o eq "" ? "-" : [format %.0f [expr {100 * [Explained [dict get $t signed] $o]}]]}]
                set verdict [cibra::gate::all [list [dict get $t verdict] [dict get $t sverdict]]]
                lappend L "| $corner | $source | $q | [dict get $t cell] | [Pct [dict get $t signed]] | [Pct $o] | $share | $verdict |"
                if {$verdict eq "FAIL"} {
                    if {$share ne "-"} { lappend shares $share }
                    lappend signs [dict get $t signed]
                }
            }
            dict for {models bycorner} [dict get $r $source] {
                if {![dict exists $bycorner $corner]} continue
                dict for {cell c} [dict get $bycorner $corner] {
                    if {![dict get $c gated]} continue
                    dict for {q v} [dict get $c verdicts] {
                        incr total
                        if {$v ne "PASS" || [dict get $c signed_verdicts $q] ne "PASS"} { incr fails }
                    }
                }
            }
        }
        lappend lines [Reducedline $corner $fails $total $shares $signs [Driveratio $drive $corner $gated]]
    }
    lappend L "" {*}$lines
    return [join $L \n]\n
}

# The client's library's Idsat over the per-corner one's at CORNER, with
# the stress terms, per device type: {n RATIO p RATIO}, empty where either
# library's is missing.  GATED is the client's library (the kit's default);
# the other the one the rows hold beside it.
proc cibra::kitreport::Driveratio {drive corner gated} {
    set by [dict create]
    foreach d $drive {
        if {[dict get $d corner] ne $corner || [dict get $d stress] ne "stress"} continue
        dict set by [dict get $d type] [dict get $d models] [dict get $d idsat]
    }
    set out [dict create]
    dict for {type bym} $by {
        if {[dict size $bym] != 2 || ![dict exists $bym $gated]} continue
        set other [lindex [dict keys [dict remove $bym $gated]] 0]
        dict set out $type [expr {[dict get $bym $gated] / [dict get $bym $other]}]
    }
    return $out
}

# The line of one corner: the gated tables that miss, the median share of
# the failing ones the models explain, the drive ratios, and what it means
# for a Liberty made with the gated library at that corner.
proc cibra::kitreport::Reducedline {corner fails total shares signs ratios} {
    set s "- **$corner**: $fails of the client's $total gated medians miss"
    if {!$fails} { return "$s; a Liberty made with the client's models there stands within the statement's bound against the kit's own tables." }
    set neg [llength [lmap v $signs {expr {$v < 0 ? $v : [continue]}}]]
    set dir [expr {$neg * 2 > [llength $signs] ? "faster" : "slower"}]
    append s ", most with ours $dir"
    if {[llength $shares]} {
        append s "; of the worst failing tables the model libraries explain a median [format %.0f [cibra::kitcompare::median $shares]] %"
    }
    if {[dict size $ratios]} {
        append s " (the drive cell's Idsat with the client's library against the per-corner one's: nfet [Pct [expr {[dict get $ratios n] - 1}]] %, pfet [Pct [expr {[dict get $ratios p] - 1}]] %)"
    }
    set worst [lindex [lsort -real -decreasing [lmap v $signs {expr {abs($v)}}]] 0]
    append s [format ". A Liberty made with the client's models at this supply is %s than the kit's own tables, by up to %.0f %% on a table's median (%s); what the models do not explain is the netlist's and the characterisation's." \
        $dir [expr {100 * $worst}] [expr {$dir eq "faster" ? "optimistic for setup timing" : "pessimistic for setup timing, optimistic for hold"}]]
    return $s
}
