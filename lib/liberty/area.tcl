# area.tcl -- a cell's area from its netlist by the rule of spec area_rule:
# the kit's site width times the sites a cell of its transistors takes,
# times the row height.  Each device is folded into fingers no wider than
# the kit's widest finger of its type; a gate column holds one NMOS and one
# PMOS finger, so the cell takes as many gate columns as its busier type has
# fingers, plus one site for its two edges, and never fewer sites than the
# kit's narrowest logic cell (kits/KIT.tcl area).

namespace eval cibra::area {}

# The area of a subcircuit (a cibra::deck::subckt dict) in um^2, with how it
# was counted: dict {area um2 sites N columns N fingers {n N p N}}.
proc cibra::area::rule {kit sub} {
    set a [cibra::kit::get $kit area]
    lassign [dict get $a site] width height
    set types [cibra::kit::get $kit devices]
    set fingers [dict create n 0 p 0]
    foreach d [cibra::deck::devices $sub] {
        set model [dict get $d model]
        if {![dict exists $types $model]} continue
        set type [dict get $types $model type]
        set w [dict get $d w]
        if {![string is double -strict $w]} {
            cibra::report::raise BADNETLIST "[dict get $sub name]: device [dict get $d name] has W \"$w\", not a number for its area"
        }
        set w [cibra::kit::um $kit $w]
        set max [dict get $a finger $type]
        # A width a hair over the finger (rounding in the netlist) is one finger.
        dict incr fingers $type [expr {[dict get $d m] * int(ceil($w / $max - 1e-6))}]
    }
    set columns [expr {max([dict get $fingers n], [dict get $fingers p])}]
    if {!$columns} {
        cibra::report::raise BADNETLIST "[dict get $sub name] has no transistor of the kit's to take an area"
    }
    set sites [expr {max($columns + 1, [dict get $a min_sites])}]
    return [dict create area [expr {$sites * $width * $height}] sites $sites columns $columns fingers $fingers]
}
