# kitcompare.tcl -- the kit cross-check: our Liberty of a kit cell against
# the kit's shipped Liberty of the same cell and corner.
#
# The shipped file is read only to compare (cibra::liberty::readcell), never
# copied.  Errors are taken at OUR table points: the shipped table is
# interpolated there (cibra::liberty::interp, bilinear as OpenSTA) after
# converting units.  Relative error = (ours - kit) / kit.  Per table type
# (cell_rise cell_fall rise_transition fall_transition) the gated figure is
# the median of |relative error| over all points of all arcs; the spec's
# kit_median_plain / kit_median_extracted bound it.  Pin capacitance errors
# are reported beside it, not gated.

namespace eval cibra::kitcompare {
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
}

# Median of a list of numbers (mean of the middle two for an even count).
proc cibra::kitcompare::median {values} {
    set n [llength $values]
    if {!$n} {
        cibra::report::error BADVALUE "median of no values"
    }
    set s [lsort -real $values]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# Signed relative errors of table OURS against table KIT at OURS's points.
# Tables are dicts {index_1 index_2 values} (cibra::liberty::table).
# xs, ys convert our index_1/index_2 to the kit's units; vs converts the
# kit's values to ours.
proc cibra::kitcompare::errors {ours kit {xs 1.0} {ys 1.0} {vs 1.0}} {
    set out {}
    set rows [dict get $ours values]
    set i 0
    foreach x [dict get $ours index_1] {
        set j 0
        foreach y [dict get $ours index_2] {
            set ref [expr {[cibra::liberty::interp $kit [expr {$x * $xs}] [expr {$y * $ys}]] * $vs}]
            set v [lindex $rows $i $j]
            if {$ref <= 0} {
                cibra::report::error BADLIB "kit table value $ref at ($x, $y) is not positive: no relative error"
            }
            lappend out [expr {($v - $ref) / $ref}]
            incr j
        }
        incr i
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

# Verdict of each median against LIMIT: dict quantity -> pass|fail.
proc cibra::kitcompare::verdicts {medians limit} {
    set out [dict create]
    dict for {q m} $medians {
        dict set out $q [expr {$m <= $limit ? "pass" : "fail"}]
    }
    return $out
}

# The gate: MEDIANS (dict quantity -> median |relative error|) each at most
# LIMIT, else TOLERANCE naming every table type over it.
proc cibra::kitcompare::gate {medians limit} {
    set over {}
    dict for {q m} $medians {
        if {![string is double -strict $m] || $m != $m} {
            cibra::report::error BADVALUE "kit cross-check: median of $q is \"$m\", not a number"
        }
        if {$m > $limit} {
            lappend over [format "%s %.8g" $q $m]
        }
    }
    if {[llength $over]} {
        cibra::report::error TOLERANCE [format "kit cross-check: median relative error over %.8g: %s" $limit [join $over ", "]]
    }
    return ok
}

# Unit scales {time cap} of a library group (ours).
proc cibra::kitcompare::Units {lib file} {
    set h [dict create]
    set attrs [dict get $lib attrs]
    if {![dict exists $attrs time_unit] || ![dict exists $attrs capacitive_load_unit]} {
        cibra::report::error BADLIB "$file has no time_unit or capacitive_load_unit"
    }
    dict set h time_unit [dict get $attrs time_unit]
    lassign [dict get $attrs capacitive_load_unit] n u
    dict set h capacitive_load_unit [list [expr {double($n)}] $u]
    return [cibra::kit::unitscale $h]
}

proc cibra::kitcompare::Pin {cellg pin} {
    foreach p [cibra::liberty::children $cellg pin] {
        if {[lindex [dict get $p args] 0] eq $pin} { return $p }
    }
    return {}
}

# Compare our Liberty LIB's cell CELL with the kit's shipped tables of the
# same cell at CORNER.  Returns a dict:
#   cell kit corner lib shipped
#   tables   {quantity -> {n median signed worst}}
#   medians  {quantity -> median |relative error|}
#   pins     {pin -> {rise_capacitance {ours kit error} fall_capacitance {...}}}
#   and, with LIMIT given: limit, verdicts {quantity -> pass|fail}
proc cibra::kitcompare::compare {lib cell kit corner {limit {}}} {
    variable quantities
    cibra::kit::check $kit
    cibra::kit::corner $corner $kit
    set shipped [cibra::kit::shippedlib $kit $corner]
    if {![file readable $shipped]} {
        cibra::report::error NOFILE "kit Liberty $shipped is not readable"
    }
    set libg [cibra::liberty::read $lib]
    set ourcell {}
    foreach c [cibra::liberty::children $libg cell] {
        if {[lindex [dict get $c args] 0] eq $cell} { set ourcell $c }
    }
    if {$ourcell eq ""} {
        cibra::report::error NOCELL "no cell $cell in $lib"
    }
    set kitcell [cibra::liberty::readcell $shipped $cell]
    # Units: ours from our library group, the kit's from its header.
    set uo [Units $libg $lib]
    set uk [cibra::kit::unitscale [cibra::kit::header $kit $corner]]
    set xs [expr {[dict get $uo time] / [dict get $uk time]}]
    set ys [expr {[dict get $uo cap] / [dict get $uk cap]}]
    set vs [expr {[dict get $uk time] / [dict get $uo time]}]
    set cs [expr {[dict get $uk cap] / [dict get $uo cap]}]

    set ourarcs [cibra::liberty::arcs $ourcell [cibra::liberty::templates $libg]]
    set kitarcs [cibra::liberty::arcs $kitcell]
    if {![llength $ourarcs]} {
        cibra::report::error BADLIB "$lib: cell $cell has no timing arcs"
    }
    set errs [dict create]
    foreach q $quantities { dict set errs $q {} }
    foreach a $ourarcs {
        set match {}
        foreach k $kitarcs {
            if {[dict get $k from] eq [dict get $a from] && [dict get $k to] eq [dict get $a to]} {
                set match $k
                break
            }
        }
        if {$match eq ""} {
            cibra::report::error BADLIB "kit cell $cell has no arc [dict get $a from] -> [dict get $a to]"
        }
        foreach q $quantities {
            if {![dict exists $a tables $q]} {
                cibra::report::error BADLIB "$lib: $cell arc [dict get $a from] -> [dict get $a to] has no $q"
            }
            if {![dict exists $match tables $q]} {
                cibra::report::error BADLIB "kit cell $cell arc [dict get $a from] -> [dict get $a to] has no $q"
            }
            dict lappend errs $q {*}[errors [dict get $a tables $q] [dict get $match tables $q] $xs $ys $vs]
        }
    }
    set tables [dict create]
    set medians [dict create]
    foreach q $quantities {
        set s [summary [dict get $errs $q]]
        dict set tables $q $s
        dict set medians $q [dict get $s median]
    }
    # Pin capacitance of every input pin.
    set pins [dict create]
    foreach p [cibra::liberty::children $ourcell pin] {
        set name [lindex [dict get $p args] 0]
        if {[cibra::liberty::attr $p direction] ne "input"} continue
        set kp [Pin $kitcell $name]
        if {$kp eq ""} {
            cibra::report::error BADLIB "kit cell $cell has no pin $name"
        }
        foreach attr {rise_capacitance fall_capacitance} {
            set o [cibra::liberty::attr $p $attr]
            set k [cibra::liberty::attr $kp $attr]
            if {![string is double -strict $o] || ![string is double -strict $k] || $k <= 0} {
                cibra::report::error BADLIB "pin $name of $cell: $attr ours \"$o\", kit \"$k\""
            }
            set k [expr {$k * $cs}]
            dict set pins $name $attr [dict create ours $o kit $k error [expr {($o - $k) / $k}]]
        }
    }
    set result [dict create cell $cell kit $kit corner $corner lib [file normalize $lib] shipped $shipped \
        tables $tables medians $medians pins $pins]
    if {$limit ne ""} {
        dict set result limit $limit
        dict set result verdicts [verdicts $medians $limit]
    }
    return $result
}

# The cross-check: kit cells characterised from the kit's plain netlist and
# from the netlist Magic extracts from their layout, each source's cells
# written as one Liberty under OUTDIR (default: the run root's kitcheck
# folder) and compared cell by cell.  Returns dict source -> cell -> compare
# result (with lib, limit, verdicts) for sources plain and extracted.  Does
# not gate: the caller gates each median with its limit.
proc cibra::kitcompare::crosscheck {kit cells corner {outdir {}} {sources {plain extracted}}} {
    cibra::kit::check $kit
    cibra::kit::corner $corner $kit
    if {$outdir eq ""} {
        set outdir [file join [cibra::runner::root] kitcheck]
    }
    file mkdir $outdir
    set out [dict create]
    foreach source $sources {
        set list {}
        set netlists [dict create]
        foreach cell $cells {
            set netlist [cibra::layout::netlist $kit $cell $source]
            dict set netlists $cell $netlist
            lappend list [list $netlist $cell]
        }
        set chars [cibra::char::cellset $list $kit $corner]
        set areas [dict create]
        foreach cell $cells { dict set areas $cell [cibra::layout::area $kit $cell] }
        set chars [lmap c $chars {dict set c area [dict get $areas [dict get $c name]]}]
        set lib [file join $outdir cibra_${source}_$corner.lib]
        cibra::liberty::write $lib cibra_${source}_$corner $kit $corner $chars
        foreach cell $cells {
            set r [compare $lib $cell $kit $corner [cibra::spec::get kit_median_$source]]
            dict set r netlist [file normalize [dict get $netlists $cell]]
            dict set r area [dict get $areas $cell]
            dict set out $source $cell $r
        }
    }
    return $out
}

# Rows for cibra::figures::add of one source's compare RESULT: each table
# type's median of |relative error| (gated, kind max, against the result's
# limit), its signed median (reported: + ours slower) and each input pin's
# capacitance errors (reported).  Returns a list of
# {figure value unit limit kind}; the caller adds them.
proc cibra::kitcompare::figures {result source} {
    if {![dict exists $result limit]} {
        cibra::report::error BADVALUE "kit cross-check result of $source has no limit"
    }
    set rows {}
    set cell [dict get $result cell]
    dict for {q m} [dict get $result medians] {
        lappend rows [list kit_median.$source.$cell.$q $m ratio [dict get $result limit] max]
    }
    dict for {q t} [dict get $result tables] {
        lappend rows [list kit_signed.$source.$cell.$q [dict get $t signed] ratio - report]
    }
    dict for {pin caps} [dict get $result pins] {
        dict for {attr v} $caps {
            lappend rows [list kit_pin_error.$source.$cell.[string tolower $pin].$attr [dict get $v error] ratio - report]
        }
    }
    return $rows
}
