# verilog.tcl -- a structural Verilog netlist (hand-written or written by
# Yosys): its ports and cell instances, and SPICE node names for its nets.

namespace eval cibra::verilog {}

# A structural Verilog netlist (hand-written or written by Yosys): ports and
# cell instances of module TOP.  Returns {inputs {...} outputs {...}
# instances {{inst cell {pin net ...}} ...}}.  Buses are expanded to bits
# a[0]..; assign statements and constants are not read (BADNETLIST).
proc cibra::verilog::netlist {file top} {
    if {![file readable $file]} { cibra::report::raise NOFILE "$file is not readable" }
    set text [cibra::deck::slurp $file]
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text { } text
    # module TOP ( header ) ; body endmodule
    regsub -all {\W} $top {\\&} re
    if {![regexp -indices "\\mmodule\\s+\\\\?$re\\s*\\(" $text at]} {
        cibra::report::raise BADNETLIST "no module $top in $file"
    }
    set rest [string range $text [expr {[lindex $at 1] + 1}] end]
    set close [string first ";" $rest]
    set stop [string first endmodule $rest]
    if {$close < 0 || $stop < $close} {
        cibra::report::raise BADNETLIST "module $top in $file has no header or no endmodule"
    }
    set header [string range $rest 0 [expr {$close - 1}]]
    set body [string range $rest [expr {$close + 1}] [expr {$stop - 1}]]
    if {[regexp {\m(input|output|inout)\M} $header]} {
        cibra::report::raise BADNETLIST "$file: module $top declares ports in its header; declare them in the body"
    }
    set inputs {}; set outputs {}; set instances {}
    foreach stmt [split $body ";"] {
        set stmt [string trim $stmt]
        if {$stmt eq ""} continue
        if {[regexp {^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(.*)$} $stmt -> kind hi lo names]} {
            if {$kind eq "wire"} continue
            set bits {}
            foreach n [split $names ,] {
                set n [Net [string trim $n]]
                if {$hi eq ""} {
                    lappend bits $n
                } else {
                    set step [expr {$hi >= $lo ? -1 : 1}]
                    for {set i $hi} {$i != $lo + $step} {incr i $step} { lappend bits $n\[$i\] }
                }
            }
            if {$kind eq "input"} { lappend inputs {*}$bits } elseif {$kind eq "output"} { lappend outputs {*}$bits } else {
                cibra::report::raise BADNETLIST "$file: inout ports are not timed"
            }
            continue
        }
        if {[regexp {^assign\M} $stmt]} {
            cibra::report::raise BADNETLIST "$file: \"$stmt\" -- assign statements are not read; connect cells directly"
        }
        if {[regexp {^(\\?\S+)\s+(\\?\S+)\s*\((.*)\)$} $stmt -> cell inst conns]} {
            set pins {}
            foreach {-> pin net} [regexp -all -inline {\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^()]*?)\s*\)} $conns] {
                if {[regexp {'} $net]} {
                    cibra::report::raise BADNETLIST "$file: instance $inst pin $pin tied to a constant ($net)"
                }
                dict set pins $pin [Net $net]
            }
            lappend instances [list [Net $inst] [Net $cell] $pins]
            continue
        }
        cibra::report::raise BADNETLIST "$file: statement \"$stmt\" not understood"
    }
    return [dict create inputs $inputs outputs $outputs instances $instances]
}

# A Verilog name without escape and spaces: \foo  -> foo, a [ 2 ] -> a[2].
proc cibra::verilog::Net {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} { set name [string range $name 1 end] }
    return [string map {" " ""} $name]
}

# A SPICE node for a Verilog net: brackets become _ (a[2] -> a_2).
proc cibra::verilog::node {net} {
    set n [string map {[ _ ] ""} $net]
    regsub -all {[^A-Za-z0-9_]} $n _ n
    return [string tolower $n]
}

# A chain of inverting stages as structural Verilog (module TOP, input n0,
# output y): STAGES, a list of {cell fanout} for stages 1..N, stage k's
# cell driven by net n(k-1) and driving nk, with fanout - 1 more cells of
# its own kind on nk (outputs left open), as lib/set/chain.tcl loads a
# node; LOAD, the {cell fanout} of stage N+1, which loads nN and drives
# the output y.  PIN and OUT are the cells' input and output pins.
proc cibra::verilog::chain {top stages load pin out} {
    set n [llength $stages]
    set L [list "// Cibra: a chain of $n stages and its load stage." "module $top (n0, y);" "  input n0;" "  output y;"]
    set wires {}
    set insts {}
    set k 0
    foreach st [concat $stages [list $load]] {
        lassign $st cell fanout
        incr k
        set to [expr {$k <= $n ? "n$k" : "y"}]
        if {$k <= $n} { lappend wires n$k }
        lappend insts "  $cell s$k (.${pin}(n[expr {$k - 1}]), .${out}($to));"
        if {$k > $n} break
        for {set f 1} {$f < $fanout} {incr f} {
            lappend wires n${k}_f$f
            lappend insts "  $cell f${k}_$f (.${pin}(n$k), .${out}(n${k}_f$f));"
        }
    }
    lappend L "  wire [join $wires {, }];" {*}$insts endmodule
    return [join $L \n]\n
}
