# addermethods.tcl -- methods b and d (lib/set/methods.tcl) on the adder's
# path (the first document's Table 7): each gate in place, its side inputs
# held at the vector's levels.
#   b  the adder as structural Verilog of the project's cells, timed in
#      OpenSTA on the Liberty with every input but the vector's toggle
#      held by set_case_analysis (the path the adder study's tp run
#      toggles), the output ports unloaded as in the deck; report_dcalc of
#      each path cell's arc from its path pin, slews as STA propagates them
#   d  the Liberty's tables at each edge's own transition time from inv1's
#      measured edges (lib/set/edges.tcl), each cell at its output net's
#      load in place (the input capacitance of every pin on the net)
# A step of two cells (the sum's XOR) adds both cells' delays, each edge
# through both (every cell of the adder inverts).

namespace eval cibra::addermethods {}

# The input and output pin names of each cell of the adder's netlist NET:
# dict CELL -> {inputs {PIN ..} output PIN}, in the order the instances
# list their nets.
proc cibra::addermethods::Pins {net kit} {
    set out [dict create]
    dict for {cell file} [dict get $net cells] {
        set sub [cibra::deck::cell $kit $file $cell]
        set roles [dict get $sub roles]
        set ins [lmap p [dict get $sub pins] {expr {$p in [dict get $roles inputs] ? $p : [continue]}}]
        set outs [lmap p [dict get $sub pins] {expr {$p in [dict get $roles outputs] ? $p : [continue]}}]
        dict set out $cell [dict create inputs $ins output [lindex $outs 0]]
    }
    return $out
}

# The adder as structural Verilog (module TOP).
proc cibra::addermethods::Verilog {net pins top} {
    set ports [concat $cibra::adder::inputs $cibra::adder::outputs]
    set wires {}
    set insts {}
    foreach i [dict get $net instances] {
        set p [dict get $pins [dict get $i cell]]
        set conns [lmap pin [dict get $p inputs] n [dict get $i inputs] {string cat .$pin ( $n )}]
        lappend conns .[dict get $p output]([dict get $i output])
        lappend insts "  [dict get $i cell] [dict get $i name] ([join $conns {, }]);"
        foreach n [concat [dict get $i inputs] [dict get $i output]] {
            if {$n ni $ports && $n ni $wires} { lappend wires $n }
        }
    }
    return [join [list "// Cibra: [dict get $net name] of the project's cells." "module $top ([join $ports {, }]);" \
        "  input [join $cibra::adder::inputs {, }];" "  output [join $cibra::adder::outputs {, }];" \
        "  wire [join $wires {, }];" {*}$insts endmodule] \n]\n
}

# The instance dict of NAME and the pin of it that net NET enters.
proc cibra::addermethods::Inpin {net pins name from} {
    foreach i [dict get $net instances] {
        if {[dict get $i name] ne $name} continue
        set k [lsearch -exact [dict get $i inputs] $from]
        if {$k < 0} break
        return [list $i [lindex [dict get $pins [dict get $i cell] inputs] $k]]
    }
    cibra::report::raise BADNETLIST "[dict get $net name]: instance $name has no input $from"
}

# The cells each step crosses: per stage a list of {instance pin} in path
# order (the pin the pulse enters).
proc cibra::addermethods::Cells {s pins} {
    set net [dict get $s net]
    return [lmap st [dict get $s stages] {
        set from [dict get $st from]
        lmap name [dict get $st cells] {
            lassign [Inpin $net $pins $name $from] i pin
            set from [dict get $i output]
            list $i $pin
        }
    }]
}

# Method b: per vector label, per stage the list of its cells' report_dcalc
# results (cibra::sta::Arcs dicts: cell_rise, cell_fall ...).
proc cibra::addermethods::sta {s lib} {
    set kit [dict get $s kit]
    set net [dict get $s net]
    set pins [Pins $net $kit]
    set top [dict get $net name]_set
    set text [Verilog $net $pins $top]
    set v [cibra::deck::spit [file join [cibra::tools::folder verilog-$top $text {}] $top.v] $text]
    set cells [Cells $s $pins]
    set arcs {}
    foreach st $cells {
        foreach c $st {
            lassign $c i pin
            lappend arcs [list [dict get $i name] $pin [dict get $pins [dict get $i cell] output]]
        }
    }
    set out [dict create]
    foreach vec [dict get $s vectors] {
        set sdc [cibra::sta::sdcdict $kit]
        # The deck's outputs drive nothing.
        dict set sdc load 0
        dict set sdc case [dict remove [dict get $vec vector] [dict get $vec toggle]]
        set r [cibra::sta::dcalcs $lib $v $top $arcs $sdc]
        set tps {}
        foreach st $cells {
            lappend tps [lrange $r 0 [expr {[llength $st] - 1}]]
            set r [lrange $r [llength $st] end]
        }
        dict set out [cibra::adder::label [dict get $vec vector]] $tps
    }
    return $out
}

# tp and dtp of a step from its cells' delays (dicts cell_rise cell_fall,
# in path order) for a pulse PULSE at its input: the leading edge's delay
# through every cell and the trailing edge's minus it.  Each cell
# inverts: a pulse resting high at a cell's input leads with a falling
# edge, which the cell answers with cell_rise.  On one cell this is eqs.
# (2)-(3); on two the leading edge leaves the step falling where it came
# in falling, so tp is not the step's tpLH there.
proc cibra::addermethods::Leadtrail {delays pulse} {
    set high [expr {$pulse eq "101"}]
    set dl 0.0; set dt 0.0
    foreach a $delays {
        lassign [expr {$high ? {rise fall} : {fall rise}}] el et
        set dl [expr {$dl + [dict get $a cell_$el]}]
        set dt [expr {$dt + [dict get $a cell_$et]}]
        set high [expr {!$high}]
    }
    return [dict create tp $dl dtp [expr {$dt - $dl}]]
}

# Method d's cells: per stage a list of {tables load} (methods::Tables;
# load, the input capacitance of every pin on the cell's output net).
proc cibra::addermethods::Stages {s lib} {
    set net [dict get $s net]
    set pins [Pins $net [dict get $s kit]]
    set caps [dict create]
    foreach i [dict get $net instances] {
        foreach n [dict get $i inputs] pin [dict get $pins [dict get $i cell] inputs] {
            set p [cibra::liberty::pin [cibra::liberty::cell $lib [dict get $i cell]] $pin]
            set u [cibra::liberty::units [cibra::liberty::header $lib]]
            dict set caps $n [expr {([dict exists $caps $n] ? [dict get $caps $n] : 0.0) + [cibra::liberty::number $p capacitance] * [dict get $u cap]}]
        }
    }
    return [lmap st [Cells $s $pins] {
        lmap c $st {
            lassign $c i pin
            set o [dict get $i output]
            dict create tables [cibra::methods::Tables $lib [dict get $i cell] $pin [dict get $pins [dict get $i cell] output]] \
                load [expr {[dict exists $caps $o] ? [dict get $caps $o] : 0.0}]
        }
    }]
}

# Method d along the path for one strike of vector V: inv1's edges EDGE;
# per stage {tp dtp} as Leadtrail takes them, each cell's delay at its
# edge's own transition time, the next cell's edges from the transition
# tables.
proc cibra::addermethods::Slewaware {stages v edge} {
    set lead [dict get $edge lead]
    set trail [dict get $edge trail]
    set out {}
    foreach st $stages g [dict get $v gates] {
        set high [expr {[dict get $g pulse] eq "101"}]
        set delays {}
        foreach c $st {
            lassign [expr {$high ? {rise fall} : {fall rise}}] el et
            set t [dict get $c tables]
            set l [dict get $c load]
            lappend delays [dict create cell_$el [cibra::methods::Look $t cell_$el $lead $l] \
                cell_$et [cibra::methods::Look $t cell_$et $trail $l]]
            set lead [cibra::methods::Look $t ${el}_transition $lead $l]
            set trail [cibra::methods::Look $t ${et}_transition $trail $l]
            set high [expr {!$high}]
        }
        lappend out [Leadtrail $delays [dict get $g pulse]]
    }
    return $out
}
