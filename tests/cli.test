# cli.test -- the command line: every command declared once (lib/core/commands.tcl),
# its usage, help and exit codes, README's command table, the flag errors.
source [file join [file dirname [info script]] common.tcl]

# The option keys a command's code reads from its option dict o: every
# [dict get $o KEY] in the bodies of procs.
proc cli_keys {procs} {
    set keys {}
    foreach p $procs {
        foreach {all key} [regexp -all -inline {dict get \$o ([-a-z0-9]+)} [info body $p]] {
            lappend keys $key
        }
    }
    return [lsort -unique $keys]
}

# The flags a command's usage lists, and the "(in UNIT ...)" of each: dict
# flag -> unit ("" for none).
proc cli_units {name} {
    set text [dict create]
    set flag ""
    foreach line [split [cibra::commands::usage $name] \n] {
        if {[regexp {^  (-[-a-z0-9]+)(?: \S+)?  } $line -> flag]} {
            dict set text $flag $line
        } elseif {$flag ne "" && [string match "    *" $line]} {
            dict append text $flag " " [string trim $line]
        } else {
            set flag ""
        }
    }
    dict map {flag line} $text {expr {[regexp {\(in ([^;)]+)} $line -> u] ? $u : ""}}
}

test cli-declared-1 {the six commands are declared, each with its proc} -body {
    lmap n [cibra::commands::names] {list $n [cibra::commands::handler $n] [llength [info procs [cibra::commands::handler $n]]]}
} -result {{liberty cibra::char::cmd 1} {verify cibra::verify::cmd 1} {chain cibra::setcmd::chain 1} {qcrit cibra::setcmd::qcrit 1} {kitcheck cibra::kitcompare::cmd 1} {study cibra::study::cmd 1}}

test cli-readme-1 {README's command table is the one the declarations render} -body {
    set text [cibra::deck::slurp [file join $::cibra::root README.md]]
    regexp {<!-- generated from lib/core/commands.tcl[^\n]*-->\n(.*?)\n<!-- end of the generated table -->} $text -> table
    expr {$table eq [cibra::commands::readme] ? "same" : "README differs from cibra::commands::readme:\n[cibra::commands::readme]"}
} -result same

test cli-flags-1 {every flag a command's code reads is declared and in its usage} -body {
    set code {
        liberty cibra::char::cmd verify cibra::verify::cmd kitcheck cibra::kitcompare::cmd study cibra::study::cmd
        chain {cibra::setcmd::chain cibra::setcmd::Setup cibra::rounds::setup}
        qcrit {cibra::setcmd::qcrit cibra::setcmd::Setup cibra::rounds::setup}
    }
    set bad {}
    dict for {name procs} $code {
        set listed [dict keys [cli_units $name]]
        foreach key [cli_keys $procs] {
            if {$key eq "args"} continue
            if {"-$key" ni $listed} { lappend bad "$name -$key" }
        }
    }
    set bad
} -result {}

test cli-flags-2 {the options a command's proc receives are its declared flags, each in its usage} -body {
    lmap {name argv} {liberty {n.sp -cell c -o x.lib} verify {x.lib -netlist d} chain {d -cell c}
        qcrit {d -cell c} kitcheck {c} study {}} {
        set o [cibra::commands::parse $name $argv]
        expr {[lsort [lmap k [dict keys $o] {if {$k eq "args"} continue; set k -$k}]] eq [lsort [dict keys [cli_units $name]]]}
    }
} -result {1 1 1 1 1 1}

test cli-units-1 {every quantity flag names its unit in its usage: -tb in s, -i0 in uA, -length in stages} -body {
    lmap name [cibra::commands::names] {
        list $name [dict filter [cli_units $name] value ?*]
    }
} -result {{liberty {}} {verify {}} {chain {-length stages -tb s -i0 uA}} {qcrit {-length stages -tb s}} {kitcheck {}} {study {}}}

test cli-units-2 {-i0's unit is the strike's user unit of I0} -body {
    string equal [dict get [cli_units chain] -i0] [lindex $cibra::strike::userunit 0]
} -result 1

test cli-defaults-1 {the chain flags' defaults have one source, cibra::rounds::defaults} -body {
    set o [cibra::commands::parse chain {d -cell c}]
    set bad {}
    dict for {flag v} [cibra::rounds::defaults] {
        if {[dict get $o [string range $flag 1 end]] ne $v} { lappend bad $flag }
    }
    list $bad [dict get $o i0] [regexp {\(in s; default: 360e-12\)} [cibra::commands::usage chain]] \
        [regexp "\\(in stages; default: [cibra::spec::get chain_length]\\)" [cibra::commands::usage chain]]
} -result {{} {} 1 1}

test cli-usage-1 {the usage of one command: its line, its one-line help, its argument and every flag} -body {
    cibra::commands::usage liberty
} -result {usage: cibra liberty NETLIST -cell NAME [-corner C] [-kit K] -o FILE.lib
        [-library NAME]
  characterise one cell into a Liberty file
  NETLIST        the cell's SPICE netlist
  -cell NAME     the subcircuit (Liberty cell) name (required)
  -corner C      the kit corner, as the kit names it (default: the kit's)
  -kit K         the kit (default: the default kit)
  -o FILE.lib    the Liberty file written (required)
  -library NAME  the Liberty library name (default: cibra_CORNER)
exit 0 ok, 1 out of tolerance, 2 bad input, 3 run failed; -flag and --flag are the same}

test cli-usage-2 {each command's usage starts with its command line} -body {
    lmap name [cibra::commands::names] {
        regsub -all {\s+} [lindex [regexp -inline {^usage: (.*?)\n  [^ ]} [cibra::commands::usage $name]] 1] " "
    }
} -result {{cibra liberty NETLIST -cell NAME [-corner C] [-kit K] -o FILE.lib [-library NAME]} {cibra verify FILE.lib -netlist DIR|FILE [-kit K] [-corner C]} {cibra chain NETLIST -cell C [-kind load1|load3|unbalanced] [-odd-cell C2] [-length N] [-input 0|1] [-tb S] [-kit K] [-corner C] [-i0 UA]} {cibra qcrit NETLIST -cell C [-kind load1|load3|unbalanced] [-odd-cell C2] [-length N] [-input 0|1] [-tb S] [-kit K] [-corner C]} {cibra kitcheck CELL [-corner C] [-netlist plain|extracted] [-models NAME] [-kit K]} {cibra study [-kit K] [-corner C] [-chains FILE] [-supplies all|lowest] [-corners all|sample] [-samples N] [-flipflop yes|no] [-latch all|sample] [-out DIR]}}

test cli-usage-3 {the whole usage: every command's line and one-line help} -body {
    set u [cibra::commands::usage]
    list [lindex [split $u \n] 0] [lmap name [cibra::commands::names] {
        expr {[string first "\n      [dict get [cibra::commands::get $name] synopsis]\n" $u] > 0}
    }]
} -result {{usage: cibra COMMAND ARGS   (exit 0 ok, 1 out of tolerance, 2 bad input, 3 run failed)} {1 1 1 1 1 1}}

test cli-help-1 {cibra, cibra --help, cibra -h and cibra help print the whole usage, exit 0} -body {
    set want [list 0 [cibra::commands::usage]]
    lmap argv {{} --help -h help} {expr {[cibra_cli {*}$argv] eq $want}}
} -result {1 1 1 1}

test cli-help-2 {cibra help CMD, CMD --help, CMD -help, CMD -h print its usage and paragraph, exit 0} -body {
    set want [list 0 [cibra::commands::help chain]]
    list [lmap argv {{help chain} {chain --help} {chain -help} {chain -h} {chain d -cell c --help}} {expr {[cibra_cli {*}$argv] eq $want}}] \
        [string first "[cibra::commands::usage chain]\n\na chain study (NETLIST " [lindex $want 1]]
} -result {{1 1 1 1 1} 0}

test cli-help-3 {a command that needs arguments, run with none: its usage, exit 2; study runs bare} -body {
    list [expr {[cibra_cli liberty] eq [list 2 [cibra::commands::usage liberty]]}] \
        [expr {[cibra_cli kitcheck] eq [list 2 [cibra::commands::usage kitcheck]]}] \
        [lmap n [cibra::commands::names] {cibra::commands::needsargs $n}]
} -result {1 1 {1 1 1 1 1 0}}

test cli-unknown-1 {an unknown command: the error and the whole usage, exit 2; also through help} -body {
    set want [list 2 "USAGE: unknown command \"nosuch\"\n[cibra::commands::usage]"]
    list [expr {[cibra_cli nosuch] eq $want}] [expr {[cibra_cli help nosuch] eq $want}] \
        [cibra_error {cibra::commands::usage nosuch}]
} -result {1 1 {USAGE {USAGE: unknown command "nosuch"}}}

test cli-badflag-1 {an unknown flag: BADFLAG naming the known ones, then the command's usage, exit 2} -body {
    list [cibra_error {cibra::commands::parse liberty {n.sp --cel c -o x.lib}}] \
        [expr {[cibra_cli liberty n.sp --cel c -o x.lib] eq [list 2 "BADFLAG: unknown flag \"-cel\"; known: -cell, -corner, -kit, -library, -o\n[cibra::commands::usage liberty]"]}]
} -result {{BADFLAG {BADFLAG: unknown flag "-cel"; known: -cell, -corner, -kit, -library, -o}} 1}

test cli-badflag-2 {qcrit takes no -i0 (that is chain's one strike)} -body {
    cibra_error {cibra::commands::parse qcrit {d -cell c -i0 5}}
} -result {BADFLAG {BADFLAG: unknown flag "-i0"; known: -cell, -corner, -input, -kind, -kit, -length, -odd-cell, -tb}}

test cli-usage-error-1 {a missing required flag, or an argument too many: USAGE, then the usage, exit 2} -body {
    list [expr {[cibra_cli verify x.lib] eq [list 2 "USAGE: flag \"-netlist\" is required\n[cibra::commands::usage verify]"]}] \
        [cibra_error {cibra::commands::parse study {extra}}] \
        [cibra_error {cibra::commands::parse liberty {a.sp b.sp -cell c -o x.lib}}]
} -result {1 {USAGE {USAGE: expected 0 to 0 arguments besides flags, got 1: extra}} {USAGE {USAGE: expected 1 to 1 arguments besides flags, got 2: a.sp b.sp}}}

test cli-dashes-1 {--flag is -flag; a value is taken as given} -body {
    set o [cibra::commands::parse liberty {n.sp --cell c -o --x.lib --library L}]
    lmap k {cell o library args} {dict get $o $k}
} -result {c --x.lib L n.sp}

# ---- declarations: a malformed one is refused ---------------------------------------------

proc cli_interp {script} {
    set i [interp create]
    try {
        $i eval [list source [file join $::cibra::root lib cibra.tcl]]
        $i eval [list proc cibra_error {script} {
            if {![catch {uplevel 1 $script} msg opts]} { return [list OK $msg] }
            return [list [lindex [dict get $opts -errorcode] 1] $msg]
        }]
        return [$i eval $script]
    } finally {
        interp delete $i
    }
}

test cli-declare-1 {a declaration without help, a unit on a switch, an unknown field or key} -body {
    list [cibra_error {cibra::commands::declare x -proc p -synopsis s -flags {-a {value V}}}] \
        [cibra_error {cibra::commands::declare x -proc p -synopsis s -flags {-a {unit s help h}}}] \
        [cibra_error {cibra::commands::declare x -proc p -synopsis s -flags {-a {value V units s help h}}}] \
        [cibra_error {cibra::commands::declare x -proc p -synopsis s -usage u}] \
        [cibra_error {cibra::commands::declare x -proc p}] \
        [expr {"x" in [cibra::commands::names]}]
} -result {{INTERNAL {INTERNAL: command x flag -a has no help}} {INTERNAL {INTERNAL: command x flag -a: a switch has no unit}} {INTERNAL {INTERNAL: command x flag -a: unknown field "units"}} {INTERNAL {INTERNAL: command x: unknown declaration key "-usage"}} {INTERNAL {INTERNAL: command x declares no -synopsis}} 0}

test cli-declare-2 {a default given twice, or for an undeclared flag, is refused; a switch parses} -body {
    cli_interp {
        cibra::commands::declare two -proc p -synopsis s -defaults {dict create -a 1} \
            -flags {-a {value V default 2 help h}}
        cibra::commands::declare stray -proc p -synopsis s -defaults {dict create -b 1} \
            -flags {-a {value V help h}}
        cibra::commands::declare sw -proc p -synopsis s -flags {-v {help "more words"} -n {value N unit stages help h}}
        list [cibra_error {cibra::commands::parse two {}}] [cibra_error {cibra::commands::parse stray {}}] \
            [cibra::commands::parse sw {-v -n 3}] [lindex [split [cibra::commands::usage sw] \n] 0]
    }
} -result {{INTERNAL {INTERNAL: command two flag -a has two defaults}} {INTERNAL {INTERNAL: command stray: default for -b, which it does not declare}} {v 1 n 3 args {}} {usage: cibra sw [-v] [-n N]}}

cleanupTests
