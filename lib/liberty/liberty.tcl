# liberty.tcl -- Liberty writer, reader (files read once while they stay
# as they were: whole, the header alone, or one cell group), units, pin and
# table lookup and table interpolation.
#
# The writer takes cell dicts from cibra::char::characterise (SI values)
# and writes them in the units of the kit header, whose thresholds, units
# and slew derate it copies (the header only; no table is ever read from a
# shipped library into ours).

namespace eval cibra::liberty {
    # The files read (Entry): normalized path -> {stamp {mtime size ino
    # ctime} at SECONDS tree .. header .. index .. cells {name -> group}}.
    variable files {}
    # How often each file was read: path -> {load N header N index N}.
    variable counts {}
}

proc cibra::liberty::F {x} { return [format %.7f $x] }

proc cibra::liberty::Row {values scale} {
    return "\"[join [lmap v $values {F [expr {$v / $scale}]}] {, }]\""
}

# The power and ground pins of a kit, as pg_pin groups take them:
# list of {pin pg_type rail related_bias_pin-or-{} physical-or-{}}.
proc cibra::liberty::Pgpins {kit} {
    set p [cibra::kit::pins $kit]
    if {![cibra::kit::wells $kit]} {
        return [lsort -index 0 [list \
            [list [dict get $p ground] primary_ground 0 {} {}] \
            [list [dict get $p power] primary_power vdd {} {}]]]
    }
    return [lsort -index 0 [list \
        [list [dict get $p ground] primary_ground 0 [dict get $p pwell] {}] \
        [list [dict get $p pwell] pwell 0 {} device_layer] \
        [list [dict get $p nwell] nwell vdd {} device_layer] \
        [list [dict get $p power] primary_power vdd [dict get $p nwell] {}]]]
}

# write FILE LIBNAME KIT CORNER CELLS
proc cibra::liberty::write {file libname kit corner cells} {
    set h [cibra::liberty::kitheader $kit $corner]
    set c [cibra::kit::corner $corner $kit]
    set u [units $h]
    set ts [dict get $u time]
    set cs [dict get $u cap]
    set vdd [dict get $c vdd]
    lassign [dict get $h capacitive_load_unit] cn cu
    set L {}
    lappend L "/* Written by Cibra [set ::cibra::version] from its own ngspice runs; header units and"
    lappend L "   thresholds as in the shipped Liberty header of kit $kit. Corner $corner. */"
    lappend L "library (\"$libname\") \{"
    lappend L "    technology (\"cmos\");"
    lappend L "    delay_model : \"table_lookup\";"
    foreach key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        if {[dict exists $h $key]} { lappend L "    $key : \"[dict get $h $key]\";" }
    }
    lappend L "    capacitive_load_unit ([F $cn], \"$cu\");"
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
                 output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library} {
        lappend L "    $key : [F [dict get $h $key]];"
    }
    set process [expr {1.0}]
    lappend L "    nom_process : [F $process];"
    lappend L "    nom_temperature : [F [dict get $c temp]];"
    lappend L "    nom_voltage : [F $vdd];"
    lappend L "    default_operating_conditions : \"$corner\";"
    lappend L "    operating_conditions (\"$corner\") \{"
    lappend L "        process : [F $process];"
    lappend L "        temperature : [F [dict get $c temp]];"
    lappend L "        voltage : [F $vdd];"
    lappend L "        tree_type : \"balanced_tree\";"
    lappend L "    \}"
    foreach pg [lsort -index 0 [Pgpins $kit]] {
        lassign $pg name type rail
        lappend L "    voltage_map (\"$name\", [F [expr {$rail eq "vdd" ? $vdd : 0.0}]]);"
    }
    # The default max_transition: the cells' largest input_net_transition
    # (slew_max, but at a reduced supply, spec supply_grid).
    set slewmax [cibra::spec::get slew_max]
    set ends [lmap cell $cells {lindex [dict get $cell index_1] end}]
    if {[llength $ends]} { set slewmax [tcl::mathfunc::max {*}$ends] }
    lappend L "    default_max_transition : [F [expr {$slewmax / $ts}]];"
    lappend L "    default_cell_leakage_power : [F 0];"
    set templates {}
    foreach cell [lsort -index 1 $cells] {
        set t [Template $cell]
        if {[dict exists $templates $t]} continue
        dict set templates $t 1
        lappend L "    lu_table_template (\"$t\") \{"
        lappend L "        variable_1 : \"input_net_transition\";"
        lappend L "        variable_2 : \"total_output_net_capacitance\";"
        lappend L "        index_1 ([Row [dict get $cell index_1] $ts]);"
        lappend L "        index_2 ([Row [dict get $cell index_2] $cs]);"
        lappend L "    \}"
        # Internal power: energy on the timing grid; an input pin's on its
        # input_net_transition index alone.
        lappend L "    power_lut_template (\"[Template $cell power]\") \{"
        lappend L "        variable_1 : \"input_transition_time\";"
        lappend L "        variable_2 : \"total_output_net_capacitance\";"
        lappend L "        index_1 ([Row [dict get $cell index_1] $ts]);"
        lappend L "        index_2 ([Row [dict get $cell index_2] $cs]);"
        lappend L "    \}"
        lappend L "    power_lut_template (\"[Template $cell input_power]\") \{"
        lappend L "        variable_1 : \"input_transition_time\";"
        lappend L "        index_1 ([Row [dict get $cell index_1] $ts]);"
        lappend L "    \}"
        if {[dict exists $cell cindex]} { lappend L {*}[Ctemplates $cell $ts] }
    }
    foreach cell [lsort -index 1 $cells] {
        lappend L {*}[Cell $cell $kit $u]
    }
    lappend L "\}"
    set fh [open $file w]
    puts $fh [join $L \n]
    close $fh
    return $file
}

# The template name of a cell's grid: timing (lu_table_template), power
# (the output pins' power_lut_template) or input_power (the input pins').
proc cibra::liberty::Template {cell {kind timing}} {
    set hash [string range [sha1::sha1 -hex "[dict get $cell index_1] [dict get $cell index_2]"] 0 5]
    set n1 [llength [dict get $cell index_1]]
    set n2 [llength [dict get $cell index_2]]
    switch -- $kind {
        timing { return "cibra_${n1}x${n2}_$hash" }
        power { return "cibra_power_${n1}x${n2}_$hash" }
        input_power { return "cibra_power_${n1}_$hash" }
    }
    # A flip-flop's constraint tables: on its constraint index (cindex).
    set c [dict get $cell cindex]
    set n [llength $c]
    set hash [string range [sha1::sha1 -hex $c] 0 5]
    switch -- $kind {
        constraint { return "cibra_constraint_${n}x${n}_$hash" }
        pulse { return "cibra_constraint_${n}_$hash" }
    }
    cibra::report::raise INTERNAL "template kind \"$kind\" is not timing, power, input_power, constraint or pulse"
}

# The constraint templates of a flip-flop: setup and hold over the
# related pin's (the clock's) and the constrained pin's transition,
# min_pulse_width over the clock's.
proc cibra::liberty::Ctemplates {cell ts} {
    set row [Row [dict get $cell cindex] $ts]
    return [list "    lu_table_template (\"[Template $cell constraint]\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        variable_2 : \"constrained_pin_transition\";" \
        "        index_1 ($row);" "        index_2 ($row);" "    \}" \
        "    lu_table_template (\"[Template $cell pulse]\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        index_1 ($row);" "    \}"]
}

# The constraint timing groups of a flip-flop's input pin: each of its
# constraints (setup_rising, hold_rising, min_pulse_width) with its
# rise_constraint and fall_constraint, in the library's time unit.
proc cibra::liberty::Constraints {cell pin units} {
    set ts [dict get $units time]
    set row [Row [dict get $cell cindex] $ts]
    set L {}
    foreach c [dict get $cell constraints] {
        if {[dict get $c pin] ne $pin} continue
        lappend L "            timing () \{" \
            "                related_pin : \"[dict get $c related]\";" \
            "                timing_type : \"[dict get $c type]\";"
        foreach q {rise_constraint fall_constraint} {
            set values [dict get $c tables $q]
            if {[dict get $c type] eq "min_pulse_width"} {
                lappend L "                $q (\"[Template $cell pulse]\") \{" \
                    "                    index_1 ($row);" "                    values ([Row $values $ts]);"
            } else {
                lappend L "                $q (\"[Template $cell constraint]\") \{" \
                    "                    index_1 ($row);" "                    index_2 ($row);" \
                    "                    values ([join [lmap r $values {Row $r $ts}] ", \\\n                            "]);"
            }
            lappend L "                \}"
        }
        lappend L "            \}"
    }
    return $L
}

# A leakage power value in the library's unit: significant digits, not
# fixed decimals (values span pW to nW).
proc cibra::liberty::P {x} { return [format %.6g $x] }

proc cibra::liberty::Cell {cell kit units} {
    set ps [dict get $units power]
    set p [cibra::kit::pins $kit]
    set L {}
    lappend L "    cell (\"[dict get $cell name]\") \{"
    if {[dict exists $cell area]} {
        lappend L "        area : [F [dict get $cell area]];"
    }
    if {[dict exists $cell cell_leakage_power]} {
        lappend L "        cell_leakage_power : [P [expr {[dict get $cell cell_leakage_power] / $ps}]];"
        foreach lk [lsort -index 0 [dict get $cell leakage]] {
            lassign $lk when value
            lappend L "        leakage_power () \{ when : \"$when\"; value : [P [expr {$value / $ps}]]; related_pg_pin : \"[dict get $p power]\"; \}"
        }
    }
    if {[dict exists $cell ff]} {
        set ff [dict get $cell ff]
        lappend L "        ff (\"[lindex $ff 0]\", \"[lindex $ff 1]\") \{" \
            "            clocked_on : \"[dict get [lrange $ff 2 end] clocked_on]\";" \
            "            next_state : \"[dict get [lrange $ff 2 end] next_state]\";" "        \}"
    }
    foreach pg [Pgpins $kit] {
        lassign $pg name type rail bias phys
        set text "pg_type : \"$type\"; voltage_name : \"$name\";"
        if {$bias ne ""} { append text " related_bias_pin : \"$bias\";" }
        if {$phys ne ""} { append text " physical_connection : \"$phys\";" }
        lappend L "        pg_pin (\"$name\") \{ $text \}"
    }
    foreach pin [lsort [dict get $cell inputs]] {
        lappend L {*}[Inpin $cell $pin $p $units]
    }
    foreach out [lsort [dict get $cell outputs]] {
        lappend L {*}[Outpin $cell $out $p $units]
    }
    lappend L "    \}"
    return $L
}

# The limits every pin of a cell carries: max_transition and the output's
# max_capacitance (the largest index values), in the library's units.
proc cibra::liberty::Limits {cell units} {
    return [list [F [expr {[lindex [dict get $cell index_1] end] / [dict get $units time]}]] \
        [F [expr {[lindex [dict get $cell index_2] end] / [dict get $units cap]}]]]
}

# An input pin group: capacitance and, where the pin switches without an
# output, its internal_power in that state (when).
proc cibra::liberty::Inpin {cell pin p units} {
    set ts [dict get $units time]
    set cs [dict get $units cap]
    lassign [Limits $cell $units] slewmax
    set pp [dict get $cell pins $pin]
    set rc [expr {[dict get $pp rise_capacitance] / $cs}]
    set fc [expr {[dict get $pp fall_capacitance] / $cs}]
    set L {}
    lappend L "        pin (\"$pin\") \{"
    lappend L "            direction : \"input\";"
    lappend L "            capacitance : [F [expr {($rc + $fc) / 2}]];"
    lappend L "            rise_capacitance : [F $rc];"
    lappend L "            fall_capacitance : [F $fc];"
    lappend L "            max_transition : $slewmax;"
    if {[dict exists $cell clock] && [dict get $cell clock] eq $pin} {
        lappend L "            clock : \"true\";"
    }
    lappend L "            related_power_pin : \"[dict get $p power]\";"
    lappend L "            related_ground_pin : \"[dict get $p ground]\";"
    if {[dict exists $cell constraints]} { lappend L {*}[Constraints $cell $pin $units] }
    if {[dict exists $pp internal]} {
        set ip [dict get $pp internal]
        lappend L "            internal_power () \{"
        lappend L "                when : \"[cibra::logic::whenof [dict get $ip sides]]\";"
        foreach q {rise_power fall_power} {
            lappend L "                $q (\"[Template $cell input_power]\") \{"
            lappend L "                    index_1 ([Row [dict get $cell index_1] $ts]);"
            lappend L "                    values ([Row [dict get $ip $q] [dict get $units energy]]);"
            lappend L "                \}"
        }
        lappend L "            \}"
    }
    lappend L "        \}"
    return $L
}

# An output pin group: function, limits, a timing group per arc, then an
# internal_power group per arc.
proc cibra::liberty::Outpin {cell out p units} {
    lassign [Limits $cell $units] slewmax capmax
    set arcs [lsort -command {apply {{a b} {string compare [dict get $a from] [dict get $b from]}}} \
        [lmap a [dict get $cell arcs] {expr {[dict get $a to] eq $out ? $a : [continue]}}]]
    set L {}
    lappend L "        pin (\"$out\") \{"
    lappend L "            direction : \"output\";"
    lappend L "            function : \"[dict get $cell function $out]\";"
    lappend L "            max_capacitance : $capmax;"
    lappend L "            max_transition : $slewmax;"
    lappend L "            related_power_pin : \"[dict get $p power]\";"
    lappend L "            related_ground_pin : \"[dict get $p ground]\";"
    foreach arc $arcs {
        lappend L "            timing () \{"
        lappend L "                related_pin : \"[dict get $arc from]\";"
        lappend L "                timing_sense : \"[dict get $arc sense]\";"
        lappend L "                timing_type : \"[expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]\";"
        foreach q {cell_rise rise_transition cell_fall fall_transition} {
            lappend L {*}[Table2 $cell $q [Template $cell] [dict get $arc tables $q] [dict get $units time] $units]
        }
        lappend L "            \}"
    }
    foreach arc $arcs {
        if {![dict exists $arc tables rise_power]} continue
        lappend L "            internal_power () \{"
        lappend L "                related_pin : \"[dict get $arc from]\";"
        foreach q {rise_power fall_power} {
            lappend L {*}[Table2 $cell $q [Template $cell power] [dict get $arc tables $q] [dict get $units energy] $units]
        }
        lappend L "            \}"
    }
    lappend L "        \}"
    return $L
}

# A table group Q (TEMPLATE) on the cell's grid, its values (SI rows) in
# the library's unit scale.
proc cibra::liberty::Table2 {cell q template rows scale units} {
    set L [list "                $q (\"$template\") \{"]
    lappend L "                    index_1 ([Row [dict get $cell index_1] [dict get $units time]]);"
    lappend L "                    index_2 ([Row [dict get $cell index_2] [dict get $units cap]]);"
    set rows [lmap r $rows {Row $r $scale}]
    lappend L "                    values ([join $rows ", \\\n                            "]);"
    lappend L "                \}"
    return $L
}

# ---- reader --------------------------------------------------------------------
# A small Liberty reader: parse TEXT into a tree of groups.  A group is a
# dict {type T args A attrs {name value ...} groups {list of groups}
# complex {names}}.  Complex attributes (name (a, b);) are kept in attrs
# with their argument list; complex names them.
#
# Files are read through a cache keyed by normalized path, mtime and size
# (Entry): library parses a file whole, header reads its library group up to
# the first cell, cell one cell group from an index of the cell groups'
# offsets, each once while the file stays as it was.

# The tokens of TEXT and the line each begins on: {tokens lines}, lines
# counted from FIRST (the number of TEXT's first line in its file).
# Comments and line continuations are blanks; their newlines still count.
proc cibra::liberty::Tokens {text {first 1}} {
    set out {}
    set at 0
    foreach m [regexp -all -inline -indices {/\*.*?\*/} $text] {
        lassign $m a b
        append out [string range $text $at [expr {$a - 1}]] " " \
            [string repeat \n [regexp -all {\n} [string range $text $a $b]]]
        set at [expr {$b + 1}]
    }
    append out [string range $text $at end]
    # A continuation: one blank (\x01) that ends a line.
    set text [string map [list \\\n \x01] $out]
    set re {"[^"]*"|[{}();:,]|[^\s{}();:,"\x01]+}
    set toks [regexp -all -inline $re $text]
    if {[string first \x01 $text] >= 0} {
        set toks [lmap t $toks {string map {\x01 " "} $t}]
    }
    set ends [lmap m [regexp -all -inline -indices {[\n\x01]} $text] {lindex $m 0}]
    set lines [lmap m [regexp -all -inline -indices $re $text] {
        expr {[lsearch -sorted -integer -bisect $ends [lindex $m 0]] + 1 + $first}
    }]
    return [list $toks $lines]
}

# Parse TEXT (read from FILE, for messages; its first line the file's line
# FIRST) into its first group.
proc cibra::liberty::parse {text {file {}} {first 1}} {
    lassign [Tokens $text $first] toks lines
    set pos 0
    return [Group $toks $lines pos $file]
}

proc cibra::liberty::Unq {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

# Where the text read from FILE is at LINE, for a message: "Liberty FILE
# line N" (no file, no line: what of them is known).
proc cibra::liberty::Where {file line} {
    set w Liberty
    if {$file ne ""} { append w " $file" }
    if {$line ne ""} { append w " line $line" }
    return $w
}

# Where group G was read, for a message: "Liberty FILE line N" (from what
# the parse kept; a group made otherwise says "Liberty").
proc cibra::liberty::at {g} {
    set file [expr {[dict exists $g file] ? [dict get $g file] : ""}]
    set line [expr {[dict exists $g line] ? [dict get $g line] : ""}]
    return [Where $file $line]
}

# Parse the group at token POS (name, ( args ), { statements }) of the
# tokens TOKS (on LINES) read from FILE; POS moves past its closing brace.
# Tokens that end inside it are BADLIB naming the file and line.  The group
# keeps its file and the line of its name.
proc cibra::liberty::Group {toks lines posVar file} {
    upvar 1 $posVar pos
    set n [llength $toks]
    set name [lindex $toks $pos]
    set line [lindex $lines $pos]
    set where [Where $file $line]
    if {$pos >= $n} { cibra::report::raise BADLIB "$where: no group: the text is empty" }
    incr pos
    if {[lindex $toks $pos] ne "("} {
        cibra::report::raise BADLIB "$where: expected ( after $name"
    }
    set close [Close $toks $lines $pos $name $file]
    set args [Args $toks $pos $close]
    set pos [expr {$close + 1}]
    if {[lindex $toks $pos] ne "\{"} {
        cibra::report::raise BADLIB "$where: expected \{ after $name ($args)"
    }
    incr pos
    set attrs {}
    set groups {}
    set complex {}
    while {1} {
        if {$pos >= $n} { cibra::report::raise BADLIB "$where: unclosed group $name ($args)" }
        set t [lindex $toks $pos]
        if {$t eq "\}"} { incr pos; break }
        if {$t eq ";"} { incr pos; continue }
        set next [lindex $toks [expr {$pos + 1}]]
        if {$next eq ":"} {
            if {$pos + 2 >= $n} { cibra::report::raise BADLIB "$where: unclosed group $name ($args)" }
            lappend attrs $t [Unq [lindex $toks [expr {$pos + 2}]]]
            incr pos 3
            continue
        }
        if {$next eq "("} {
            # Complex attribute or group: look past the closing paren.
            set p2 [Close $toks $lines [expr {$pos + 1}] $t $file]
            if {[lindex $toks [expr {$p2 + 1}]] eq "\{"} {
                lappend groups [Group $toks $lines pos $file]
            } else {
                lappend attrs $t [Args $toks [expr {$pos + 1}] $p2]
                lappend complex $t
                set pos [expr {$p2 + 1}]
            }
            continue
        }
        cibra::report::raise BADLIB "[Where $file [lindex $lines $pos]]: unexpected token \"$t\" in $name ($args)"
    }
    return [dict create type $name args $args attrs $attrs groups $groups complex $complex \
        file $file line $line]
}

# The position of the ")" that closes the "(" at token OPEN of NAME; BADLIB
# naming the line of the "(" where the tokens end before it.
proc cibra::liberty::Close {toks lines open name file} {
    set p [lsearch -exact -start $open $toks ")"]
    if {$p < 0} {
        cibra::report::raise BADLIB "[Where $file [lindex $lines $open]]: unclosed ( in $name"
    }
    return $p
}

# The arguments between the "(" at token OPEN and the ")" at CLOSE.
proc cibra::liberty::Args {toks open close} {
    set out {}
    foreach a [lrange $toks [expr {$open + 1}] [expr {$close - 1}]] {
        if {$a ne ","} { lappend out [Unq $a] }
    }
    return $out
}

# The cache entry of FILE: its normalized path, the entry kept while the
# file's mtime and size (and its inode and ctime, which a copy that keeps
# the mtime changes) are those it was read at.  An entry made within the
# second of the file's mtime is not kept (a rewrite in that second might
# leave all alike).
proc cibra::liberty::Entry {file} {
    variable files
    if {[file isdirectory $file]} {
        cibra::report::raise NOFILE "Liberty $file is a folder, not a file"
    }
    if {![file readable $file]} {
        cibra::report::raise NOFILE "Liberty $file is not readable"
    }
    set path [file normalize $file]
    set now [clock seconds]
    file stat $path st
    set stamp [list $st(mtime) $st(size) $st(ino) $st(ctime)]
    if {![dict exists $files $path] || [dict get $files $path stamp] ne $stamp
        || [dict get $files $path at] <= $st(mtime)} {
        dict set files $path [dict create stamp $stamp at $now]
    }
    return $path
}

# How often FILE was read since the process began: dict {load N header N
# index N} (whole, up to its first cell, scanned for its cells).
proc cibra::liberty::reads {file} {
    variable counts
    set out [dict create load 0 header 0 index 0]
    set path [file normalize $file]
    if {[dict exists $counts $path]} { set out [dict merge $out [dict get $counts $path]] }
    return $out
}

proc cibra::liberty::Count {path kind} {
    variable counts
    dict set counts $path $kind [expr {[dict get [reads $path] $kind] + 1}]
}

# The parsed tree of Liberty FILE: its library group.
proc cibra::liberty::library {file} {
    variable files
    set path [Entry $file]
    if {![dict exists $files $path tree]} {
        set fh [open $path]
        set text [read $fh]
        close $fh
        dict set files $path tree [parse $text $file]
        Count $path load
    }
    return [dict get $files $path tree]
}

# The header of Liberty FILE: the library group's simple attributes and
# capacitive_load_unit (libheader), from the text before its first cell.
proc cibra::liberty::header {file} {
    variable files
    set path [Entry $file]
    if {![dict exists $files $path header]} {
        set fh [open $path]
        set text {}
        while {[gets $fh line] >= 0} {
            if {[regexp {^\s*cell\s*\(} $line]} break
            append text $line \n
        }
        close $fh
        # The closing brace of the library group the cells were in.
        dict set files $path header [libheader [parse "$text\}" $file]]
        Count $path header
    }
    return [dict get $files $path header]
}

# The cell group NAME of Liberty FILE, parsed from its own text alone.
proc cibra::liberty::cell {file name} {
    variable files
    set path [Entry $file]
    if {![dict exists $files $path index]} {
        dict set files $path index [Index $path]
        Count $path index
    }
    if {![dict exists $files $path cells $name]} {
        if {![dict exists $files $path index $name]} {
            cibra::report::raise NOCELL "no cell $name in $file"
        }
        lassign [dict get $files $path index $name] start end line
        set fh [open $path rb]
        seek $fh $start
        set bytes [read $fh [expr {$end - $start}]]
        close $fh
        set text [string map {\r\n \n \r \n} [encoding convertfrom [encoding system] $bytes]]
        dict set files $path cells $name [parse $text $file $line]
    }
    return [dict get $files $path cells $name]
}

# The cell groups of the file at PATH: dict name -> {start end line}, byte
# offsets from a line that opens a cell group (outside comments) to the
# next one's or the file's end (the group's own text ends inside), and the
# number of the line it opens on.
proc cibra::liberty::Index {path} {
    set fh [open $path rb]
    set bytes [read $fh]
    close $fh
    set comments {}
    set i 0
    while {[set i [string first "/*" $bytes $i]] >= 0} {
        set j [string first "*/" $bytes [expr {$i + 2}]]
        if {$j < 0} { set j [string length $bytes] }
        lappend comments $i $j
        set i [expr {$j + 2}]
    }
    set starts {}
    foreach {m name} [regexp -all -inline -indices {cell[ \t]*\(([^()\n]*)\)} $bytes] {
        set s [lindex $m 0]
        set line [string range $bytes [expr {[string last "\n" $bytes $s] + 1}] [expr {$s - 1}]]
        if {[string trim $line " \t"] ne ""} continue
        set inside 0
        foreach {a b} $comments { if {$s > $a && $s < $b} { set inside 1 } }
        if {$inside} continue
        lappend starts $s [string trim [string trim [string range $bytes {*}$name]] \"]
    }
    set index [dict create]
    set n [llength $starts]
    set line 1
    set from 0
    for {set k 0} {$k < $n} {incr k 2} {
        lassign [lrange $starts $k end] s name next
        if {$next eq ""} { set next [string length $bytes] }
        incr line [regexp -all {\n} [string range $bytes $from [expr {$s - 1}]]]
        set from $s
        if {![dict exists $index $name]} { dict set index $name [list $s $next $line] }
    }
    return $index
}

proc cibra::liberty::attr {g name {default {}}} {
    set a [dict get $g attrs]
    if {[dict exists $a $name]} { return [dict get $a $name] }
    return $default
}

# The simple attribute NAME of group G as a number (DEFAULT where G has
# none); text where a number stands is BADLIB naming the file, line and
# group.
proc cibra::liberty::number {g name {default {}}} {
    set v [attr $g $name $default]
    if {![string is double -strict $v]} {
        cibra::report::raise BADLIB "[at $g]: [Named $g] $name: \"$v\" where a number stands"
    }
    return [expr {double($v)}]
}

# The cell group NAME of a parsed library LIB (read from FILE, for the
# message); NOCELL where it has none.
proc cibra::liberty::cellgroup {lib name file} {
    foreach c [children $lib cell] {
        if {[lindex [dict get $c args] 0] eq $name} { return $c }
    }
    cibra::report::raise NOCELL "no cell $name in $file"
}

# The pin group NAME of a cell group CELLG; "" where it has none.
proc cibra::liberty::pin {cellg name} {
    foreach p [children $cellg pin] {
        if {[lindex [dict get $p args] 0] eq $name} { return $p }
    }
    return {}
}

# The header of a library group LIB: its simple attributes (name : value)
# as a dict of attribute -> value text (quotes stripped), with
# capacitive_load_unit {N UNIT} (N a double).
proc cibra::liberty::libheader {lib} {
    set h [dict create]
    set complex [dict get $lib complex]
    foreach {k v} [dict get $lib attrs] {
        if {$k eq "capacitive_load_unit" && $k in $complex} {
            lassign $v n u
            dict set h $k [list [expr {double($n)}] $u]
        } elseif {$k ni $complex} {
            dict set h $k $v
        }
    }
    return $h
}

# Unit scales of a library group LIB read from FILE (units of its header;
# DEFAULTS, a header dict, for the attributes it lacks).
proc cibra::liberty::libunits {lib file {defaults {}}} {
    set h [dict merge $defaults [libheader $lib]]
    if {![dict exists $h time_unit] || ![dict exists $h capacitive_load_unit]} {
        cibra::report::raise BADLIB "$file has no time_unit or capacitive_load_unit"
    }
    return [units $h]
}

# Scale factors from SI to the header's units: time, capacitance, and
# (where the header has them) leakage power and internal energy.
proc cibra::liberty::units {header} {
    set t [dict get $header time_unit]
    if {![regexp {^([0-9.]+)\s*(ns|ps|us)$} $t -> n u]} {
        cibra::report::raise BADLIB "time_unit \"$t\" not understood"
    }
    set tscale [expr {$n * [dict get {ns 1e-9 ps 1e-12 us 1e-6} $u]}]
    lassign [dict get $header capacitive_load_unit] n u
    set u [string tolower $u]
    if {![dict exists {pf 1 ff 1} $u]} {
        cibra::report::raise BADLIB "capacitive_load_unit \"$u\" not understood"
    }
    set cscale [expr {$n * [dict get {pf 1e-12 ff 1e-15} $u]}]
    set out [dict create time $tscale cap $cscale]
    if {[dict exists $header leakage_power_unit]} {
        set p [dict get $header leakage_power_unit]
        if {![regexp {^([0-9.]+)\s*(mW|uW|nW|pW|fW)$} $p -> n u]} {
            cibra::report::raise BADLIB "leakage_power_unit \"$p\" not understood"
        }
        dict set out power [expr {$n * [dict get {mW 1e-3 uW 1e-6 nW 1e-9 pW 1e-12 fW 1e-15} $u]}]
    }
    # Internal power tables hold energy in capacitive_load_unit x
    # voltage_unit^2 (pF x V^2 = pJ with the kit's units).
    if {[dict exists $header voltage_unit]} {
        set v [dict get $header voltage_unit]
        if {![regexp {^([0-9.]+)\s*(V|mV)$} $v -> n u]} {
            cibra::report::raise BADLIB "voltage_unit \"$v\" not understood"
        }
        set vscale [expr {$n * [dict get {V 1.0 mV 1e-3} $u]}]
        dict set out energy [expr {$cscale * $vscale * $vscale}]
    }
    return $out
}

proc cibra::liberty::children {g type} {
    set out {}
    foreach c [dict get $g groups] {
        if {[dict get $c type] eq $type} { lappend out $c }
    }
    return $out
}

# Numbers of a quoted list attribute ATTR of group G: index_1 ("1, 2") ->
# {1 2}; text where a number stands is BADLIB naming the file, line and
# group.
proc cibra::liberty::Numbers {items g attr} {
    set out {}
    foreach item $items {
        foreach v [split $item ,] {
            set v [string trim $v]
            if {$v eq ""} continue
            if {![string is double -strict $v]} {
                cibra::report::raise BADLIB "[at $g]: [Named $g] $attr: \"$v\" where a number stands"
            }
            lappend out [expr {double($v)}]
        }
    }
    return $out
}

# A group for a message: "TYPE (ARGS)".
proc cibra::liberty::Named {g} {
    return "[dict get $g type] ([join [dict get $g args] {, }])"
}

# A table group -> dict {index_1 index_2 values(rows)} in the library's
# units; index values from the template where the table lacks them.  A
# table of one variable (index_1 alone, as an input pin's internal power)
# gives {index_1 values(one list)}.  A table without values or an index,
# or whose shape is not its index's, is BADLIB naming the file, line and
# group.
proc cibra::liberty::table {g {templates {}}} {
    set attrs [dict get $g attrs]
    set tname [lindex [dict get $g args] 0]
    set where "[at $g]: table [Named $g]"
    if {![dict exists $attrs values]} {
        cibra::report::raise BADLIB "$where has no values"
    }
    if {![dict exists $attrs index_2] && ![dict exists $templates $tname index_2]} {
        if {[dict exists $attrs index_1]} {
            set index_1 [Numbers [dict get $attrs index_1] $g index_1]
        } elseif {[dict exists $templates $tname index_1]} {
            set index_1 [dict get $templates $tname index_1]
        } else {
            cibra::report::raise BADLIB "$where has no index_1"
        }
        set values [Numbers [dict get $attrs values] $g values]
        if {[llength $values] != [llength $index_1]} {
            cibra::report::raise BADLIB "$where: [llength $values] values but [llength $index_1] index_1 values"
        }
        return [dict create index_1 $index_1 values $values]
    }
    foreach k {index_1 index_2} {
        if {[dict exists $attrs $k]} {
            set $k [Numbers [dict get $attrs $k] $g $k]
        } elseif {[dict exists $templates $tname $k]} {
            set $k [dict get $templates $tname $k]
        } else {
            cibra::report::raise BADLIB "$where has no $k"
        }
    }
    set rows {}
    foreach r [dict get $attrs values] {
        lappend rows [Numbers [list $r] $g values]
    }
    if {[llength $rows] != [llength $index_1]} {
        cibra::report::raise BADLIB "$where: [llength $rows] rows but [llength $index_1] index_1 values"
    }
    foreach r $rows {
        if {[llength $r] != [llength $index_2]} {
            cibra::report::raise BADLIB "$where: a row of [llength $r] values but [llength $index_2] index_2 values"
        }
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $rows]
}

# Templates of a library group: name -> {index_1 index_2}.
proc cibra::liberty::templates {lib} {
    set out {}
    foreach t [concat [children $lib lu_table_template] [children $lib power_lut_template]] {
        set name [lindex [dict get $t args] 0]
        foreach k {index_1 index_2} {
            set a [dict get $t attrs]
            if {[dict exists $a $k]} { dict set out $name $k [Numbers [dict get $a $k] $t $k] }
        }
    }
    return $out
}

# Timing arcs of a cell group: list of dicts {from to sense tables{q -> table}}.
# The output pin's internal_power of the same related_pin adds its
# rise_power and fall_power to the arc's tables.
proc cibra::liberty::arcs {cell {templates {}}} {
    set out {}
    foreach pin [children $cell pin] {
        set to [lindex [dict get $pin args] 0]
        set powers [dict create]
        foreach ip [children $pin internal_power] {
            foreach q {rise_power fall_power} {
                foreach tg [children $ip $q] {
                    dict set powers [attr $ip related_pin] $q [table $tg $templates]
                }
            }
        }
        foreach t [children $pin timing] {
            set tables [dict create]
            foreach q {cell_rise cell_fall rise_transition fall_transition} {
                foreach tg [children $t $q] {
                    dict set tables $q [table $tg $templates]
                }
            }
            set from [attr $t related_pin]
            if {![dict size $tables] && [attr $t timing_type combinational] eq "combinational"} {
                cibra::report::raise BADLIB "[at $t]: pin $to timing () of related_pin \"$from\" has no cell_rise, cell_fall, rise_transition or fall_transition table"
            }
            if {[dict exists $powers $from]} {
                set tables [dict merge $tables [dict get $powers $from]]
            }
            lappend out [dict create from $from to $to \
                sense [attr $t timing_sense] tables $tables]
        }
    }
    return $out
}

# Input pins' internal power of a cell group: dict pin -> {when W
# rise_power TABLE fall_power TABLE} (one-dimensional tables).
proc cibra::liberty::pinpowers {cell {templates {}}} {
    set out [dict create]
    foreach pin [children $cell pin] {
        if {[attr $pin direction] ne "input"} continue
        foreach ip [children $pin internal_power] {
            set name [lindex [dict get $pin args] 0]
            dict set out $name when [attr $ip when]
            foreach q {rise_power fall_power} {
                foreach tg [children $ip $q] {
                    dict set out $name $q [table $tg $templates]
                }
            }
        }
    }
    return $out
}

# Bilinear interpolation in a table as OpenSTA does: inside the grid
# between the neighbours, outside from the outermost two (extrapolation).
proc cibra::liberty::bilinear {tbl x y} {
    set i1 [dict get $tbl index_1]
    set i2 [dict get $tbl index_2]
    set v [dict get $tbl values]
    lassign [Bracket $i1 $x] a fa
    lassign [Bracket $i2 $y] b fb
    set v00 [lindex $v $a $b]
    set v01 [lindex $v $a [expr {$b + 1}]]
    set v10 [lindex $v [expr {$a + 1}] $b]
    set v11 [lindex $v [expr {$a + 1}] [expr {$b + 1}]]
    return [expr {(1 - $fa) * (1 - $fb) * $v00 + (1 - $fa) * $fb * $v01
                  + $fa * (1 - $fb) * $v10 + $fa * $fb * $v11}]
}

# Linear interpolation in a table of one variable, as OpenSTA does.
proc cibra::liberty::linear {tbl x} {
    set v [dict get $tbl values]
    lassign [Bracket [dict get $tbl index_1] $x] a fa
    return [expr {(1 - $fa) * [lindex $v $a] + $fa * [lindex $v [expr {$a + 1}]]}]
}

proc cibra::liberty::Bracket {idx x} {
    set n [llength $idx]
    if {$n < 2} { cibra::report::raise BADLIB "a table axis needs two index values" }
    set k 0
    while {$k < $n - 2 && $x > [lindex $idx [expr {$k + 1}]]} { incr k }
    set lo [lindex $idx $k]
    set hi [lindex $idx [expr {$k + 1}]]
    return [list $k [expr {($x - $lo) / double($hi - $lo)}]]
}

# The header of the kit's shipped Liberty: units, thresholds, slew derate,
# as a dict of attribute -> value text (quotes stripped;
# cibra::liberty::header), from the corner's own file or, where the kit
# ships none for it, from the kit's header_corner.
proc cibra::liberty::kitheader {kit {corner {}}} {
    set corner [cibra::kit::defaultcorner $kit $corner]
    set file [cibra::kit::shippedlib $kit $corner]
    if {![file readable $file]} {
        set file [cibra::kit::shippedlib $kit [cibra::kit::get $kit liberty header_corner]]
    }
    if {![file readable $file]} {
        cibra::report::raise NOFILE "kit Liberty $file is not readable"
    }
    set header [header $file]
    foreach key {time_unit voltage_unit current_unit capacitive_load_unit leakage_power_unit
                 input_threshold_pct_rise input_threshold_pct_fall
                 output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                 slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
                 slew_derate_from_library} {
        if {![dict exists $header $key]} {
            cibra::report::raise BADLIB "kit header $file has no $key"
        }
    }
    return $header
}
