# adder.tcl -- the three-bit ripple adder drawn from the project's cells
# (tests/cases/cibra_adder3.sp): its netlist and cells, its deck at a
# corner (decks/adder.sp), and its nodes' DC logic levels under input
# vectors, every vector in one ngspice session.
#
# The first document's Table 7 strikes Inv1 with the inputs (a0a1a2 b0b1b2
# Cin) = (010 100 1) and lists the nodes of the path the SET travels; the
# netlist names those nodes so (its header gives the derivation).

namespace eval cibra::adder {
    variable inputs {a0 a1 a2 b0 b1 b2 cin}
    variable outputs {s0 s1 s2 cout}
    # Table 7's inputs and its node list, the path from Inv1 to s2.
    variable struck {a0 0 a1 1 a2 0 b0 1 b1 0 b2 0 cin 1}
    variable path {inv1 nand1 inv2 nor1 inv3 nand2 nor2 inv4 nand3 s2}
}

# The adder TOP in FILE: its subcircuit, with every port of the adder and
# every supply pin of the kit, and the cells its instances name, each found
# in FILE's folder (a file CELL.sp or any holding it) and checked against
# the kit's device minima.  Returns dict name pins file sub cells, cells a
# dict CELL -> its file.
proc cibra::adder::netlist {kit file top} {
    variable inputs
    variable outputs
    set sub [cibra::deck::subckt $file $top]
    set pins [lmap p [dict get $sub pins] {string tolower $p}]
    set need [concat $inputs $outputs [lmap s [dict keys [cibra::kit::supplies $kit]] {string tolower $s}]]
    foreach p $need {
        if {$p ni $pins} {
            cibra::report::raise BADNETLIST "$top in $file has no pin $p (has: [dict get $sub pins])"
        }
    }
    set cells [dict create]
    set instances {}
    foreach line [split [dict get $sub text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set cell [lindex $words end]
        if {![dict exists $cells $cell]} {
            set cellfile [cibra::verify::netlistfor [file dirname $file] $cell]
            dict set cells $cell [list [file normalize $cellfile] [cibra::deck::cell $kit $cellfile $cell]]
        }
        lappend instances [Instance [lindex $words 0] [lrange $words 1 end-1] [lindex [dict get $cells $cell] 1]]
    }
    if {![dict size $cells]} {
        cibra::report::raise BADNETLIST "$top in $file instantiates no cell"
    }
    return [dict create name [dict get $sub name] pins [dict get $sub pins] \
        file [file normalize $file] sub $sub instances $instances \
        cells [dict map {c v} $cells {lindex $v 0}]]
}

# An instance of the adder: dict name cell inputs output (nets, lower
# case), its cell's pins taken in order and their roles from the kit.
proc cibra::adder::Instance {name nets sub} {
    set pins [dict get $sub pins]
    if {[llength $nets] != [llength $pins]} {
        cibra::report::raise BADNETLIST "instance $name connects [llength $nets] nets to [dict get $sub name]'s [llength $pins] pins"
    }
    set roles [dict get $sub roles]
    set inputs [lmap p $pins n $nets {
        if {$p ni [dict get $roles inputs]} continue
        string tolower $n
    }]
    set outs [lmap p $pins n $nets {
        if {$p ni [dict get $roles outputs]} continue
        string tolower $n
    }]
    if {[llength $outs] != 1} {
        cibra::report::raise BADNETLIST "instance $name ([dict get $sub name]) has [llength $outs] outputs; the adder's cells have one"
    }
    return [dict create name $name cell [dict get $sub name] inputs $inputs output [lindex $outs 0]]
}

# The nets a strike can reach: every cell's output, in netlist order.
proc cibra::adder::nets {net} {
    return [lmap i [dict get $net instances] {dict get $i output}]
}

# The path of Table 7 in the netlist: per step from one listed node to the
# next, dict from to cells (the instances the pulse crosses, one or two:
# the sum's XOR is two cells) sides (their other inputs, which must hold).
# A step that no one or two cells make is BADNETLIST.
proc cibra::adder::stages {net {path {}}} {
    if {$path eq ""} { set path $cibra::adder::path }
    set driver [dict create]
    foreach i [dict get $net instances] { dict set driver [dict get $i output] $i }
    set out {}
    foreach from [lrange $path 0 end-1] to [lrange $path 1 end] {
        set chain [Reach $driver $from $to]
        if {$chain eq ""} {
            cibra::report::raise BADNETLIST "[dict get $net name]: no one or two cells lead from $from to $to"
        }
        set onpath [concat $from [lmap i $chain {dict get $i output}]]
        set sides {}
        foreach i $chain {
            foreach n [dict get $i inputs] {
                if {$n ni $onpath} { lappend sides $n }
            }
        }
        lappend out [dict create from $from to $to cells [lmap i $chain {dict get $i name}] sides $sides]
    }
    return $out
}

# The instances from net a to net b through at most two cells, or "".
proc cibra::adder::Reach {driver a b} {
    if {![dict exists $driver $b]} { return {} }
    set last [dict get $driver $b]
    if {$a in [dict get $last inputs]} { return [list $last] }
    foreach n [dict get $last inputs] {
        if {[dict exists $driver $n] && $a in [dict get $driver $n inputs]} {
            return [list [dict get $driver $n] $last]
        }
    }
    return {}
}

# The dc source of an input port, as the deck names it (V_PORT) and
# ngspice prints it (lower case).
proc cibra::adder::source {port} {
    return v_[string tolower $port]
}

# A node of the adder as ngspice names it: a port is the deck's node of
# that name, any other node the one inside instance XADD.
proc cibra::adder::node {net where} {
    set w [string tolower $where]
    if {$w in [lmap p [dict get $net pins] {string tolower $p}]} { return $w }
    return xadd.$w
}

# The adder's deck (decks/adder.sp) at a corner: net is a netlist dict;
# every input port a source at 0 until the control script alters it: a dc
# source for DC sessions, a PWL one (its level set by altering its pwl)
# for transient ones.  strikes: text of strike sources (decks/strike.sp).
proc cibra::adder::deck {kit corner net purpose {sources dc} {strikes {}}} {
    variable inputs
    set m [cibra::deck::corner_map $kit $corner]
    dict set m TOP [dict get $net name]
    dict set m PURPOSE $purpose
    set files [lsort -unique [dict values [dict get $net cells]]]
    lappend files [dict get $net file]
    dict set m INCLUDES [join [lmap f $files {list .include $f}] \n]
    set wave [dict get {dc "dc 0" pwl "pwl(0 0 1 0)"} $sources]
    dict set m SOURCES [join [lmap p $inputs {string cat [string toupper [source $p]] " $p 0 $wave"}] \n]
    set netmap [dict create]
    foreach p [dict get $net pins] {
        dict set netmap $p [string tolower $p]
    }
    dict set m DUT [cibra::deck::instance $kit add [dict get $net name] [dict get $net pins] $netmap]
    dict set m STRIKES $strikes
    return [cibra::deck::fill adder $m]
}

# A vector with one input flipped.
proc cibra::adder::flip {vector port} {
    dict set vector $port [expr {![dict get $vector $port]}]
    return $vector
}

# A vector as the first document writes its inputs: a0a1a2_b0b1b2_cin
# (Table 7's (010 100 1) is 010_100_1).
proc cibra::adder::label {vector} {
    set bits [lmap p {a0 a1 a2 b0 b1 b2 cin} {dict get $vector $p}]
    return [join [lrange $bits 0 2] ""]_[join [lrange $bits 3 5] ""]_[lindex $bits 6]
}

# The vectors within n input flips of vector, nearest first, then in the
# order of the inputs flipped.
proc cibra::adder::near {vector n} {
    variable inputs
    set out [list $vector]
    set front [list [list $vector -1]]
    for {set d 1} {$d <= $n} {incr d} {
        set next {}
        foreach item $front {
            lassign $item v last
            for {set i [expr {$last + 1}]} {$i < [llength $inputs]} {incr i} {
                set w [flip $v [lindex $inputs $i]]
                lappend next [list $w $i]
                lappend out $w
            }
        }
        set front $next
    }
    return $out
}

# Which of vectors sensitise Table 7's path, from one DC session: a vector
# does when flipping one input (the first, in the order of inputs, that
# does so) flips every node of the path and holds every side input of its
# gates (a NAND's other input at 1, a NOR's at 0).  Returns per vector a
# dict vector toggle (the input, "" when none) rest (every net's level).
proc cibra::adder::sensitise {kit corner net vectors} {
    variable inputs
    variable path
    set sides [lsort -unique [concat {*}[lmap st [stages $net] {dict get $st sides}]]]
    set wheres [lsort -unique [concat [nets $net] $sides]]
    set probes {}
    foreach v $vectors {
        lappend probes $v {*}[lmap p $inputs {flip $v $p}]
    }
    set rows [levels $kit $corner $net $probes $wheres]
    set out {}
    set n [expr {[llength $inputs] + 1}]
    foreach v $vectors {
        set rest [lindex $rows 0]
        set toggle {}
        foreach p $inputs row [lrange $rows 1 [llength $inputs]] {
            set flips [lmap w $path {expr {[dict get $row $w] != [dict get $rest $w]}}]
            set holds [lmap w $sides {expr {[dict get $row $w] == [dict get $rest $w]}}]
            if {0 ni $flips && 0 ni $holds} { set toggle $p; break }
        }
        set rows [lrange $rows $n end]
        lappend out [dict create vector $v toggle $toggle rest $rest]
    }
    return $out
}

# Plan of a DC session: vectors a list of dicts port -> 0|1 (every input
# port), wheres the nodes read.  Returns dict job names wheres vdd.
proc cibra::adder::dcplan {kit corner net vectors wheres} {
    variable inputs
    set vdd [dict get [cibra::kit::corner $corner $kit] vdd]
    set alters {}
    foreach vector $vectors {
        set alter [dict create]
        foreach p $inputs {
            if {![dict exists $vector $p] || [dict get $vector $p] ni {0 1}} {
                cibra::report::raise BADVALUE "an adder vector gives every input 0 or 1: \"$vector\" lacks $p or holds another value"
            }
            dict set alter [source $p] [expr {[dict get $vector $p] ? $vdd : 0}]
        }
        lappend alters $alter
    }
    set nodes [dict create]
    foreach w $wheres { dict set nodes $w [node $net $w] }
    set control [cibra::control::script [cibra::control::levels $alters $nodes]]
    set job [list dc_[dict get $net name] [deck $kit $corner $net dc] $control \
        [dict create top [dict get $net name] corner $corner kit $kit purpose dc vectors [llength $vectors]]]
    return [dict create job $job names [cibra::control::levelnames [llength $vectors] $wheres] \
        wheres $wheres vdd $vdd n [llength $vectors]]
}

# The logic value of a level (V): 1 within spec logic_margin of VDD, 0
# within it of ground, else BADNETLIST naming what rests there.
proc cibra::adder::bit {level vdd what} {
    set margin [cibra::spec::get logic_margin]
    if {$level > (1 - $margin) * $vdd} { return 1 }
    if {$level < $margin * $vdd} { return 0 }
    cibra::report::raise BADNETLIST "$what rests at [cibra::deck::num $level] V, within [cibra::deck::num [expr {$margin * 100}]] % of neither rail"
}

# Run a DC session: the logic values of the nodes wheres under each of
# vectors (dcplan's), a list (one a vector) of dicts WHERE -> 0|1.
proc cibra::adder::levels {kit corner net vectors wheres} {
    set plan [dcplan $kit $corner $net $vectors $wheres]
    return [dccollect $net $plan {*}[cibra::runner::run {*}[dict get $plan job]]]
}

# The levels of a DC session's output as logic values (bit).
proc cibra::adder::dccollect {net plan dir text} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set out {}
    for {set k 0} {$k < [dict get $plan n]} {incr k} {
        set row [dict create]
        foreach w [dict get $plan wheres] {
            set level [dict get $v [cibra::measure::name dclevel $w c$k]]
            dict set row $w [bit $level [dict get $plan vdd] "[dict get $net name]: node $w (vector $k, deck [file join $dir deck.sp])"]
        }
        lappend out $row
    }
    return $out
}
