# control.tcl -- the control-script generator.
#
# Each cell's sweep is ONE ngspice control script that loops inside one
# session (alter, foreach, while, meas), so the models load once per cell.
# Every script ends with "rusage time" (the analysis time, summed by the
# runner) and echoes the runner's sentinel.  Measure names are built with
# cibra::measure::name and never reused.

namespace eval cibra::control {
    # ngspice numbers: cibra::deck::num.
    namespace import ::cibra::deck::num
}

# Wrap a body into a control block.
proc cibra::control::script {body} {
    set lines [list .control "set num_threads=1" "option noinit" {*}[split [string trim $body \n] \n] \
        "rusage time" "echo $::cibra::runner::sentinel" .endc]
    set text [join $lines \n]\n
    # A name is never reused: check literal meas names.
    set seen {}
    foreach {-> n} [regexp -all -inline -line {^\s*meas\s+\S+\s+(\S+)} $text] {
        if {[string first "\{" $n] < 0} {
            if {[dict exists $seen $n]} {
                cibra::report::raise DUPMEAS "measure name $n used twice in one control script"
            }
            dict set seen $n 1
        }
    }
    return $text
}


# The DC points of a cell (decks/cell.sp): one op per input combination
# (bit i of combination k is input i, the first input the least
# significant bit), printing for each output its level
# dcout__OUT__cK, the supply current idd__VDD__cK (into the cell from VDD)
# and the ground current igs__GND__cK (out of the cell's ground pins); then
# with drive 1 a second op per combination and output, the output forced
# through RF to the rail opposite its level, printing the current it drives
# there, drive__OUT__cK (|Vgs| = |Vds| = VDD on the conducting network).
# With a tag the points are {tag}cK; with a vector name ivec (a vector the
# session made before its first analysis) the weakest drive current is
# kept in it, which must hold more than any current before the first op.
# With pins, each input's current into the cell at each point too,
# iin__PIN__cK (where the kit's models carry gate current: kits/KIT.tcl
# gate_current).
proc cibra::control::dc {inputs outputs vdd {drive 1} {tag {}} {ivec {}} {pins 0}} {
    set body {}
    set n [llength $inputs]
    set half [num [expr {$vdd / 2.0}]]
    foreach out $outputs {
        lappend body "alter [cibra::deck::net rf $out] = [num [cibra::spec::get dc_open]]" \
            "alter [cibra::deck::net vf $out] dc = 0"
    }
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set i 0
        foreach pin $inputs {
            set v [expr {(($k >> $i) & 1) ? $vdd : 0}]
            lappend body "alter [cibra::deck::net src $pin] dc = [num $v]"
            incr i
        }
        lappend body op
        foreach out $outputs {
            set name [cibra::measure::name dcout $out ${tag}c$k]
            lappend body "let $name = v([cibra::deck::net out $out])" "print $name"
        }
        foreach {q where expr} {idd VDD -i(vdd) igs GND i(vgs)} {
            set name [cibra::measure::name $q $where ${tag}c$k]
            lappend body "let $name = $expr" "print $name"
        }
        if {$pins} {
            foreach pin $inputs {
                set name [cibra::measure::name iin $pin ${tag}c$k]
                lappend body "let $name = -i([cibra::deck::net src $pin])" "print $name"
            }
        }
        if {!$drive} continue
        foreach out $outputs {
            set o [cibra::deck::net out $out]
            set rf [cibra::deck::net rf $out]
            set vf [cibra::deck::net vf $out]
            set name [cibra::measure::name drive $out ${tag}c$k]
            lappend body "let vforce = (v($o) lt $half) * [num $vdd]" \
                "alter $vf dc = \$&vforce" "alter $rf = [num [cibra::spec::get dc_short]]" op \
                "let $name = abs(i($vf))" "print $name"
            if {$ivec ne ""} { lappend body "let $ivec = $ivec + ($name - $ivec) * ($name lt $ivec)" }
            lappend body \
                "alter $rf = [num [cibra::spec::get dc_open]]" "alter $vf dc = 0"
        }
    }
    return [join $body \n]
}

# Measure names dc prints.
proc cibra::control::dcnames {inputs outputs {drive 1} {tag {}} {pins 0}} {
    set names {}
    for {set k 0} {$k < (1 << [llength $inputs])} {incr k} {
        foreach out $outputs {
            lappend names [cibra::measure::name dcout $out ${tag}c$k]
            if {$drive} { lappend names [cibra::measure::name drive $out ${tag}c$k] }
        }
        lappend names [cibra::measure::name idd VDD ${tag}c$k] [cibra::measure::name igs GND ${tag}c$k]
        if {$pins} {
            foreach pin $inputs { lappend names [cibra::measure::name iin $pin ${tag}c$k] }
        }
    }
    return $names
}

# The DC levels of a netlist's nodes under input vectors, one op per
# vector in one session: vectors a list of dicts source -> level (V), each
# altering those dc sources; nodes a dict WHERE -> the node as ngspice
# names it.  Prints dclevel__WHERE__cK for vector K.
proc cibra::control::levels {vectors nodes} {
    set body {}
    set k 0
    foreach vector $vectors {
        dict for {src v} $vector {
            lappend body "alter $src dc = [num $v]"
        }
        lappend body op
        dict for {where node} $nodes {
            set name [cibra::measure::name dclevel $where c$k]
            lappend body "let $name = v($node)" "print $name"
        }
        incr k
    }
    return [join $body \n]
}

# Measure names levels prints: N vectors, the nodes' WHERE names.
proc cibra::control::levelnames {n wheres} {
    set names {}
    for {set k 0} {$k < $n} {incr k} {
        foreach where $wheres { lappend names [cibra::measure::name dclevel $where c$k] }
    }
    return $names
}

# The pulse of an input source: a ramp 0 -> VDD at t0, back after width.
proc cibra::control::Pulse {vdd t0 ramp width} {
    return "\[ 0 [num $vdd] [num $t0] $ramp $ramp $width 1 \]"
}

# Lines that set every input of an arc: the driven one's pulse (given as
# text, may hold $&vectors) and each side input held at its level.
proc cibra::control::Inputs {arc pulse vdd} {
    set lines [list "alter @[cibra::deck::net src [dict get $arc from]]\[pulse\] = $pulse"]
    dict for {p level} [dict get $arc sides] {
        set v [num [expr {$level ? $vdd : 0}]]
        lappend lines "alter @[cibra::deck::net src $p]\[pulse\] = \[ $v $v 0 1e-12 1e-12 1 2 \]"
    }
    return $lines
}

# Time an input stays at a level after its edge: the ramp, then
# settle_charge times the time the cell's weakest drive current takes to
# swing the load through VDD, then settle_fixed times scale (the grid's
# time scale: its largest input_net_transition over slew_max, 1 but at a
# reduced supply, spec supply_grid).  As an ngspice expression of ramp and
# load, or a number where both are numbers.
proc cibra::control::Settle {ramp load vdd idrive {scale 1}} {
    set per [num [expr {[cibra::spec::get settle_charge] * $vdd / $idrive}]]
    set fixed [num [expr {[cibra::spec::get settle_fixed] * $scale}]]
    if {[string is double -strict $ramp] && [string is double -strict $load]} {
        return [num [expr {$ramp + $load * $per + $fixed}]]
    }
    return "$ramp + $load * $per + $fixed"
}

# The largest time step of a timing tran: (ramp + C x VDD / idrive) times
# sweep_tmax_ramp, plus sweep_tmax_floor -- a step in proportion to the
# slower of the input's ramp and the output's own swing.
proc cibra::control::Tmax {ramp load vdd idrive} {
    set a [num [cibra::spec::get sweep_tmax_ramp]]
    set b [num [cibra::spec::get sweep_tmax_floor]]
    set per [num [expr {$vdd / $idrive}]]
    if {[string is double -strict $ramp] && [string is double -strict $load]} {
        return [num [expr {($ramp + $load * $per) * $a + $b}]]
    }
    return "($ramp + $load * $per) * $a + $b"
}

# The timing sweep of one arc: a nested foreach over input_net_transition
# (index s) and total_output_net_capacitance (index l).  Both edges in one
# tran: the input rises at t0 and falls at t0+width.
#   arc:    dict from to sense (positive_unate|negative_unate) sides
#   slews, loads: index values in SI (input_net_transition is the 20-80
#           time over slew derate; the ramp is the full 0-100 swing)
#   header: the kit header (thresholds); vdd; idrive the cell's weakest
#           drive current and scale the grid's time scale (the settling
#           time, Settle)
# Measures: cell_rise cell_fall rise_transition fall_transition __FROM_to_TO__sI_lJ
proc cibra::control::arcsweep {arc slews loads header vdd idrive {scale 1}} {
    set th [Thresholds $header $vdd]
    set cl [cibra::deck::net cl [dict get $arc to]]
    set lines [list "* arc [dict get $arc from] -> [dict get $arc to], side inputs [dict get $arc sides]"]
    lappend lines "let s = 0"
    lappend lines "foreach slew [join [lmap x $slews {num $x}]]"
    lappend lines "  let l = 0"
    lappend lines "  foreach load [join [lmap x $loads {num $x}]]"
    lappend lines "    let ramp = \$slew * [num [Ramp $th 1]]"
    lappend lines "    let width = [Settle ramp \$load $vdd $idrive $scale]"
    lappend lines "    let tstop = 1e-10 + 2 * width + 2 * ramp"
    lappend lines "    let tmax = [Tmax ramp \$load $vdd $idrive]"
    lappend lines "    let tedge = 1e-10 + ramp + width"
    foreach l [Inputs $arc [Pulse $vdd 1e-10 {$&ramp} {$&width}] $vdd] { lappend lines "    $l" }
    lappend lines "    alter $cl = \$load"
    lappend lines "    tran 1e-12 \$&tstop 0 \$&tmax"
    foreach line [EdgeMeasures $arc $th "s{\$&s}_l{\$&l}" [list 1e-10 {$&tedge} {$&tstop}]] {
        lappend lines "    $line"
    }
    lappend lines "    let l = l + 1"
    lappend lines "  end"
    lappend lines "  let s = s + 1"
    lappend lines "end"
    return [join $lines \n]
}

# The full 0-100 ramp of an input_net_transition: slew * derate / (upper - lower).
proc cibra::control::Ramp {th slew} {
    return [expr {$slew * [dict get $th derate] / ([dict get $th hi_frac] - [dict get $th lo_frac])}]
}

# Output edges after the input rises, then falls: {first second}.
proc cibra::control::Edges {arc} {
    if {[dict get $arc sense] eq "negative_unate"} { return {fall rise} }
    return {rise fall}
}

# meas lines of both edges of an arc at one point: cell_EDGE (input to
# output at their thresholds), EDGE_transition (output slew thresholds) and
# supply_charge_EDGE, the charge the supply delivers over the edge's window
# (a negative number: ngspice's i(vdd) flows into the source's + node).
# times: the input's first edge, its second edge and the end of the run (the
# windows are first to second, second to end), numbers or $&vectors.
proc cibra::control::EdgeMeasures {arc th point times} {
    set where [dict get $arc from]_to_[dict get $arc to]
    set in [cibra::deck::net in [dict get $arc from]]
    set out [cibra::deck::net out [dict get $arc to]]
    set lines {}
    foreach edge [Edges $arc] inedge {rise fall} from [lrange $times 0 1] to [lrange $times 1 2] {
        lappend lines "meas tran supply_charge_${edge}__${where}__$point integ i(vdd) from=$from to=$to"
        lappend lines "meas tran cell_${edge}__${where}__$point trig v($in) val=[num [dict get $th in_$inedge]] $inedge=1 targ v($out) val=[num [dict get $th out_$edge]] $edge=1"
        if {$edge eq "rise"} {
            set a [dict get $th lo_rise]; set b [dict get $th hi_rise]
        } else {
            set a [dict get $th hi_fall]; set b [dict get $th lo_fall]
        }
        lappend lines "meas tran ${edge}_transition__${where}__$point trig v($out) val=[num $a] $edge=1 targ v($out) val=[num $b] $edge=1"
    }
    return $lines
}

# Measure names arcsweep prints, for the parser to expect.
proc cibra::control::arcnames {arc nslew nload} {
    set where [dict get $arc from]_to_[dict get $arc to]
    set names {}
    for {set i 0} {$i < $nslew} {incr i} {
        for {set j 0} {$j < $nload} {incr j} {
            foreach q {cell_rise cell_fall rise_transition fall_transition supply_charge_rise supply_charge_fall} {
                lappend names [cibra::measure::name $q $where s${i}_l$j]
            }
        }
    }
    return $names
}

# One transient of an arc at a numeric slew and load: the input ramps up
# at t0 and down at tedge (each after the settling time), the run ends at
# tstop.  Returns dict {lines t0 width tedge tstop}: the lines set the
# inputs and the load and run the tran.
proc cibra::control::Point {arc slew load th vdd idrive {scale 1}} {
    set ramp [Ramp $th $slew]
    set width [Settle $ramp $load $vdd $idrive $scale]
    set t0 1e-10
    set tstop [expr {$t0 + 2 * $width + 2 * $ramp}]
    set lines [Inputs $arc [Pulse $vdd $t0 [num $ramp] [num $width]] $vdd]
    lappend lines "alter [cibra::deck::net cl [dict get $arc to]] = [num $load]"
    lappend lines "tran 1e-12 [num $tstop] 0 [Tmax $ramp $load $vdd $idrive]"
    return [dict create lines $lines t0 $t0 width $width tedge [expr {$t0 + $ramp + $width}] tstop $tstop]
}

# One transient of an arc at a slew and load in a session whose supply
# moves (the supply sweep): the settling time and the time step are
# Settle's and Tmax's with the cell's weakest drive current at this supply
# read from the session's vector IVEC (A), and settle_fixed stretched by
# the drive's time C x VDD / I against its value at the nominal supply
# (ref: {idrive vdd} there).  slew is a number (s), or {stretch S}: S times
# the largest input_net_transition of the cell's grid at this supply (spec
# supply_grid, unrounded).  Measures as EdgeMeasures at POINT.
proc cibra::control::supplypoint {arc slew load header vdd ivec ref point} {
    set th [Thresholds $header $vdd]
    lassign $ref iref vref
    set f [num [Ramp $th 1]]
    if {[lindex $slew 0] eq "stretch"} {
        set t [expr {[lindex $slew 1] * [cibra::spec::get slew_max] * $vdd * $iref / $vref}]
        set ramp "[num $t] / $ivec * $f"
    } else {
        set ramp [num [Ramp $th $slew]]
    }
    set per [num [expr {[cibra::spec::get settle_charge] * $vdd * $load}]]
    set fixed [num [expr {[cibra::spec::get settle_fixed] * $vdd * $iref / $vref}]]
    set lines [list "* arc [dict get $arc from] -> [dict get $arc to] at [num $vdd] V" \
        "let sramp = $ramp" \
        "let width = sramp + $per / $ivec + $fixed / $ivec" \
        "let tstop = 1e-10 + 2 * width + 2 * sramp" \
        "let tmax = (sramp + [num [expr {$load * $vdd}]] / $ivec) * [num [cibra::spec::get sweep_tmax_ramp]] + [num [cibra::spec::get sweep_tmax_floor]]" \
        "let tedge = 1e-10 + sramp + width"]
    lappend lines {*}[Inputs $arc [Pulse $vdd 1e-10 {$&sramp} {$&width}] $vdd]
    lappend lines "alter [cibra::deck::net cl [dict get $arc to]] = [num $load]" \
        "tran 1e-12 \$&tstop 0 \$&tmax"
    lappend lines {*}[EdgeMeasures $arc $th $point [list 1e-10 {$&tedge} {$&tstop}]]
    return [join $lines \n]
}

# Single points (verify): list of {slew load} pairs, index p; adds the
# output's settled level after each input edge (vout_after_inrise/infall).
proc cibra::control::arcpoints {arc points header vdd idrive tag {scale 1}} {
    set th [Thresholds $header $vdd]
    set where [dict get $arc from]_to_[dict get $arc to]
    set out [cibra::deck::net out [dict get $arc to]]
    set lines [list "* arc [dict get $arc from] -> [dict get $arc to], side inputs [dict get $arc sides]"]
    set p 0
    foreach pt $points {
        set t [Point $arc {*}$pt $th $vdd $idrive $scale]
        lappend lines {*}[dict get $t lines]
        lappend lines {*}[EdgeMeasures $arc $th ${tag}$p [lmap k {t0 tedge tstop} {num [dict get $t $k]}]]
        foreach inedge {rise fall} tend [list [dict get $t tedge] [dict get $t tstop]] {
            # 1 ps before the edge's window ends, or a hundred-thousandth
            # of its time where that is more (numbers go to ngspice with 6
            # digits: at microseconds 1 ps is below the last one).
            lappend lines "meas tran [cibra::measure::name vout_after_in$inedge $where ${tag}$p] find v($out) at=[num [expr {$tend - max(1e-12, 1e-5 * $tend)}]]"
        }
        incr p
    }
    return [join $lines \n]
}

# Input pin capacitance: the charge the pin's source delivers over a ramp,
# over the supply.  The other inputs held as in arc (the pin's first arc).
# Prints qin_rise / qin_fall __PIN__cK for each ramp K in slews.
proc cibra::control::pincap {arc slews load header vdd idrive {scale 1}} {
    set th [Thresholds $header $vdd]
    set pin [dict get $arc from]
    set src [cibra::deck::net src $pin]
    set lines [list "* pin capacitance of $pin"]
    set k 0
    foreach slew $slews {
        set t [Point $arc $slew $load $th $vdd $idrive $scale]
        lappend lines {*}[dict get $t lines]
        # Charge into the pin while it rises (0 -> t0+width) and falls.
        set qr [cibra::measure::name qin_rise $pin c$k]
        set qf [cibra::measure::name qin_fall $pin c$k]
        set mid [num [expr {[dict get $t t0] + [dict get $t width]}]]
        lappend lines "meas tran $qr integ i($src) from=0 to=$mid"
        lappend lines "meas tran $qf integ i($src) from=$mid to=[num [dict get $t tstop]]"
        incr k
    }
    return [join $lines \n]
}

# The internal power of an input pin where it switches without the output
# (Liberty's pin-level internal_power): the pin ramps up and down at each
# slew with the side inputs of state (a dict pin -> level, cibra::logic::
# quiet) and the output at load, printing the supply's charge over
# each input edge, supply_charge_rise / supply_charge_fall __PIN__sI.
# A slews list of numbers; tag names the point (s for the sweep, p verify).
proc cibra::control::pinpower {pin sides out slews load header vdd idrive {tag s} {scale 1}} {
    set th [Thresholds $header $vdd]
    set arc [dict create from $pin to $out sides $sides]
    set lines [list "* internal power of input $pin, side inputs $sides"]
    set k 0
    foreach slew $slews {
        set t [Point $arc $slew $load $th $vdd $idrive $scale]
        lappend lines {*}[dict get $t lines]
        foreach edge {rise fall} from [list [dict get $t t0] [dict get $t tedge]] to [list [dict get $t tedge] [dict get $t tstop]] {
            lappend lines "meas tran [cibra::measure::name supply_charge_$edge $pin $tag$k] integ i(vdd) from=[num $from] to=[num $to]"
        }
        incr k
    }
    return [join $lines \n]
}

# Measure names pinpower prints.
proc cibra::control::pinpowernames {pin nslew {tag s}} {
    set names {}
    for {set k 0} {$k < $nslew} {incr k} {
        foreach edge {rise fall} { lappend names [cibra::measure::name supply_charge_$edge $pin $tag$k] }
    }
    return $names
}

# Thresholds in volts and fractions from the kit header.
proc cibra::control::Thresholds {header vdd} {
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
                 output_threshold_pct_fall slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                 slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        set f($key) [expr {[dict get $header $key] / 100.0}]
    }
    return [dict create \
        in_rise  [expr {$vdd * $f(input_threshold_pct_rise)}] \
        in_fall  [expr {$vdd * $f(input_threshold_pct_fall)}] \
        out_rise [expr {$vdd * $f(output_threshold_pct_rise)}] \
        out_fall [expr {$vdd * $f(output_threshold_pct_fall)}] \
        lo_rise [expr {$vdd * $f(slew_lower_threshold_pct_rise)}] \
        hi_rise [expr {$vdd * $f(slew_upper_threshold_pct_rise)}] \
        lo_fall [expr {$vdd * $f(slew_lower_threshold_pct_fall)}] \
        hi_fall [expr {$vdd * $f(slew_upper_threshold_pct_fall)}] \
        lo_frac $f(slew_lower_threshold_pct_rise) hi_frac $f(slew_upper_threshold_pct_rise) \
        derate [dict get $header slew_derate_from_library]]
}

# One operating point printing the current through each 0 V source of
# SOURCES (a dict source -> measure name), as a magnitude: the drive deck's
# Idsat per device (decks/idsat.sp).
proc cibra::control::currents {sources} {
    set body [list op]
    dict for {src name} $sources {
        lappend body "let $name = abs(i($src))" "print $name"
    }
    return [join $body \n]
}
