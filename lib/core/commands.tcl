# commands.tcl -- every cibra command declared once: its handler, its
# positional argument, its flags (value, unit, default, help) and its help.
# The flag parse, the usage printed on --help and on a usage error, and
# README's command table all come from these declarations.
#
#   cibra::commands::declare NAME -proc HANDLER -args {META LO HI HELP}
#       -synopsis "one line" -about "the README paragraph"
#       -flags {-flag {value META unit U default D required 1 help TEXT} ...}
#       ?-defaults CMDPREFIX?
#
# A flag without "value" is a switch.  A flag's default is its "default"
# field, or else the entry of the dict -defaults returns (evaluated when
# used, so a default may come from the statement), or else empty.  Every
# flag that takes a quantity names its unit.  HANDLER takes the dict
# [parse NAME ARGV] returns: the flag values without their dash, plus
# "args", the positional words.

namespace eval cibra::commands {
    # NAME -> declaration dict, in the order declared (the usage's order).
    variable table [dict create]
    variable exits "exit 0 ok, 1 out of tolerance, 2 bad input, 3 run failed"
    variable width 76
}

# Record one command's declaration; a malformed one is an INTERNAL error.
proc cibra::commands::declare {name args} {
    variable table
    set d [dict create -args {{} 0 0 {}} -about {} -flags {} -defaults {}]
    foreach {key value} $args {
        if {$key ni {-proc -args -synopsis -about -flags -defaults}} {
            cibra::report::raise INTERNAL "command $name: unknown declaration key \"$key\""
        }
        dict set d $key $value
    }
    foreach key {-proc -synopsis} {
        if {![dict exists $d $key]} {
            cibra::report::raise INTERNAL "command $name declares no $key"
        }
    }
    dict for {flag f} [dict get $d -flags] {
        if {![string match {-[a-z]*} $flag]} {
            cibra::report::raise INTERNAL "command $name: \"$flag\" is no -flag"
        }
        foreach key [dict keys $f] {
            if {$key ni {value unit default required help}} {
                cibra::report::raise INTERNAL "command $name flag $flag: unknown field \"$key\""
            }
        }
        if {![dict exists $f help]} {
            cibra::report::raise INTERNAL "command $name flag $flag has no help"
        }
        if {[dict exists $f unit] && ![dict exists $f value]} {
            cibra::report::raise INTERNAL "command $name flag $flag: a switch has no unit"
        }
    }
    dict set table $name [dict create proc [dict get $d -proc] args [dict get $d -args] \
        synopsis [dict get $d -synopsis] about [Oneline [dict get $d -about]] \
        flags [dict get $d -flags] defaults [dict get $d -defaults]]
    return $name
}

# The declared commands, in the order declared.
proc cibra::commands::names {} {
    variable table
    return [dict keys $table]
}

# A command's declaration: dict proc args synopsis about flags defaults.
# An undeclared name is a USAGE error.
proc cibra::commands::get {name} {
    variable table
    if {![dict exists $table $name]} {
        cibra::report::raise USAGE "unknown command \"$name\""
    }
    return [dict get $table $name]
}

# The proc that runs a command.
proc cibra::commands::handler {name} {
    return [dict get [get $name] proc]
}

# Whether a command needs some argument: a positional one or a required
# flag.  Such a command run with none prints its usage and exits 2.
proc cibra::commands::needsargs {name} {
    set d [get $name]
    if {[lindex [dict get $d args] 1] > 0} { return 1 }
    dict for {flag f} [dict get $d flags] {
        if {[dict exists $f required] && [dict get $f required]} { return 1 }
    }
    return 0
}

# Whether an argument list asks for help: -h, -help or --help.
proc cibra::commands::helpwanted {argv} {
    foreach word $argv {
        if {$word in {-h -help --help}} { return 1 }
    }
    return 0
}

# Parse a command's arguments by its declaration (cibra::flags::parse):
# dict of flag values (keys without the dash) plus "args".
proc cibra::commands::parse {name argv} {
    set d [get $name]
    set spec [dict create]
    dict for {flag f} [dict get $d flags] {
        if {![dict exists $f value]} {
            dict set spec $flag bool
        } elseif {[dict exists $f required] && [dict get $f required]} {
            dict set spec $flag required
        } else {
            dict set spec $flag [Default $name $flag]
        }
    }
    lassign [dict get $d args] meta lo hi
    return [cibra::flags::parse $argv $spec [list $lo $hi]]
}

# A flag's default: its own field, else the command's -defaults dict, else
# empty.  Given in both places, or a -defaults entry no flag declares, is an
# INTERNAL error: a default has one source.
proc cibra::commands::Default {name flag} {
    set d [get $name]
    set defaults [dict create]
    if {[llength [dict get $d defaults]]} {
        set defaults [{*}[dict get $d defaults]]
    }
    foreach key [dict keys $defaults] {
        if {![dict exists $d flags $key]} {
            cibra::report::raise INTERNAL "command $name: default for $key, which it does not declare"
        }
    }
    set f [dict get $d flags $flag]
    if {[dict exists $f default] && [dict exists $defaults $flag]} {
        cibra::report::raise INTERNAL "command $name flag $flag has two defaults"
    }
    if {[dict exists $f default]} { return [dict get $f default] }
    if {[dict exists $defaults $flag]} { return [dict get $defaults $flag] }
    return ""
}

# The command line of a command: "cibra NAME ARG -req V [-opt V] ...".
proc cibra::commands::Synopsis {name} {
    return [join [Words $name] " "]
}

# The words of a command line, a flag and its value one word.
proc cibra::commands::Words {name} {
    set d [get $name]
    set words [list cibra $name]
    lassign [dict get $d args] meta lo hi
    if {$meta ne ""} {
        if {$lo == 0} { set meta "\[$meta\]" }
        if {$hi eq "any" || $hi > 1} { append meta ... }
        lappend words $meta
    }
    dict for {flag f} [dict get $d flags] {
        set w $flag
        if {[dict exists $f value]} { append w " " [dict get $f value] }
        if {!([dict exists $f required] && [dict get $f required])} { set w "\[$w\]" }
        lappend words $w
    }
    return $words
}

# A flag's help with its unit, whether required, and its default:
# "HELP (in UNIT; required; default D)".
proc cibra::commands::Flaghelp {name flag} {
    set f [dict get [get $name] flags $flag]
    set notes {}
    if {[dict exists $f unit]} { lappend notes "in [dict get $f unit]" }
    if {[dict exists $f required] && [dict get $f required]} {
        lappend notes required
    } elseif {[dict exists $f value]} {
        set default [Default $name $flag]
        if {$default ne ""} { lappend notes "default: $default" }
    }
    set text [Oneline [dict get $f help]]
    if {[llength $notes]} { append text " ([join $notes {; }])" }
    return $text
}

# The usage: with no NAME every command's line and one-line help; with a
# NAME that command's line, its one-line help, its argument and flags.
proc cibra::commands::usage {{name {}}} {
    variable exits
    if {$name eq ""} {
        set lines [list "usage: cibra COMMAND ARGS   ($exits)"]
        foreach n [names] {
            lappend lines {*}[Wrap [Words $n] 2 8] "      [dict get [get $n] synopsis]"
        }
        lappend lines "cibra help COMMAND, or cibra COMMAND --help: its flags, units, defaults." \
            "-flag and --flag are the same."
        return [join $lines \n]
    }
    set d [get $name]
    set rows {}
    lassign [dict get $d args] meta lo hi arghelp
    if {$meta ne ""} { lappend rows $meta [Oneline $arghelp] }
    dict for {flag f} [dict get $d flags] {
        set w $flag
        if {[dict exists $f value]} { append w " " [dict get $f value] }
        lappend rows $w [Flaghelp $name $flag]
    }
    set col 0
    foreach {left right} $rows { set col [expr {max($col, [string length $left])}] }
    set lines [Wrap [list usage: {*}[Words $name]] 0 8]
    lappend lines "  [dict get $d synopsis]"
    foreach {left right} $rows {
        set text [Wrap [split $right " "] [expr {$col + 4}] [expr {$col + 4}]]
        lappend lines [format "  %-*s  %s" $col $left [string trimleft [join $text \n]]]
    }
    lappend lines "$exits; -flag and --flag are the same"
    return [join $lines \n]
}

# A command's help: its usage, then its paragraph.
proc cibra::commands::help {name} {
    set about [dict get [get $name] about]
    if {$about eq ""} { return [usage $name] }
    return "[usage $name]\n\n[join [Wrap [split $about " "] 0 0] \n]"
}

# README's command table (Markdown): the command line, what it does, and
# its flags with units and defaults.
proc cibra::commands::readme {} {
    set lines [list "| command | does | flags |" "|---|---|---|"]
    foreach name [names] {
        set d [get $name]
        set does [dict get $d about]
        if {$does eq ""} { set does [dict get $d synopsis] }
        set flags {}
        lassign [dict get $d args] meta lo hi arghelp
        if {$meta ne ""} { lappend flags "`$meta` [Oneline $arghelp]" }
        dict for {flag f} [dict get $d flags] {
            set w $flag
            if {[dict exists $f value]} { append w " " [dict get $f value] }
            lappend flags "`$w` [Flaghelp $name $flag]"
        }
        lappend lines "| [Cell "`[Synopsis $name]`"] | [Cell $does] | [Cell [join $flags <br>]] |"
    }
    return [join $lines \n]
}

# A Markdown table cell: a pipe escaped.
proc cibra::commands::Cell {text} {
    return [string map {| \\|} $text]
}

# Text written across source lines as one line.
proc cibra::commands::Oneline {text} {
    return [string trim [regsub -all {\s+} $text " "]]
}

# Words filled into lines of the usage's width: the first line indented
# by first spaces, the others by rest.  Returns the lines.
proc cibra::commands::Wrap {words first rest} {
    variable width
    set lines {}
    set line [string repeat " " $first]
    set empty 1
    foreach word $words {
        if {!$empty && [string length "$line $word"] > $width} {
            lappend lines $line
            set line "[string repeat " " $rest]$word"
        } elseif {$empty} {
            append line $word
        } else {
            append line " " $word
        }
        set empty 0
    }
    if {!$empty} { lappend lines $line }
    return $lines
}

# ---- the commands -------------------------------------------------------------------------

namespace eval cibra::commands {
    # The flags every chain command takes (cibra chain, cibra qcrit); their
    # defaults are the chain options' (cibra::rounds::defaults).
    variable chainflags {
        -cell {required 1 value C help "the stage cell: the subcircuit name in NETLIST"}
        -kind {value load1|load3|unbalanced help "the chain: every node fanout 1, odd nodes fanout 3, or Load1 with the 1.2x cell at odd stages"}
        -odd-cell {value C2 help "the 1.2x cell of the odd stages (unbalanced only)"}
        -length {value N unit stages help "the chain's length"}
        -input {value 0|1 help "the chain input's level"}
        -tb {value S unit s help "the strike's slow time constant tau_beta, above tau_alpha"}
        -kit {value K help "the kit (default: the default kit)"}
        -corner {value C help "the kit corner, as the kit names it (default: the kit's)"}
    }
}

cibra::commands::declare liberty -proc cibra::char::cmd \
    -args {NETLIST 1 1 "the cell's SPICE netlist"} \
    -synopsis "characterise one cell into a Liberty file" \
    -flags {
        -cell {required 1 value NAME help "the subcircuit (Liberty cell) name"}
        -corner {value C help "the kit corner, as the kit names it (default: the kit's)"}
        -kit {value K help "the kit (default: the default kit)"}
        -o {required 1 value FILE.lib help "the Liberty file written"}
        -library {value NAME help "the Liberty library name (default: cibra_CORNER)"}
    } -about {
        characterise one cell in two ngspice sessions: the DC points (truth table -> function
        and timing_sense, leakage_power per input state, drive current), then one sweep of
        every timing arc, both edges, the 7 x 7 input_net_transition x
        total_output_net_capacitance grid (the load index from the cell's own drive) with
        each edge's internal_power (rise_power, fall_power: the supply's energy over the edge
        less C x VDD^2 / 2), every input pin's capacitance, and each input's internal_power
        where it switches without the output (its `when`); `area` from the netlist by the
        rule of `spec/spec.tcl` area_rule. A cell with the kit's clock pin is a flip-flop:
        its states (leakage_power per state, Q's drive), then one sweep of Q's rising_edge
        arc, the pins' capacitance, D's setup_rising and hold_rising and CLK's
        min_pulse_width by bisection (README "The flip-flop")
    }

cibra::commands::declare verify -proc cibra::verify::cmd \
    -args {FILE.lib 1 1 "the Liberty file checked"} \
    -synopsis "re-simulate every Liberty entry between index values" \
    -flags {
        -netlist {required 1 value DIR|FILE help "the cells' netlists: a file, or a folder of CELL.sp"}
        -kit {value K help "the kit (default: the default kit)"}
        -corner {value C help "the kit corner (default: the library's default_operating_conditions)"}
    } -about {
        re-simulate every Liberty entry type of every cell (function, timing_sense,
        rise/fall_capacitance, cell_rise, cell_fall, rise_transition, fall_transition,
        rise_power, fall_power of arcs and of input pins, leakage_power, cell_leakage_power)
        at points between the index values, one session per cell; exit 1 outside 5 % or 2 ps
        (internal power 5 % or 2 fJ, capacitance and leakage 5 %); a flip-flop's clock-to-Q
        (5 % or 2 ps), setup_rising and hold_rising by fresh bisections (2 ps),
        min_pulse_width, ff function, capacitance and leakage per state
    }

cibra::commands::declare chain -proc cibra::setcmd::chain \
    -args {NETLIST 1 1 "a netlist file, or a folder of CELL.sp"} \
    -synopsis "a chain study: SET widths, tpLH/tpHL, critical charges, models" \
    -defaults cibra::rounds::defaults \
    -flags [dict merge $cibra::commands::chainflags {
        -i0 {value UA unit uA help "one strike of amplitude I0 at INV001 instead of the study"}
    }] -about {
        a chain study (NETLIST a file or a folder of CELL.sp): tpLH/tpHL per stage kind,
        critical charges (INV001, an odd and an even node further down, the one propagated to
        the last node), widths at every node for strikes that are factors on INV001's critical
        I0, the four-region model and the bare rule with every strike scored, k the
        corner's fitted on pulses injected at the chain's own stage kinds (never on a
        strike); with `-i0` one strike: a line `INVnnn WIDTH_PS` per node, then every stage's
        tpLH/tpHL
    }

cibra::commands::declare qcrit -proc cibra::setcmd::qcrit \
    -args {NETLIST 1 1 "a netlist file, or a folder of CELL.sp"} \
    -synopsis "the critical charges of a chain: struck nodes and the propagated one" \
    -defaults cibra::rounds::defaults \
    -flags $cibra::commands::chainflags -about {
        the critical charges of a chain study, each by bisection on I0 in one session and
        checked by fresh single-point decks at Q x 1.02 and Q x 0.98
    }

cibra::commands::declare kitcheck -proc cibra::kitcompare::cmd \
    -args {CELL 1 1 "a cell of the kit's standard-cell netlist"} \
    -synopsis "a kit cell against its shipped Liberty: signed median error per table" \
    -flags {
        -corner {value C help "the kit corner, as the kit names it (default: the kit's)"}
        -netlist {value plain|extracted default extracted help "the kit's plain netlist, or Magic's extraction of the layout with its stress terms"}
        -models {value NAME help "the kit's model library, e.g. combined or percorner (default: the kit's default)"}
        -kit {value K help "the kit (default: the default kit)"}
    } -about {
        a kit cell characterised with the same code as `cibra liberty`, from the kit's plain
        netlist or (default) from Magic's extraction of its layout with the layout's stress
        terms, with the client's model library (default) or the kit's per-corner one, against
        the kit's shipped Liberty of that corner: per table type the signed median error and
        the median of its magnitude at the shipped table's own index points inside our grid
        (printed); exit 1 past 10 % (extracted) or 25 % (plain)
    }

cibra::commands::declare study -proc cibra::study::cmd \
    -synopsis "the main job: Liberty, checks, SET, figures" \
    -flags {
        -kit {value K help "the kit (default: the default kit)"}
        -corner {value C help "the kit corner, as the kit names it (default: the kit's)"}
        -chains {value FILE help "another chain list (default: tests/cases/chains.txt; CI runs tests/cases/chains_ci.txt)"}
        -supplies {value all|lowest default all help "the lower supplies the sweep chooses that get a Liberty, its sign-off and the SET study: all, or the lowest (CI; its chains struck with the input at 0 only)"}
        -corners {value all|sample default all help "the kit cross-check's reduced-supply corners and the set's Liberty at the PVT corners: all, or the CI sample (the kit's crosscheck sample, no PVT corner)"}
        -samples {value N help "the Monte Carlo's samples per cell and variation kind (default: spec mc_samples, 50; CI runs 10)"}
        -flipflop {value yes|no default yes help "the flip-flop step: its Liberty, verify, the registered adder's sign-off and the kit's dfxtp_1 (no: CI, whose tests verify the committed flip-flop Liberty)"}
        -latch {value all|sample default all help "the widths of the latching window's sweep: all (spec latch_widths), or the sample (CI: latch_widths_sample)"}
        -out {value DIR help "the folder the tracked outputs are written under (default: the checkout)"}
    } -about {
        the main job (see "Run the main job"): the cells' Liberty, its checks, the supply
        sweep and the set's Liberty at each lower supply it chooses, signed off, the set's
        Liberty at the PVT corners, signed off, the kit cross-check (also at the kit's
        reduced-supply corners), the flip-flop's own Liberty, verified and signed off on the
        registered adder, with the kit's dfxtp_1 against its shipped tables, the SET study of
        the chain list, again at each lower supply with k refitted there (the x1 chains,
        tests/cases/chains_supply.txt), the flip-flop at the adder's output (its storage
        nodes' critical charges, its latching window, the outputs' latching probabilities),
        the Monte Carlo of its cells' critical charge and tpLH/tpHL, reports/figures.tsv and
        the reports made
        from it; exit 1 when a gated figure the unmet list does not name is out of
        tolerance, or a figure it names passes
    }
