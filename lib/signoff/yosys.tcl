# yosys.tcl -- Yosys: reading a Liberty, mapping a design onto it.
#
#   readlog LIB       Yosys reads LIB -> {warnings {its log's warning lines} dir}
#   map LIB DESIGN.v TOP      -> mapped.v: only the library's cells left
#   default LIB DESIGN.v TOP  Yosys's ordinary flow (synth; abc -liberty)
#                       -> {cells N area UM2 types {..} foreign {..} ..}
#   libcells LIB / plan CELLS   the mapping plan (functions read by
#                     cibra::logic::truthtable)
#   leftover FILE     the cell types a run left (its stat -json)

package require json

namespace eval cibra::yosys {
}

# The cells of a Liberty file: list of dicts {name area inputs outputs
# functions {pin -> function} sequential 0|1}.
proc cibra::yosys::libcells {lib} {
    set tree [cibra::liberty::library $lib]
    set cells {}
    foreach c [cibra::liberty::children $tree cell] {
        set inputs {}
        set outputs {}
        set functions [dict create]
        foreach pin [cibra::liberty::children $c pin] {
            set name [lindex [dict get $pin args] 0]
            switch -- [cibra::liberty::attr $pin direction] {
                input { lappend inputs $name }
                output - inout {
                    lappend outputs $name
                    set f [cibra::liberty::attr $pin function]
                    if {$f ne ""} { dict set functions $name $f }
                }
            }
        }
        set seq [expr {[llength [concat [cibra::liberty::children $c ff] \
            [cibra::liberty::children $c latch]]] > 0}]
        lappend cells [dict create name [lindex [dict get $c args] 0] \
            area [cibra::liberty::attr $c area 0] inputs $inputs outputs $outputs \
            functions $functions sequential $seq]
    }
    return $cells
}

# The mapping plan of a library: abc with >= 3 combinational cell classes
# (cells of one function, as ABC counts them), with ABC's default script
# where the library has a buffer and its classic mapper where it has none;
# else techmap of $_NOT_ onto the smallest inverter.  Returns {flow
# abc|techmap classes N buffer 0|1 sequential 0|1} and script S (abc) or
# inverter CELL in PIN out PIN (techmap).
proc cibra::yosys::plan {cells} {
    set classes [dict create]
    set inverters {}
    set buffer 0
    set seq 0
    foreach c $cells {
        if {[dict get $c sequential]} { set seq 1; continue }
        if {[llength [dict get $c outputs]] != 1 || ![dict size [dict get $c functions]]} continue
        set out [lindex [dict get $c outputs] 0]
        set inputs [dict get $c inputs]
        set v [cibra::logic::truthtable [dict get $c functions $out] $inputs "cell [dict get $c name] pin $out"]
        dict set classes [llength $inputs]:$v 1
        if {[llength $inputs] == 1 && $v eq "10"} {
            lappend inverters [list [dict get $c area] [dict get $c name] [lindex $inputs 0] $out]
        }
        if {[llength $inputs] == 1 && $v eq "01"} { set buffer 1 }
    }
    set plan [dict create classes [dict size $classes] sequential $seq buffer $buffer]
    if {[dict size $classes] >= 3} {
        dict set plan flow abc
        # With a buffer in the library, ABC's default script (abc -liberty
        # and nothing else, Yosys's ordinary flow).  Without one that script
        # crashes in ABC: measured with Yosys 0.69 on the cell set without
        # cibra_buf_1, synth -top adder3; abc -liberty stops with "ERROR: ABC
        # failed with status B" (tests/signoff.test signoff-default-3):
        # yosys-abc run on the script Yosys wrote dies of SIGSEGV (exit 139)
        # in its mapper &nf.  ABC's classic mapper "map" maps it.
        dict set plan script [expr {$buffer ? "" : {+strash;ifraig;scorr;dc2;dretime;strash;map;topo}}]
        return $plan
    }
    if {![llength $inverters]} {
        cibra::report::raise NOCELL "the library has [dict size $classes] cell classes (abc needs 3) and no inverter (function !A) to map onto"
    }
    lassign [lindex [lsort -index 0 -real [lsort -index 1 $inverters]] 0] area name in out
    dict set plan flow techmap
    dict set plan inverter $name
    dict set plan in $in
    dict set plan out $out
    return $plan
}

# Map DESIGN.v (module TOP) onto LIB with Yosys; only the library's cells
# may remain.  Returns the path of mapped.v in the run folder.
proc cibra::yosys::map {lib design top} {
    foreach f [list {*}$lib $design] {
        if {![file readable $f]} { cibra::report::raise NOFILE "$f is not readable" }
    }
    # LIB may be a list: the combinational cells' Liberty and a flip-flop's
    # (dfflibmap maps the registers onto the one with an ff group, abc the
    # logic onto the other).
    set cells {}
    set seqlib {}
    set comblib {}
    foreach l $lib {
        set lc [libcells $l]
        lappend cells {*}$lc
        if {1 in [lmap c $lc {dict get $c sequential}]} {
            set seqlib [file normalize $l]
        } else {
            set comblib [file normalize $l]
        }
    }
    if {$comblib eq ""} { set comblib $seqlib }
    if {$seqlib eq ""} { set seqlib $comblib }
    set plan [plan $cells]
    set libw $comblib
    set extra {}
    if {[dict get $plan flow] eq "abc"} {
        set map {}
        if {[dict get $plan sequential]} { lappend map "dfflibmap -liberty $seqlib" }
        lappend map "abc -liberty $libw[expr {[dict get $plan script] ne "" ? " -script [dict get $plan script]" : ""}]"
        # A register's bus (the adder's sum and carry) leaves an assign of
        # an unused bit; split, it goes (cibra::verilog reads no assign).
        if {[dict get $plan sequential]} { lappend map "opt_clean -purge" "splitnets" }
    } else {
        dict set extra inv_map.v [join [list \
            "// Cibra: Yosys's \$_NOT_ onto the library's inverter [dict get $plan inverter]" \
            "module \\\$_NOT_ (input A, output Y);" \
            "  [dict get $plan inverter] _TECHMAP_REPLACE_ (.[dict get $plan in](A), .[dict get $plan out](Y));" \
            "endmodule"] \n]\n
        set map [list "techmap -map inv_map.v"]
    }
    set fill [dict create READLIB [join [lmap l $lib {string cat "read_liberty -lib " [file normalize $l]}] \n] \
        DESIGN [file normalize $design] TOP $top \
        MAP [join $map \n] CELLS [Union [lmap c $cells {dict get $c name}]]]
    set r [Run $top yosys_map.ys $fill [list {*}$lib $design] $extra]
    set dir [dict get $r dir]
    set left [leftover [file join $dir left.json]]
    if {[dict size $left]} {
        set what [join [lmap {t n} $left {string cat "$t x$n"}] ", "]
        cibra::report::raise UNMAPPED "yosys left cells the library [file tail $lib] lacks in $top ([file tail $design]): $what"
    }
    if {[dict get $r signal] ne "" || [dict get $r exit] != 0 || ![file exists [file join $dir mapped.v]]} {
        Fail $r "mapping $top ([file tail $design]) onto [file tail $lib]"
    }
    return [file join $dir mapped.v]
}

# Run the Yosys script template scripts/NAME filled with fill (@P@ the pid
# part of output names) in a run folder yosys-TAG-KEY; KEY: the script
# filled without the pid, the extra files (a dict name -> text, written
# beside the script) and the contents of files.  The files of this process
# carry .PID while it runs (two runs of one folder at once do not mix) and
# lose it after.  Returns {exit CODE signal SIG text TEXT log LOG dir DIR}:
# text Yosys's stdout and stderr, log its own log file (yosys.log).
proc cibra::yosys::Run {tag name fill files {extra {}}} {
    set key [cibra::tools::fill $name [dict merge $fill {P {}}]]
    dict for {f text} $extra { append key \n$f\n$text }
    set dir [cibra::tools::folder yosys-$tag $key $files]
    set p .[pid]
    set stem [file rootname $name]
    cibra::deck::spit [file join $dir $stem$p.ys] [cibra::tools::fill $name [dict merge $fill [list P $p]]]
    dict for {f text} $extra { cibra::deck::spit [file join $dir $f] $text }
    set r [cibra::tools::runtool $dir yosys.out [cibra::tools::tool yosys] -q -l yosys$p.log -s $stem$p.ys]
    set log [file join $dir yosys$p.log]
    dict set r log [expr {[file exists $log] ? [cibra::deck::slurp $log] : ""}]
    foreach f [glob -nocomplain -directory $dir -tails *$p.*] {
        file rename -force [file join $dir $f] [file join $dir [string map [list $p. .] $f]]
    }
    dict set r dir $dir
    return $r
}

# A failed Yosys run (Yosys's result dict): TOOLFAIL with its ERROR lines,
# or its last lines when it printed none.
proc cibra::yosys::Fail {r what} {
    set text [dict get $r text]
    set lines [regexp -all -inline -line {^ERROR:.*$} $text]
    if {![llength $lines]} { set lines [lrange [split [string trim $text] \n] end-3 end] }
    set how [expr {[dict get $r signal] ne "" ? "crashed ([dict get $r signal])" : "failed"}]
    cibra::report::raise TOOLFAIL "yosys $how $what: [join $lines { | }]"
}

# The warning lines of a Yosys log ("Warning: ..." at a line's start; the
# summary "Warnings: N unique messages" is not one).
proc cibra::yosys::Warnings {log} {
    return [lmap w [regexp -all -inline -line {^Warning: .*$} $log] {string trimright $w}]
}

# Yosys reads LIB as a cell library (read_liberty -lib).  Returns {warnings
# {Yosys's warning lines, from its own log} dir DIR}; an error, a non-zero
# exit or a crash is TOOLFAIL.
proc cibra::yosys::readlog {lib} {
    if {![file readable $lib]} { cibra::report::raise NOFILE "$lib is not readable" }
    set r [Run read yosys_read.ys [dict create LIB [file normalize $lib]] [list $lib]]
    if {[dict get $r signal] ne "" || [dict get $r exit] != 0} {
        Fail $r "reading [file tail $lib]"
    }
    if {![regexp -line {^Imported \d+ cell types} [dict get $r log]]} {
        cibra::report::raise TOOLFAIL "yosys reading [file tail $lib] wrote no log of the cells it imported ([file join [dict get $r dir] yosys.log])"
    }
    return [dict create warnings [Warnings [dict get $r log]] dir [dict get $r dir]]
}

# Yosys's ordinary flow, exactly (scripts/yosys_default.ys: read_liberty
# -lib, read_verilog, synth -top, abc -liberty with ABC's default script),
# then stat -json -liberty.  Returns {cells N area UM2 types {type count
# ...} foreign {type count ...} warnings {...} mapped FILE dir DIR}: every
# cell left, the chip area as Yosys sums the library's cell areas (the
# Liberty's area unit, um^2), the cells by type, those types that are not
# the library's, Yosys's warning lines, the netlist as it is.  A failed run (ABC's crash on a library without a
# buffer among them) is TOOLFAIL.
proc cibra::yosys::default {lib design top} {
    foreach f [list $lib $design] {
        if {![file readable $f]} { cibra::report::raise NOFILE "$f is not readable" }
    }
    set names [lmap c [libcells $lib] {dict get $c name}]
    set fill [dict create LIB [file normalize $lib] DESIGN [file normalize $design] TOP $top]
    set r [Run default-$top yosys_default.ys $fill [list $lib $design]]
    set what "in its default flow on $top ([file tail $design]) with [file tail $lib]"
    if {[dict get $r signal] ne "" || [dict get $r exit] != 0} { Fail $r $what }
    set s [Stat [file join [dict get $r dir] stat.json] $what]
    set foreign [dict filter [dict get $s types] script {type n} {expr {$type ni $names}}]
    return [dict create cells [dict get $s cells] area [dict get $s area] types [dict get $s types] foreign $foreign \
        warnings [Warnings [dict get $r log]] mapped [file join [dict get $r dir] mapped.v] \
        dir [dict get $r dir]]
}

# The design totals of Yosys's stat -json -liberty: {cells N area A types
# {type -> count}}.
proc cibra::yosys::Stat {file what} {
    if {![file exists $file]} {
        cibra::report::raise TOOLFAIL "yosys wrote no statistics $what ($file)"
    }
    if {[catch {json::json2dict [cibra::deck::slurp $file]} s] || ![dict exists $s design]} {
        cibra::report::raise TOOLFAIL "yosys statistics $file $what hold no design totals"
    }
    set d [dict get $s design]
    foreach k {num_cells area} {
        if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} {
            cibra::report::raise TOOLFAIL "yosys statistics $file $what hold no $k"
        }
    }
    set types [expr {[dict exists $d num_cells_by_type] ? [dict get $d num_cells_by_type] : {}}]
    return [dict create cells [expr {int([dict get $d num_cells])}] area [expr {double([dict get $d area])}] types $types]
}

# Selection stack: push t:CELL for each and unite them.
proc cibra::yosys::Union {names} {
    set words [lmap n $names {string cat t:$n}]
    for {set i 1} {$i < [llength $names]} {incr i} { lappend words %u }
    return [join $words]
}

# Cell types of stat -json's num_cells_by_type: dict type -> count.
proc cibra::yosys::leftover {file} {
    set out [dict create]
    if {![file exists $file]} { return $out }
    foreach {-> block} [regexp -all -inline {"num_cells_by_type":\s*\{([^\}]*)\}} [cibra::deck::slurp $file]] {
        foreach {-> type n} [regexp -all -inline {"([^"]+)":\s*([0-9]+)} $block] {
            dict incr out $type $n
        }
    }
    return $out
}
