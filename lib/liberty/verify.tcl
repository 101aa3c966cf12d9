# verify.tcl -- every Liberty entry type against fresh transistor-level runs.
#
# For each cell of a Liberty file: the function (truth table), each arc's
# timing_sense (the output's settled level after each input edge), the
# input pin rise/fall capacitance, and every table (cell_rise cell_fall
# rise_transition fall_transition) at points between the index values --
# never an index value, so no point the tables were made from is scored.
# Gate: the worst error of a table type is at most tol_rel of the simulated
# value or tol_abs, whichever is larger (spec).  Exit 1 on any miss.

namespace eval cibra::verify {}

# cibra verify: o is the option dict of its declaration (lib/core/commands.tcl).
# A row per cell, arc (or pin) and entry type: its worst error and limit in
# the field's unit (ps, fF, fJ, nW, V), named in the unit column.
proc cibra::verify::cmd {o} {
    set rows [verify [lindex [dict get $o args] 0] [dict get $o netlist] [cibra::kit::resolve [dict get $o kit]] [dict get $o corner]]
    puts [format "%-22s %-10s %-22s %12s %12s %-5s %6s %s" cell arc entry worst_err limit unit points verdict]
    set bad 0
    foreach r $rows {
        dict with r {
            lassign [cibra::figures::fieldunit [unit $entry]] fu f
            puts [format "%-22s %-10s %-22s %12.4g %12.4g %-5s %6d %s" $cell $arc $entry \
                [expr {$err * $f}] [expr {$limit * $f}] $fu $points $verdict]
            if {$verdict ne "PASS"} { incr bad }
        }
    }
    if {$bad} {
        cibra::report::raise TOLERANCE "$bad Liberty entries out of tolerance against transistor-level runs"
    }
    return 0
}

# The SI unit of an entry type's error and limit: F, W, J, V or s.
proc cibra::verify::unit {entry} {
    switch -glob -- $entry {
        *capacitance { return F }
        *leakage_power { return W }
        rise_power - fall_power - internal_power { return J }
        timing_sense - function { return V }
    }
    return s
}

# The gate of one Liberty value against its simulation (the reference),
# cibra::gate::check with rel and abs, by default the limit tol (tol_rel
# or tol_abs): {verdict err limit}.
proc cibra::verify::gate {sim lib {rel {}} {abs {}}} {
    set tol [cibra::gate::limit tol]
    if {$rel eq ""} { set rel [dict get $tol rel] }
    if {$abs eq ""} { set abs [dict get $tol abs] }
    set c [cibra::gate::check $lib $sim $rel $abs]
    return [list [dict get $c verdict] [dict get $c err] [dict get $c limit]]
}

# Points between index values: geometric midpoints on the diagonal and the
# anti-diagonal of the grid.  An index value among them is an error.
proc cibra::verify::points {index_1 index_2} {
    set n1 [llength $index_1]
    set n2 [llength $index_2]
    set pts {}
    for {set i 0} {$i < $n1 - 1} {incr i} {
        set s [expr {sqrt([lindex $index_1 $i] * [lindex $index_1 [expr {$i + 1}]])}]
        foreach j [lsort -unique -integer [list [expr {min($i, $n2 - 2)}] [expr {max(0, $n2 - 2 - $i)}]]] {
            set l [expr {sqrt([lindex $index_2 $j] * [lindex $index_2 [expr {$j + 1}]])}]
            lappend pts [list $s $l]
        }
    }
    foreach p $pts {
        lassign $p s l
        foreach v $index_1 { if {abs($s - $v) <= 1e-9 * $v} { cibra::report::raise INTERNAL "verify point on an index value" } }
        foreach v $index_2 { if {abs($l - $v) <= 1e-9 * $v} { cibra::report::raise INTERNAL "verify point on an index value" } }
    }
    if {[llength $pts] < [cibra::spec::get verify_points]} {
        cibra::report::raise BADLIB "tables of [llength $index_1] x [llength $index_2] give only [llength $pts] points between index values"
    }
    return $pts
}

# Find the netlist of a cell: a file, or a folder of *.sp / *.spice files.
proc cibra::verify::netlistfor {where cell} {
    if {[file isfile $where]} { return $where }
    if {![file isdirectory $where]} {
        cibra::report::raise NOFILE "netlist $where is neither a file nor a folder"
    }
    foreach f [lsort [glob -nocomplain -directory $where *.sp *.spice]] {
        if {![catch {cibra::deck::subckt $f $cell}]} { return $f }
    }
    cibra::report::raise NOCELL "no netlist for cell $cell in $where"
}

proc cibra::verify::verify {libfile netlists kit corner} {
    set lib [cibra::liberty::library $libfile]
    set cells [cibra::liberty::children $lib cell]
    if {![llength $cells]} {
        cibra::report::raise BADLIB "$libfile holds no cell: nothing to verify"
    }
    if {$corner eq ""} {
        set corner [cibra::liberty::attr $lib default_operating_conditions]
    }
    if {$corner eq ""} {
        cibra::report::raise BADLIB "$libfile names no default_operating_conditions; give --corner"
    }
    set c [cibra::kit::corner $corner $kit]
    set vdd [dict get $c vdd]
    set header [cibra::liberty::kitheader $kit $corner]
    # Our reader's values are in the library's units; convert to SI (the
    # kit header's voltage_unit and leakage_power_unit where it has none).
    set units [cibra::liberty::libunits $lib $libfile [dict filter $header key voltage_unit leakage_power_unit]]
    set templates [cibra::liberty::templates $lib]
    # Every cell's tables and numbers read before any run: bad input is
    # found first.
    foreach cellg $cells {
        cibra::liberty::arcs $cellg $templates
        cibra::liberty::pinpowers $cellg $templates
        Scalars $cellg
    }
    # The cells' DC sessions of characterisation (cached where they ran),
    # side by side; then every cell's verify session planned, run side by
    # side, and judged.
    # A flip-flop (a cell with an ff group) has a state session instead
    # (lib/liberty/seqverify.tcl).
    set dcplans [lmap cellg $cells {
        set cell [lindex [dict get $cellg args] 0]
        if {[cibra::seqverify::sequential $cellg]} {
            cibra::seq::statejob [netlistfor $netlists $cell] $cell $kit $corner
        } else {
            cibra::char::truthjob [netlistfor $netlists $cell] $cell $kit $corner
        }
    }]
    cibra::report::progress verify 1 2 "one DC (a flip-flop's: state) session per cell ([llength $cells]): truth table, leakage"
    set truths [lmap p $dcplans cellg $cells r [cibra::runner::batch [lmap p $dcplans {dict get $p job}]] {
        if {[cibra::seqverify::sequential $cellg]} {
            cibra::seq::statecollect $p {*}$r
        } else {
            cibra::char::truthcollect $p {*}$r
        }
    }]
    set plans {}
    set jobs {}
    foreach cellg $cells truth $truths {
        set cell [lindex [dict get $cellg args] 0]
        if {[cibra::seqverify::sequential $cellg]} {
            set plan [cibra::seqverify::plan $cellg $cell $truth $kit $corner $vdd $header $templates $units]
            dict set plan seq 1
            dict set plan job [list verify_$cell [cibra::deck::celldeck $kit $corner [dict get $truth sub] seqverify] \
                [cibra::control::script [join [dict get $plan body] \n]] \
                [dict create cell $cell purpose seqverify netlist [file normalize [dict get $truth sub file]]]]
        } else {
            set plan [Plan $cellg $cell $truth $kit $corner $vdd $header $templates $units]
        }
        dict set plan lib [file tail $libfile]
        lappend plans $plan
        lappend jobs [dict get $plan job]
    }
    cibra::report::progress verify 2 2 "one verify session per cell ([llength $cells]): every entry between index values"
    set rows {}
    foreach plan $plans run [cibra::runner::batch $jobs] {
        if {[dict exists $plan seq]} {
            lappend rows {*}[cibra::seqverify::judge $plan {*}$run $vdd $header $units]
        } else {
            lappend rows {*}[Judge $plan {*}$run $vdd $header $units]
        }
    }
    return [lsort -index 1 [lsort -index 3 [lsort -index 5 $rows]]]
}

# Index values of an arc's first table, in SI: {index_1 index_2}.
proc cibra::verify::Index {arc units} {
    set t [lindex [dict values [dict get $arc tables]] 0]
    return [list [lmap v [dict get $t index_1] {expr {$v * [dict get $units time]}}] \
        [lmap v [dict get $t index_2] {expr {$v * [dict get $units cap]}}]]
}

proc cibra::verify::Row {cell arc entry err limit points verdict} {
    return [dict create cell $cell arc $arc entry $entry err $err limit $limit points $points verdict $verdict]
}

# Plan one cell's verify session, on the cell's deck: its DC points (levels,
# supply and ground currents, no drive), then every Liberty arc at points
# between the index values (sense: the settled output after each edge),
# then every input pin's capacitance at a slew and load no table used.
# The cell's DC session of characterisation (truth) gives the arcs as the
# netlist has them and the settling time.
proc cibra::verify::Plan {cellg cell truth kit corner vdd header templates units} {
    set sub [dict get $truth sub]
    set netlist [dict get $sub file]
    set inputs [dict get $truth inputs]
    set outputs [dict get $truth outputs]
    set idrive [dict get $truth idrive]
    set simarcs [cibra::char::arcs $truth]
    set libarcs [cibra::liberty::arcs $cellg $templates]
    foreach out $outputs {
        if {[cibra::liberty::pin $cellg $out] eq ""} {
            cibra::report::raise BADLIB "cell $cell has no pin $out, which its netlist drives"
        }
    }
    set pins [cibra::kit::gatecurrent $kit]
    set body [list [cibra::control::dc $inputs $outputs $vdd 0 {} {} $pins]]
    # The grid's time scale (the settling time, cibra::control::Settle):
    # its largest input_net_transition over slew_max where that is larger
    # (a reduced supply's grid, spec supply_grid), else 1.
    set scale 1
    if {[llength $libarcs]} {
        lassign [Index [lindex $libarcs 0] $units] i1
        set scale [expr {max(1, [lindex $i1 end] / [cibra::spec::get slew_max])}]
        if {$scale < 1 + 1e-6} { set scale 1 }
    }
    set arcs {}
    foreach la $libarcs {
        set from [dict get $la from]
        set to [dict get $la to]
        set sa {}
        foreach a $simarcs {
            if {[dict get $a from] eq $from && [dict get $a to] eq $to} { set sa $a }
        }
        if {$sa eq ""} {
            cibra::report::raise BADLIB "cell $cell: arc $from -> $to of the Liberty does not exist in the netlist"
        }
        lassign [Index $la $units] i1 i2
        set pts [points $i1 $i2]
        lappend body [cibra::control::arcpoints $sa $pts $header $vdd $idrive p $scale]
        lappend arcs [list $la $sa $pts]
    }
    if {![llength $arcs]} {
        cibra::report::raise BADLIB "cell $cell has no timing arc to verify"
    }
    # An arc of the netlist that the Liberty lacks is a FAIL, not a pass.
    set lacking {}
    foreach a $simarcs {
        set where [dict get $a from]_to_[dict get $a to]
        if {$where ni [lmap la $libarcs {string cat [dict get $la from]_to_[dict get $la to]}]} { lappend lacking $where }
    }
    set caps {}
    foreach pin $inputs {
        set pg [cibra::liberty::pin $cellg $pin]
        if {$pg eq ""} { cibra::report::raise BADLIB "cell $cell has no pin $pin" }
        set sa {}
        foreach a $simarcs { if {[dict get $a from] eq $pin} { set sa $a; break } }
        lassign [Index [lindex $libarcs 0] $units] i1 i2
        set n [llength $i1]
        set slew [expr {sqrt([lindex $i1 [expr {$n / 2 - 1}]] * [lindex $i1 [expr {$n / 2}]])}]
        set load [expr {sqrt([lindex $i2 1] * [lindex $i2 2])}]
        lappend body [cibra::control::pincap $sa [list $slew] $load $header $vdd $idrive $scale]
        lappend caps [list $pin $pg]
    }
    # Input pins' internal power, in the state where the netlist's pin
    # switches without an output, at input_net_transition values between
    # the table's index values.
    set pinpowers {}
    set quiet [cibra::logic::quiet [dict get $truth table] $inputs $outputs]
    Scalars $cellg
    set libpowers [cibra::liberty::pinpowers $cellg $templates]
    dict for {pin sides} $quiet {
        if {![dict exists $libpowers $pin]} { lappend lacking $pin:internal_power }
    }
    dict for {pin pp} $libpowers {
        if {![dict exists $quiet $pin]} {
            cibra::report::raise BADLIB "cell $cell: input $pin has an internal_power, but in the netlist it switches an output in every input state"
        }
        set i1 [lmap v [dict get $pp rise_power index_1] {expr {$v * [dict get $units time]}}]
        set slews [lmap a [lrange $i1 0 end-1] b [lrange $i1 1 end] {expr {sqrt($a * $b)}}]
        set load [lindex [lindex [Index [lindex $libarcs 0] $units] 1] 0]
        lappend body [cibra::control::pinpower $pin [dict get $quiet $pin] [lindex $outputs 0] $slews $load $header $vdd $idrive p $scale]
        lappend pinpowers [list $pin $pp $slews]
    }
    set deck [cibra::deck::celldeck $kit $corner $sub verify]
    set job [list verify_$cell $deck [cibra::control::script [join $body \n]] \
        [dict create cell $cell purpose verify netlist [file normalize $netlist] \
             arcs [lmap a $arcs {list [dict get [lindex $a 1] from] [dict get [lindex $a 1] to] [lindex $a 2]}]]]
    return [dict create cell $cell cellg $cellg inputs $inputs outputs $outputs arcs $arcs caps $caps \
        pinpowers $pinpowers lacking $lacking pins $pins job $job]
}

# The leakage values and input capacitances of a cell group, read as
# numbers before any run (text where one stands is BADLIB naming the file,
# line and group).
proc cibra::verify::Scalars {cellg} {
    foreach g [cibra::liberty::children $cellg leakage_power] { cibra::liberty::number $g value }
    foreach pg [cibra::liberty::children $cellg pin] {
        if {[cibra::liberty::attr $pg direction] ne "input"} continue
        foreach edge {rise fall} {
            cibra::liberty::number $pg ${edge}_capacitance [cibra::liberty::attr $pg capacitance]
        }
    }
    if {[cibra::liberty::attr $cellg cell_leakage_power] ne ""} {
        cibra::liberty::number $cellg cell_leakage_power
    }
}

# Judge one cell's verify session: rows {cell arc entry err limit points verdict}.
proc cibra::verify::Judge {plan dir text vdd header units} {
    set inputs [dict get $plan inputs]
    set dc [cibra::measure::collect $dir $text [cibra::control::dcnames $inputs [dict get $plan outputs] 0 {} [Pins $plan]]]
    set rows [JudgeFunction $plan $dc $vdd]
    lappend rows {*}[JudgeLeakage $plan $dc $vdd $units]
    lappend rows {*}[JudgeCaps $plan $dir $text $vdd $units]
    foreach a [dict get $plan arcs] {
        lappend rows {*}[JudgeArc [dict get $plan cell] $a $dir $text $vdd $header $units]
    }
    foreach pp [dict get $plan pinpowers] {
        lappend rows {*}[JudgePinPower [dict get $plan cell] $pp $dir $text $vdd $units]
    }
    # What the netlist has and the Liberty lacks: an arc (timing) or an
    # input's internal power where it switches without the output.
    foreach where [dict get $plan lacking] {
        lassign [split $where :] where entry
        if {$entry eq ""} { set entry timing }
        lappend rows [Row [dict get $plan cell] $where $entry Inf 0 0 FAIL]
    }
    return $rows
}

# Whether a plan's DC points measure the inputs' currents (the kit's
# gate_current; a plan without the key: no).
proc cibra::verify::Pins {plan} {
    return [expr {[dict exists $plan pins] && [dict get $plan pins]}]
}

# Where a plan's Liberty entry is, for a message: "FILE cell CELL ENTRY"
# (FILE where the plan names it).
proc cibra::verify::Where {plan entry} {
    set where "cell [dict get $plan cell] $entry"
    if {[dict exists $plan lib]} { set where "[dict get $plan lib] $where" }
    return $where
}

# The worst of gate results {verdict err limit}: the one nearest to failing.
proc cibra::verify::Worst {gates} {
    set worst {}
    foreach g $gates {
        if {$worst eq "" || [lindex $g 1] / [lindex $g 2] > [lindex $worst 1] / [lindex $worst 2]} { set worst $g }
    }
    return $worst
}

# 1. Function: the Liberty's against the levels of this session's DC points.
proc cibra::verify::JudgeFunction {plan dc vdd} {
    set cell [dict get $plan cell]
    set inputs [dict get $plan inputs]
    set vlimit [expr {[cibra::spec::get tol_rel] * $vdd}]
    set nk [expr {1 << [llength $inputs]}]
    set rows {}
    foreach out [dict get $plan outputs] {
        set function [cibra::liberty::attr [cibra::liberty::pin [dict get $plan cellg] $out] function]
        set vector [cibra::logic::truthtable $function $inputs [Where $plan "pin $out"]]
        set worst 0.0
        for {set k 0} {$k < $nk} {incr k} {
            set lv [expr {[string index $vector $k] ? $vdd : 0.0}]
            set sim [dict get $dc [cibra::measure::name dcout $out c$k]]
            set worst [expr {max($worst, abs($lv - $sim))}]
        }
        lappend rows [Row $cell $out function $worst $vlimit $nk [cibra::gate::bound $worst $vlimit max]]
    }
    return $rows
}

# 2. Leakage: each leakage_power against the ground-side current of the
# states its `when` holds in, times VDD; cell_leakage_power against the
# mean over all states.  Relative limit only: leakage has no 2 ps.  Where
# the kit's models carry gate current (the plan's pins), the supply's
# current is the ground's less the inputs' currents into the cell
# (Kirchhoff's sum at the cell, each measured in the session).
proc cibra::verify::JudgeLeakage {plan dc vdd units} {
    set cell [dict get $plan cell]
    set cellg [dict get $plan cellg]
    set inputs [dict get $plan inputs]
    set nk [expr {1 << [llength $inputs]}]
    set ps [dict get $units power]
    set rel [cibra::spec::get tol_rel]
    set sims {}
    for {set k 0} {$k < $nk} {incr k} {
        set i [dict get $dc [cibra::measure::name igs GND c$k]]
        if {[Pins $plan]} {
            foreach pin $inputs { set i [expr {$i - [dict get $dc [cibra::measure::name iin $pin c$k]]}] }
        }
        lappend sims [expr {$i * $vdd}]
    }
    set rows {}
    set groups [cibra::liberty::children $cellg leakage_power]
    set power cell
    if {[llength $groups]} {
        set power [cibra::liberty::attr [lindex $groups 0] related_pg_pin cell]
        set gates {}
        foreach g $groups {
            set when [cibra::liberty::attr $g when]
            set holds [string repeat 1 $nk]
            if {$when ne ""} { set holds [cibra::logic::truthtable $when $inputs [Where $plan "leakage_power when"]] }
            set match {}
            for {set k 0} {$k < $nk} {incr k} {
                if {[string index $holds $k]} { lappend match [lindex $sims $k] }
            }
            if {![llength $match]} {
                cibra::report::raise BADLIB "cell $cell: leakage_power when \"$when\" holds in no input state"
            }
            lappend gates [gate [expr {[tcl::mathop::+ {*}$match] / [llength $match]}] \
                [expr {[cibra::liberty::number $g value] * $ps}] $rel 0]
        }
        lassign [Worst $gates] verdict err limit
        lappend rows [Row $cell $power leakage_power $err $limit [llength $groups] $verdict]
    } else {
        lappend rows [Row $cell $power leakage_power Inf 0 0 FAIL]
    }
    if {[cibra::liberty::attr $cellg cell_leakage_power] ne ""} {
        set cl [cibra::liberty::number $cellg cell_leakage_power]
        lassign [gate [expr {[tcl::mathop::+ {*}$sims] / $nk}] [expr {$cl * $ps}] $rel 0] verdict err limit
        lappend rows [Row $cell $power cell_leakage_power $err $limit $nk $verdict]
    } else {
        lappend rows [Row $cell $power cell_leakage_power Inf 0 0 FAIL]
    }
    return $rows
}

# 3. Pin capacitance.
proc cibra::verify::JudgeCaps {plan dir text vdd units} {
    set rows {}
    foreach c [dict get $plan caps] {
        lassign $c pin pg
        set names [list [cibra::measure::name qin_rise $pin c0] [cibra::measure::name qin_fall $pin c0]]
        set v [cibra::measure::collect $dir $text $names]
        foreach edge {rise fall} name $names {
            set sim [expr {abs([dict get $v $name]) / $vdd}]
            set libv [expr {[cibra::liberty::number $pg ${edge}_capacitance [cibra::liberty::attr $pg capacitance]] * [dict get $units cap]}]
            lassign [gate $sim $libv [cibra::spec::get tol_rel] 0] verdict err limit
            lappend rows [Row [dict get $plan cell] $pin ${edge}_capacitance $err $limit 1 $verdict]
        }
    }
    return $rows
}

# 4. An arc: its timing_sense, the four timing tables and the two internal
# power tables (5 % or power_abs) at its points.
proc cibra::verify::JudgeArc {cell a dir text vdd header units} {
    lassign $a la sa pts
    set where [dict get $sa from]_to_[dict get $sa to]
    set names {}
    for {set k 0} {$k < [llength $pts]} {incr k} {
        foreach q {cell_rise cell_fall rise_transition fall_transition vout_after_inrise vout_after_infall
                   supply_charge_rise supply_charge_fall} {
            lappend names [cibra::measure::name $q $where p$k]
        }
    }
    set v [cibra::measure::collect $dir $text $names]
    # timing_sense: the Liberty's sense predicts the settled output after
    # each input edge; the simulation gives it.
    set sense [dict get $la sense]
    if {$sense ni {positive_unate negative_unate}} {
        cibra::report::raise BADLIB "cell $cell arc $where: timing_sense \"$sense\" is not checked here"
    }
    set vlimit [expr {[cibra::spec::get tol_rel] * $vdd}]
    set worst 0.0
    for {set k 0} {$k < [llength $pts]} {incr k} {
        foreach edge {rise fall} {
            set expect [expr {($sense eq "positive_unate") == ($edge eq "rise") ? $vdd : 0.0}]
            set got [dict get $v [cibra::measure::name vout_after_in$edge $where p$k]]
            set worst [expr {max($worst, abs($got - $expect))}]
        }
    }
    set rows [list [Row $cell $where timing_sense $worst $vlimit [expr {2 * [llength $pts]}] [cibra::gate::bound $worst $vlimit max]]]
    set ts [dict get $units time]
    set cs [dict get $units cap]
    foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        if {![dict exists $la tables $q]} {
            lappend rows [Row $cell $where $q Inf 0 0 FAIL]
            continue
        }
        set tbl [dict get $la tables $q]
        set gates {}
        set k 0
        foreach pt $pts {
            lassign $pt slew load
            set libv [cibra::liberty::bilinear $tbl [expr {$slew / $ts}] [expr {$load / $cs}]]
            if {[string match *_power $q]} {
                set edge [string range $q 0 end-6]
                set sim [cibra::char::internal [dict get $v [cibra::measure::name supply_charge_$edge $where p$k]] $vdd $load]
                lappend gates [gate $sim [expr {$libv * [dict get $units energy]}] [cibra::spec::get tol_rel] [cibra::spec::get power_abs]]
            } else {
                set sim [dict get $v [cibra::measure::name $q $where p$k]]
                if {[string match *_transition $q]} {
                    set sim [expr {$sim / [dict get $header slew_derate_from_library]}]
                }
                lappend gates [gate $sim [expr {$libv * $ts}]]
            }
            incr k
        }
        lassign [Worst $gates] verdict err limit
        lappend rows [Row $cell $where $q $err $limit [llength $pts] $verdict]
    }
    return $rows
}

# 5. An input pin's internal power (rise_power, fall_power) at its points.
proc cibra::verify::JudgePinPower {cell pp dir text vdd units} {
    lassign $pp pin tables slews
    set v [cibra::measure::collect $dir $text [cibra::control::pinpowernames $pin [llength $slews] p]]
    set rows {}
    foreach edge {rise fall} {
        set tbl [dict get $tables ${edge}_power]
        set gates {}
        set k 0
        foreach slew $slews {
            set libv [cibra::liberty::linear $tbl [expr {$slew / [dict get $units time]}]]
            set sim [cibra::char::internal [dict get $v [cibra::measure::name supply_charge_$edge $pin p$k]] $vdd 0.0]
            lappend gates [gate $sim [expr {$libv * [dict get $units energy]}] [cibra::spec::get tol_rel] [cibra::spec::get power_abs]]
            incr k
        }
        lassign [Worst $gates] verdict err limit
        lappend rows [Row $cell $pin ${edge}_power $err $limit [llength $slews] $verdict]
    }
    return $rows
}
