# seqcompare.tcl -- the kit cross-check of a flip-flop: our Liberty of a
# kit flip-flop (characterised by lib/liberty/seq.tcl from the kit's
# netlist) against the kit's shipped Liberty of the same cell and corner.
#
# Tables compared: the clock-to-Q arc's cell_rise, cell_fall,
# rise_transition, fall_transition (timing_type rising_edge) as the
# combinational cross-check does (cibra::kitcompare::errors, at the shipped
# table's own index points inside our grid); D's setup_rising and
# hold_rising rise_constraint and fall_constraint at the shipped index
# points inside our constraint index, the error relative to the magnitude
# of the kit's value (a hold may be negative).  Per table the median of
# |relative error| and the signed median, gated like the combinational
# cross-check (kit_median_plain for the plain netlist).

namespace eval cibra::kitseq {}

# The table Q of the timing group of TYPE on pin PIN of cell group CELLG:
# a cibra::liberty::table dict in the library's units.
proc cibra::kitseq::Table {cellg pin type q templates what} {
    set pg [cibra::liberty::pin $cellg $pin]
    if {$pg ne ""} {
        foreach t [cibra::liberty::children $pg timing] {
            if {[cibra::liberty::attr $t timing_type] ne $type} continue
            set g [cibra::liberty::children $t $q]
            if {[llength $g]} { return [cibra::liberty::table [lindex $g 0] $templates] }
        }
    }
    cibra::report::raise BADLIB "$what: no $q in pin $pin's $type group"
}

# Signed errors of constraint table OURS against KIT at the kit's index
# points inside ours (xs converts our index to the kit's units, vs the
# kit's values to ours), relative to |kit|.
proc cibra::kitseq::Cerrors {ours kit xs vs} {
    lassign [cibra::kitcompare::points $ours $kit $xs $xs] p1 p2
    if {![llength $p1] || ![llength $p2]} {
        cibra::report::raise BADLIB "no index point of the kit's constraint table lies inside our index"
    }
    set out {}
    foreach i $p1 {
        foreach j $p2 {
            set ref [expr {[lindex [dict get $kit values] $i $j] * $vs}]
            set v [cibra::liberty::bilinear $ours [expr {[lindex [dict get $kit index_1] $i] / $xs}] \
                [expr {[lindex [dict get $kit index_2] $j] / $xs}]]
            lappend out [expr {($v - $ref) / abs($ref)}]
        }
    }
    return $out
}

# Compare flip-flop CELL of our LIB with the kit's shipped Liberty at
# CORNER: dict cell lib shipped tables {TABLE -> summary} medians {TABLE
# -> median |err|} signed {TABLE -> signed median} limit verdicts
# signed_verdicts.  TABLE: cell_rise ... fall_transition, setup_rising.
# rise_constraint ... hold_rising.fall_constraint.
proc cibra::kitseq::compare {lib cell kit corner limit} {
    set shipped [cibra::kit::shippedlib $kit $corner]
    set libg [cibra::liberty::library $lib]
    set ourg [cibra::liberty::cellgroup $libg $cell $lib]
    set kitg [cibra::liberty::cell $shipped $cell]
    set uo [cibra::liberty::libunits $libg $lib]
    set uk [cibra::liberty::units [cibra::liberty::kitheader $kit $corner]]
    set xs [expr {[dict get $uo time] / [dict get $uk time]}]
    set ys [expr {[dict get $uo cap] / [dict get $uk cap]}]
    set vs [expr {[dict get $uk time] / [dict get $uo time]}]
    set templates [cibra::liberty::templates $libg]
    # The shipped tables carry their own index values.
    set kt {}
    set tables [dict create]
    foreach q {cell_rise cell_fall rise_transition fall_transition} {
        set o [Table $ourg Q rising_edge $q $templates "$lib $cell"]
        set k [Table $kitg Q rising_edge $q $kt "$shipped $cell"]
        dict set tables $q [cibra::kitcompare::summary [cibra::kitcompare::errors $o $k $xs $ys $vs]]
    }
    foreach type {setup_rising hold_rising} {
        foreach q {rise_constraint fall_constraint} {
            set o [Table $ourg D $type $q $templates "$lib $cell"]
            set k [Table $kitg D $type $q $kt "$shipped $cell"]
            dict set tables $type.$q [cibra::kitcompare::summary [Cerrors $o $k $xs $vs]]
        }
    }
    set medians [dict map {q s} $tables {dict get $s median}]
    set signed [dict map {q s} $tables {dict get $s signed}]
    return [dict create cell $cell lib [file normalize $lib] shipped $shipped tables $tables \
        medians $medians signed $signed limit $limit \
        verdicts [cibra::kitcompare::verdicts $medians $limit] \
        signed_verdicts [cibra::kitcompare::verdicts $signed $limit]]
}

# The figure rows of a compare result, named kit.CELL.TABLE.median (the
# median of |relative error|, gated at the result's limit) and
# kit.CELL.TABLE.signed_median (reported).
proc cibra::kitseq::figures {result} {
    set short [lindex [split [dict get $result cell] _] end-1]_[lindex [split [dict get $result cell] _] end]
    set rows {}
    dict for {q m} [dict get $result medians] {
        lappend rows [list kit.$short.$q.median $m ratio [dict get $result limit] max] \
            [list kit.$short.$q.signed_median [dict get $result signed $q] ratio - report]
    }
    return $rows
}
