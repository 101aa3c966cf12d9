# regpath.tcl -- a registered design's sign-off: OpenSTA's setup and hold
# slack at the spec's clock (dff_clock_period) and one register-to-register
# path timed in OpenSTA against the same path at transistor level.
#
#   sdc SDCDICT CLK ?CASE?   the SDC: a clock on port CLK, the other inputs
#                       and the outputs at delay 0 against it; CASE a dict
#                       pin -> 0|1 of set_case_analysis lines
#   registers V CELL    a mapped netlist's registers: dict Q-net -> {inst D-net}
#   sta LIBS NETLIST.v TOP SDCFILE ?FROM_PIN TO_PIN?  -> {path {rise fall}
#                       (s) | slack {max S min S ..}, dir}
#   sim SPICE NETLIST.v TOP CLK FROM_NET TO_NET LAUNCH_D TIES KIT CORNER
#                       the path in ngspice (decks/regpath.sp)
#   check LIBS SPICE NETLIST.v TOP CLK FROM TO SIDES ?KIT? ?CORNER?  both
#
# The path runs from the register whose Q is net FROM (its data input
# moved between clock edges) to the register whose Q is net TO (its D pin
# measured); SIDES (Q net -> 0|1) are the registers held (their data inputs
# tied at those levels, their Q pins held by set_case_analysis).

namespace eval cibra::regpath {}

# The SDC dict of the registered sign-off: sdcdict's with the clock's
# period dff_clock_period.
proc cibra::regpath::sdcdict {{kit {}}} {
    set d [cibra::sta::sdcdict $kit]
    dict set d clock clk
    dict set d period [cibra::spec::get dff_clock_period]
    return $d
}

# SDC text: a clock on port CLK of the dict's period and (as its
# transition) input_transition; every other input (INPUTS, the design's,
# bus bits a[0] named by their bus a) at delay 0 against it,
# every output at delay 0; input transition and load as sdcdict's.
proc cibra::regpath::sdc {d clk inputs {case {}}} {
    set text [cibra::sta::sdc $d]
    set tu [dict get $d time_unit]
    set f {apply {{x u} {format %.6g [expr {$x / $u}]}}}
    set name [dict get $d clock]
    set L {}
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "create_clock *" $line]} {
            lappend L "create_clock -name $name -period [{*}$f [dict get $d period] $tu] \[get_ports $clk\]" \
                "set_clock_transition [{*}$f [dict get $d input_transition] $tu] \[get_clocks $name\]"
        } elseif {[string match "set_input_delay *" $line]} {
            # The data inputs by their port (bus) names.
            set ports [lsort -unique [lmap p $inputs {expr {$p eq $clk ? [continue] : [regsub {\[[0-9]+\]$} $p {}]}}]]
            lappend L "set_input_delay 0 -clock $name \[get_ports [list $ports]\]"
        } else {
            lappend L $line
        }
    }
    dict for {pin level} $case {
        lappend L "set_case_analysis $level \[get_pins [list $pin]\]"
    }
    return [join $L \n]\n
}

# The registers of a mapped netlist (a verilog dict v) of flip-flop cell
# CELL (pins CLK D Q): dict Q-net -> {inst D-net}.
proc cibra::regpath::registers {v cell} {
    set out [dict create]
    foreach inst [dict get $v instances] {
        lassign $inst name c pins
        if {$c ne $cell} continue
        dict set out [dict get $pins Q] [list $name [dict get $pins D]]
    }
    return $out
}

# OpenSTA on the registered design: with FROM_PIN and TO_PIN the arrival
# at TO_PIN per edge (path {rise S fall S}); without, the worst setup
# (max) and hold (min) slack (slack {max S min S}, and their paths).
proc cibra::regpath::sta {libs netlist top sdctext {from {}} {to {}}} {
    set dir [cibra::tools::folder sdc-$top $sdctext {}]
    set sdcfile [cibra::deck::spit [file join $dir $top.sdc] $sdctext]
    set body [cibra::tools::fill sta_regpath.tcl [dict create LIBS [cibra::tools::words $libs] \
        NETLIST [cibra::tools::word $netlist] TOP [list $top] SDC [cibra::tools::word $sdcfile] \
        FROM_PIN [list $from] TO_PIN [list $to]]]
    set p [cibra::sta::Run regpath-$top $body [list {*}$libs $netlist $sdcfile] "registers of $top"]
    set unit [cibra::sta::Unit $p]
    set result [dict create dir [dict get $p dir] report [dict get $p steps report]]
    if {$from ne ""} {
        foreach r [expr {[dict exists $p results path] ? [dict get $p results path] : {}}] {
            lassign $r edge arrival
            dict set result path $edge [expr {$arrival * $unit}]
        }
        foreach e {rise fall} {
            if {![dict exists $result path $e]} {
                cibra::report::raise BADNETLIST "$top: no timed path from $from to a $e edge at $to"
            }
        }
    } else {
        foreach r [dict get $p results slack] {
            lassign $r kind slack start end
            dict set result slack $kind [expr {$slack * $unit}]
            dict set result ${kind}_path [list $start $end]
        }
    }
    return $result
}

# The transistor-level run: the clock at the SDC's period (edges 1, 2 and
# 3 at one, two and three periods, ramps of its clock transition), the
# launching register's data input DATA low at edge 1, high at edge 2, low
# at edge 3 (moved half a period before each), the other inputs tied
# (TIES: net -> 0|1, low where not given).  Measures the time from the
# clock's 50 % point of edges 2 and 3 to node TO_D's 50 % crossing, and
# its levels before and after.  Returns {rise S fall S dir DIR}.
proc cibra::regpath::sim {spice netlist top clk data tod ties kit corner sdcdict} {
    set v [cibra::verilog::netlist $netlist $top]
    set h [cibra::liberty::kitheader $kit $corner]
    set vdd [dict get [cibra::kit::corner $corner $kit] vdd]
    set r [cibra::path::Ramp $h $sdcdict]
    set p [dict get $sdcdict period]
    set num {apply {{x} {cibra::deck::num $x 9}}}
    set cw [list 0 0]
    foreach k {1 2 3} {
        set t [expr {$k * $p}]
        foreach {a lv} [list [expr {$t - $r / 2}] 0 [expr {$t + $r / 2}] 1 [expr {$t + $p / 2 - $r / 2}] 1 [expr {$t + $p / 2 + $r / 2}] 0] {
            lappend cw [{*}$num $a] [{*}$num [expr {$lv * $vdd}]]
        }
    }
    set dw [list 0 0]
    foreach {t from lv} [list [expr {1.5 * $p}] 0 1 [expr {2.5 * $p}] 1 0] {
        lappend dw [{*}$num [expr {$t - $r / 2}]] [{*}$num [expr {$from * $vdd}]] [{*}$num [expr {$t + $r / 2}]] [{*}$num [expr {$lv * $vdd}]]
    }
    set lines {}
    set cells [cibra::path::Cells $spice]
    foreach inst [dict get $v instances] {
        lassign $inst name cell pins
        set sub [cibra::deck::cell $kit $cells $cell]
        lappend lines [cibra::deck::instance $kit $name [dict get $sub name] [dict get $sub pins] \
            [dict map {pin net} $pins {cibra::verilog::node $net}]]
    }
    set tielines {}
    foreach port [dict get $v inputs] {
        if {$port in [list $clk $data]} continue
        set rail [expr {[dict exists $ties $port] && [dict get $ties $port] ? "vdd" : "0"}]
        lappend tielines "VTIE_[cibra::verilog::node $port] [cibra::verilog::node $port] $rail 0"
    }
    set loads [lmap port [dict get $v outputs] {
        string cat "CL_[cibra::verilog::node $port] [cibra::verilog::node $port] 0 " [cibra::deck::num [dict get $sdcdict load]]
    }]
    set m [cibra::deck::corner_map $kit $corner]
    dict set m TOP $top
    dict set m FROM_REG $data
    dict set m TO_REG $tod
    dict set m NETLIST [file normalize $cells]
    dict set m CLK [cibra::verilog::node $clk]
    dict set m DATA [cibra::verilog::node $data]
    dict set m CLKWAVE [join $cw]
    dict set m DATAWAVE [join $dw]
    dict set m TIES [join $tielines \n]
    dict set m INSTANCES [join $lines \n]
    dict set m LOADS [join $loads \n]
    set deck [cibra::deck::fill regpath $m]
    set node [cibra::verilog::node $tod]
    set half [cibra::deck::num [expr {$vdd / 2.0}]]
    set body [list "tran 1e-12 [{*}$num [expr {3.5 * $p}]] 0 [cibra::deck::num [cibra::spec::get dff_tmax]]"]
    set names {}
    foreach k {1 2 3} {
        set t [expr {$k * $p}]
        set lv [cibra::measure::name path_level regpath e$k]
        lappend body "meas tran $lv find v($node) at=[{*}$num [expr {$t + $p / 2 - 1e-12}]]"
        lappend names $lv
        if {$k == 1} continue
        set d [cibra::measure::name path_delay regpath e$k]
        lappend body "meas tran $d trig at=[{*}$num $t] targ v($node) val=$half cross=1 td=[{*}$num $t]"
        lappend names $d
    }
    lassign [cibra::runner::run regpath_$top $deck [cibra::control::script [join $body \n]] \
        [dict create top $top data $data to $tod kit $kit corner $corner purpose regpath sdc $sdcdict]] dir text
    set got [cibra::measure::collect $dir $text $names]
    set levels [lmap k {1 2 3} {expr {[dict get $got [cibra::measure::name path_level regpath e$k]] > $vdd / 2 ? 1 : 0}}]
    if {[lindex $levels 0] == [lindex $levels 1] || [lindex $levels 1] == [lindex $levels 2]} {
        cibra::report::raise BADNETLIST "$top: $tod does not toggle with $data's register (levels $levels); deck [file join $dir deck.sp]"
    }
    set result [dict create dir $dir]
    foreach k {2 3} {
        dict set result [expr {[lindex $levels $k-1] ? "rise" : "fall"}] [dict get $got [cibra::measure::name path_delay regpath e$k]]
    }
    return $result
}

# The register-to-register sign-off of a mapped design: the path from the
# register of Q net FROM to the register of Q net TO, OpenSTA against
# transistor level per edge at TO's D (err signed, gated by
# cibra::path::gate at tol_path), with SIDES (Q nets -> 0|1) held; and the
# design's worst setup and hold slack at the clock.  CELL is the flip-flop.
proc cibra::regpath::check {libs spice netlist top clk from to sides cell {kit {}} {corner {}}} {
    set kit [cibra::kit::resolve $kit]
    set corner [cibra::kit::defaultcorner $kit $corner]
    set d [sdcdict $kit]
    set v [cibra::verilog::netlist $netlist $top]
    set regs [registers $v $cell]
    foreach net [list $from $to {*}[dict keys $sides]] {
        if {![dict exists $regs $net]} {
            cibra::report::raise BADNETLIST "$top: no register $cell drives net $net"
        }
    }
    set case [dict create]
    set ties [dict create]
    dict for {net level} $sides {
        dict set case [lindex [dict get $regs $net] 0]/Q $level
        dict set ties [lindex [dict get $regs $net] 1] $level
    }
    lassign [dict get $regs $from] launch data
    lassign [dict get $regs $to] capture tod
    set timed [sta $libs $netlist $top [sdc $d $clk [dict get $v inputs] $case] $launch/CLK $capture/D]
    set simulated [sim $spice $netlist $top $clk $data $tod $ties $kit $corner $d]
    set slacks [sta $libs $netlist $top [sdc $d $clk [dict get $v inputs]]]
    set result [dict create slack [dict get $slacks slack] max_path [dict get $slacks max_path] \
        min_path [dict get $slacks min_path] dirs [list [dict get $timed dir] [dict get $simulated dir] [dict get $slacks dir]]]
    foreach e {rise fall} {
        lassign [cibra::path::gate [dict get $simulated $e] [dict get $timed path $e]] verdict err
        dict set result $e [dict create simulated [dict get $simulated $e] timed [dict get $timed path $e] err $err verdict $verdict]
    }
    return $result
}
