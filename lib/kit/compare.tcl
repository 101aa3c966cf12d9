# compare.tcl -- the kit cross-check: our Liberty of a kit cell against
# the kit's shipped Liberty of the same cell and corner.
#
# The shipped file is read only to compare (cibra::liberty::cell), never
# copied, and nothing is fitted to it.  Errors are taken at the shipped
# table's own index points that lie inside our grid (points): our table is
# interpolated there (cibra::liberty::bilinear, bilinear as OpenSTA) after
# converting units, the kit's value is the one it ships at that point.
# Relative error = (ours - kit) / kit, + ours slower or larger.  Per table
# type (cell_rise cell_fall rise_transition fall_transition), over all points
# of all arcs: the signed median (the kit_median figure) and the median of
# |relative error|; the spec's kit_median_plain / kit_median_extracted bound
# both.  Pin capacitance errors are reported beside them, not gated.
#
# The cross-check runs kit cells at several corners, from the kit's plain
# netlist and from the netlist extracted from their layout (with the
# layout's stress terms, cibra::layout::extract), with each of the kit's
# model libraries (cibra::kit::withmodels); `cibra kitcheck` runs one.

namespace eval cibra::kitcompare {
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
}

# Median of a list of numbers (mean of the middle two for an even count).
proc cibra::kitcompare::median {values} {
    set n [llength $values]
    if {!$n} {
        cibra::report::raise BADVALUE "median of no values"
    }
    set s [lsort -real $values]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# The comparison points of table KIT against table OURS: the positions of
# the kit's own index_1 and index_2 values that lie inside our index range
# (ours converted to the kit's units by xs, ys; ends included).  Returns
# {positions_1 positions_2}.
proc cibra::kitcompare::points {ours kit {xs 1.0} {ys 1.0}} {
    set out {}
    foreach axis {index_1 index_2} s [list $xs $ys] {
        set lo [expr {[lindex [dict get $ours $axis] 0] * $s * (1 - 1e-9)}]
        set hi [expr {[lindex [dict get $ours $axis] end] * $s * (1 + 1e-9)}]
        set keep {}
        set i 0
        foreach v [dict get $kit $axis] {
            if {$v >= $lo && $v <= $hi} { lappend keep $i }
            incr i
        }
        lappend out $keep
    }
    return $out
}

# Signed relative errors of table OURS against table KIT at the kit's own
# index points inside our grid (points), in the kit's row order.  Tables
# are dicts {index_1 index_2 values} (cibra::liberty::table).  xs, ys convert
# our index_1/index_2 to the kit's units; vs converts the kit's values to
# ours.  A point where the kit's value is not positive (a delay that a slow
# input edge and a light load make negative) has no relative error: with
# DROPPEDVAR it is left out and appended there as {index_1 index_2 value}
# in the kit's units, without it BADLIB.
proc cibra::kitcompare::errors {ours kit {xs 1.0} {ys 1.0} {vs 1.0} {droppedVar {}}} {
    if {$droppedVar ne ""} { upvar 1 $droppedVar dropped }
    lassign [points $ours $kit $xs $ys] p1 p2
    if {![llength $p1] || ![llength $p2]} {
        cibra::report::raise BADLIB "no index point of the kit's table lies inside our grid"
    }
    set out {}
    foreach i $p1 {
        set x [lindex [dict get $kit index_1] $i]
        foreach j $p2 {
            set y [lindex [dict get $kit index_2] $j]
            set ref [expr {[lindex [dict get $kit values] $i $j] * $vs}]
            if {$ref <= 0} {
                if {$droppedVar ne ""} {
                    lappend dropped [list $x $y [lindex [dict get $kit values] $i $j]]
                    continue
                }
                cibra::report::raise BADLIB "kit table value $ref at ($x, $y) is not positive: no relative error"
            }
            set v [cibra::liberty::bilinear $ours [expr {$x / $xs}] [expr {$y / $ys}]]
            lappend out [expr {($v - $ref) / $ref}]
        }
    }
    return $out
}

# Summary of signed errors: n, median of |e|, median of e (the bias: > 0
# ours slower/larger), worst |e|.
proc cibra::kitcompare::summary {errs} {
    set abs [lmap e $errs {expr {abs($e)}}]
    return [dict create n [llength $errs] median [median $abs] signed [median $errs] \
        worst [tcl::mathfunc::max {*}$abs]]
}

# Verdict of each median (signed or not) against LIMIT on either side
# (cibra::gate::bound abs): dict quantity -> PASS|FAIL.  WHAT names the
# kind of median where one is no number.
proc cibra::kitcompare::verdicts {medians limit {what "median relative error"}} {
    set out [dict create]
    dict for {q m} $medians {
        dict set out $q [cibra::gate::bound $m $limit abs "kit cross-check: $what of $q"]
    }
    return $out
}

# The gate: VALUES (dict quantity -> a median relative error, signed or
# not) each within LIMIT on either side: PASS, else TOLERANCE naming every
# table type past it.  WHAT names the kind of median in the message.
proc cibra::kitcompare::gate {values limit {what "median relative error"}} {
    set over {}
    dict for {q v} [verdicts $values $limit $what] {
        if {$v ne "PASS"} { lappend over [format "%s %.8g" $q [dict get $values $q]] }
    }
    if {[llength $over]} {
        cibra::report::raise TOLERANCE [format "kit cross-check: %s over %.8g: %s" $what $limit [join $over ", "]]
    }
    return PASS
}

# The capacitance of every input pin of our cell group against the kit's
# (scaled by CS to our unit): pin -> attr -> {ours kit error}.
proc cibra::kitcompare::Pins {ourcell kitcell cell cs} {
    set pins [dict create]
    foreach p [cibra::liberty::children $ourcell pin] {
        set name [lindex [dict get $p args] 0]
        if {[cibra::liberty::attr $p direction] ne "input"} continue
        set kp [cibra::liberty::pin $kitcell $name]
        if {$kp eq ""} {
            cibra::report::raise BADLIB "kit cell $cell has no pin $name"
        }
        foreach attr {rise_capacitance fall_capacitance} {
            set o [cibra::liberty::attr $p $attr]
            set k [cibra::liberty::attr $kp $attr]
            if {![string is double -strict $o] || ![string is double -strict $k] || $k <= 0} {
                cibra::report::raise BADLIB "pin $name of $cell: $attr ours \"$o\", kit \"$k\""
            }
            set k [expr {$k * $cs}]
            dict set pins $name $attr [dict create ours $o kit $k error [expr {($o - $k) / $k}]]
        }
    }
    return $pins
}

# Compare our Liberty LIB's cell CELL with the kit's shipped tables of the
# same cell at CORNER.  Returns a dict:
#   cell kit corner lib shipped
#   tables   {quantity -> {n median signed worst}}
#   medians  {quantity -> median |relative error|}
#   signed   {quantity -> median relative error}
#   points   {quantity -> {index_1 {...} index_2 {...}}}: the kit's index
#            values (its units) the errors were taken at
#   dropped  {quantity -> {{from index_1 index_2 value} ...}}: points of
#            them where the kit's value is not positive (no relative error)
#   pins     {pin -> {rise_capacitance {ours kit error} fall_capacitance {...}}}
#   and, with LIMIT given: limit, verdicts and signed_verdicts
#   {quantity -> PASS|FAIL}
proc cibra::kitcompare::compare {lib cell kit corner {limit {}}} {
    variable quantities
    cibra::kit::check $kit
    cibra::kit::corner $corner $kit
    set shipped [cibra::kit::shippedlib $kit $corner]
    if {![file readable $shipped]} {
        cibra::report::raise NOFILE "kit Liberty $shipped is not readable"
    }
    set libg [cibra::liberty::library $lib]
    set ourcell [cibra::liberty::cellgroup $libg $cell $lib]
    set kitcell [cibra::liberty::cell $shipped $cell]
    # Units: ours from our library group, the kit's from its header.
    set uo [cibra::liberty::libunits $libg $lib]
    set uk [cibra::liberty::units [cibra::liberty::kitheader $kit $corner]]
    set xs [expr {[dict get $uo time] / [dict get $uk time]}]
    set ys [expr {[dict get $uo cap] / [dict get $uk cap]}]
    set vs [expr {[dict get $uk time] / [dict get $uo time]}]
    set cs [expr {[dict get $uk cap] / [dict get $uo cap]}]

    set ourarcs [cibra::liberty::arcs $ourcell [cibra::liberty::templates $libg]]
    set kitarcs [cibra::liberty::arcs $kitcell]
    if {![llength $ourarcs]} {
        cibra::report::raise BADLIB "$lib: cell $cell has no timing arcs"
    }
    set errs [dict create]
    set pts [dict create]
    set dropped [dict create]
    foreach q $quantities { dict set errs $q {}; dict set pts $q {index_1 {} index_2 {}}; dict set dropped $q {} }
    foreach a $ourarcs {
        set match {}
        foreach k $kitarcs {
            if {[dict get $k from] eq [dict get $a from] && [dict get $k to] eq [dict get $a to]} {
                set match $k
                break
            }
        }
        if {$match eq ""} {
            cibra::report::raise BADLIB "kit cell $cell has no arc [dict get $a from] -> [dict get $a to]"
        }
        foreach q $quantities {
            if {![dict exists $a tables $q]} {
                cibra::report::raise BADLIB "$lib: $cell arc [dict get $a from] -> [dict get $a to] has no $q"
            }
            if {![dict exists $match tables $q]} {
                cibra::report::raise BADLIB "kit cell $cell arc [dict get $a from] -> [dict get $a to] has no $q"
            }
            set ktab [dict get $match tables $q]
            set drop {}
            dict lappend errs $q {*}[errors [dict get $a tables $q] $ktab $xs $ys $vs drop]
            foreach d $drop { dict lappend dropped $q [list [dict get $a from] {*}$d] }
            foreach axis {index_1 index_2} used [points [dict get $a tables $q] $ktab $xs $ys] {
                set vals [concat [dict get $pts $q $axis] [lmap i $used {lindex [dict get $ktab $axis] $i}]]
                dict set pts $q $axis [lsort -real -unique $vals]
            }
        }
    }
    set tables [dict create]
    set medians [dict create]
    set signed [dict create]
    foreach q $quantities {
        set s [summary [dict get $errs $q]]
        dict set tables $q $s
        dict set medians $q [dict get $s median]
        dict set signed $q [dict get $s signed]
    }
    set pins [Pins $ourcell $kitcell $cell $cs]
    set result [dict create cell $cell kit $kit corner $corner lib [file normalize $lib] shipped $shipped \
        tables $tables medians $medians signed $signed points $pts dropped $dropped pins $pins]
    if {$limit ne ""} {
        dict set result limit $limit
        dict set result verdicts [verdicts $medians $limit]
        dict set result signed_verdicts [verdicts $signed $limit]
    }
    return $result
}

# The cross-check: kit CELLS at each of CORNERS, from each netlist source
# (plain: the kit's SPICE netlist; extracted: Magic's extraction of the
# layout with its stress terms) and with each of MODELSETS (the kit's model
# libraries; none given: the one in use), all characterised side by side
# (cibra::char::cellsets).  Each source, library and corner's cells are
# written as one Liberty cibra_SOURCE_MODELS_CORNER.lib under OUTDIR
# (default: the run root's kitcheck folder) and compared cell by cell with
# that corner's shipped Liberty.  Returns dict source -> models -> corner ->
# cell -> compare result (with limit, verdicts, signed_verdicts), each also
# holding source, models, gated (1 for the kit's default library: the
# client's models), netlist and area.  Does not gate.
proc cibra::kitcompare::crosscheck {kit cells corners {outdir {}} {sources {plain extracted}} {modelsets {}}} {
    cibra::kit::check $kit
    foreach corner $corners { cibra::kit::corner $corner $kit }
    if {![llength $modelsets]} { set modelsets [list [cibra::kit::modelset $kit]] }
    foreach models $modelsets { cibra::kit::modelcheck $kit $models }
    set netlists [dict create]
    set areas [dict create]
    foreach cell $cells {
        # The layout first: an unknown cell is refused before anything is made.
        dict set areas $cell [Area $kit $cell]
        foreach source $sources {
            dict set netlists $source $cell [cibra::layout::netlist $kit $cell $source]
        }
    }
    if {$outdir eq ""} {
        set outdir [file join [cibra::runner::root] kitcheck]
    }
    file mkdir $outdir
    set specs {}
    set keys {}
    foreach source $sources {
        foreach models $modelsets {
            foreach corner $corners {
                foreach cell $cells {
                    lappend specs [list [dict get $netlists $source $cell] $cell $kit $corner $models]
                    lappend keys [list $source $models $corner $cell]
                }
            }
        }
    }
    set chars [dict create]
    foreach key $keys c [cibra::char::cellsets $specs] {
        dict set chars {*}$key [dict set c area [dict get $areas [lindex $key 3]]]
    }
    set default [cibra::kit::get $kit models default]
    set out [dict create]
    foreach source $sources {
        foreach models $modelsets {
            foreach corner $corners {
                set name cibra_${source}_${models}_$corner
                set lib [file join $outdir $name.lib]
                cibra::liberty::write $lib $name $kit $corner [dict values [dict get $chars $source $models $corner]]
                foreach cell $cells {
                    set r [compare $lib $cell $kit $corner [cibra::spec::get kit_median_$source]]
                    dict set r source $source
                    dict set r models $models
                    dict set r gated [expr {$models eq $default}]
                    dict set r netlist [file normalize [dict get $netlists $source $cell]]
                    dict set r area [dict get $areas $cell]
                    dict set out $source $models $corner $cell $r
                }
            }
        }
    }
    return $out
}

# A kit cell's area (um^2): its layout's, or for a kit that ships no
# layout of its cells (stdcells layout empty) the area rule's (spec
# area_rule) on its plain netlist, as a drawn cell's.
proc cibra::kitcompare::Area {kit cell} {
    if {[cibra::kit::get $kit stdcells layout] ne ""} {
        return [cibra::layout::area $kit $cell]
    }
    set sub [cibra::deck::cell $kit [cibra::kit::cellnetlist $kit] $cell]
    return [dict get [cibra::area::rule $kit $sub] area]
}

# Rows for cibra::figures::add of one compare RESULT of crosscheck, named
# SOURCE.MODELS.CELL.CORNER: each table type's signed median
# (kit_median, gated on either side by the result's limit where the result
# is gated) and median of |relative error| (kit_median_abs, gated the same
# way), and each input pin's capacitance error (reported).  Results of a
# library other than the client's are reported, not gated.  Returns a list
# of {figure value unit limit kind}; the caller adds them.
proc cibra::kitcompare::figures {result} {
    foreach key {limit source models gated} {
        if {![dict exists $result $key]} {
            cibra::report::raise BADVALUE "kit cross-check result has no $key"
        }
    }
    set gated [dict get $result gated]
    set limit [expr {$gated ? [dict get $result limit] : "-"}]
    set base [join [lmap k {source models cell corner} {dict get $result $k}] .]
    set rows {}
    foreach q [lsort [dict keys [dict get $result signed]]] {
        lappend rows [list kit_median.$base.$q [dict get $result signed $q] ratio $limit [expr {$gated ? "abs" : "report"}]]
        lappend rows [list kit_median_abs.$base.$q [dict get $result medians $q] ratio $limit [expr {$gated ? "max" : "report"}]]
    }
    foreach pin [lsort [dict keys [dict get $result pins]]] {
        foreach attr [lsort [dict keys [dict get $result pins $pin]]] {
            lappend rows [list kit_pin_error.$base.[string tolower $pin].$attr [dict get $result pins $pin $attr error] ratio - report]
        }
    }
    return $rows
}

# The comparison of one compare RESULT as text, tables sorted: the
# comparison points, then per table type the count of points, the signed
# median, the median of |relative error|, the worst, the limit and the
# verdict of both medians.
proc cibra::kitcompare::text {result} {
    set u [cibra::liberty::units [cibra::liberty::kitheader [dict get $result kit] [dict get $result corner]]]
    # The points in the field's units (ps, fF), from the kit's units.
    lassign [cibra::figures::fieldunit s] tu tf
    lassign [cibra::figures::fieldunit F] cu cf
    set what "[dict get $result source] netlist, [dict get $result models] models"
    set L [list "kitcheck [dict get $result cell] at [dict get $result corner]: $what, against [file tail [dict get $result shipped]]" \
        "points: the shipped table's own index points inside our grid ($tu, $cu)"]
    set qs [lsort [dict keys [dict get $result tables]]]
    foreach q $qs {
        set x [lmap v [dict get $result points $q index_1] {cibra::figures::fmt [expr {$v * [dict get $u time] * $tf}]}]
        set y [lmap v [dict get $result points $q index_2] {cibra::figures::fmt [expr {$v * [dict get $u cap] * $cf}]}]
        lappend L [format "  %-16s input_net_transition {%s} x total_output_net_capacitance {%s}" $q $x $y]
    }
    foreach q $qs {
        foreach d [dict get $result dropped $q] {
            lassign $d from x y v
            lappend L [format "  %-16s left out: %s at (%s, %s), the shipped value %s is not positive (no relative error)" $q $from $x $y $v]
        }
    }
    lappend L [format "%-16s %6s %14s %11s %8s %6s %-5s %s" table points signed_median median_abs worst limit unit verdict]
    foreach q $qs {
        set t [dict get $result tables $q]
        set verdict [cibra::gate::all [list [dict get $result verdicts $q] [dict get $result signed_verdicts $q]]]
        lappend L [format "%-16s %6d %+14.4f %11.4f %8.4f %6.2f %-5s %s" $q [dict get $t n] [dict get $t signed] \
            [dict get $t median] [dict get $t worst] [dict get $result limit] ratio $verdict]
    }
    return [join $L \n]
}

# The gate of one compare RESULT: both medians of every table type within
# its limit on either side: PASS, else TOLERANCE.
proc cibra::kitcompare::judge {result} {
    gate [dict get $result signed] [dict get $result limit] "signed median relative error"
    return [gate [dict get $result medians] [dict get $result limit]]
}

# cibra kitcheck: characterise one kit cell with the same code as cibra
# liberty, print its comparison with the shipped Liberty of the corner
# (text), exit 1 past the statement's bound (the limits kit_extracted and
# kit_plain of cibra::gate).
# o is the option dict of its declaration (lib/core/commands.tcl).
proc cibra::kitcompare::cmd {o} {
    set kit [cibra::kit::resolve [dict get $o kit]]
    set corner [cibra::kit::defaultcorner $kit [dict get $o corner]]
    cibra::kit::corner $corner $kit
    set source [dict get $o netlist]
    if {$source ni {plain extracted}} {
        cibra::report::raise BADVALUE "--netlist must be plain or extracted, got \"$source\""
    }
    set models [dict get $o models]
    if {$models eq ""} { set models [cibra::kit::get $kit models default] }
    cibra::kit::modelcheck $kit $models
    set cell [lindex [dict get $o args] 0]
    set r [crosscheck $kit [list $cell] [list $corner] {} [list $source] [list $models]]
    set result [dict get $r $source $models $corner $cell]
    puts [text $result]
    judge $result
    return 0
}
