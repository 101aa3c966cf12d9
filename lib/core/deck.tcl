# deck.tcl -- deck templates (decks/*.sp) filled with string map, and the
# cell netlists they instantiate.

namespace eval cibra::deck {
    namespace export num
}

# Fill a template: decks/NAME.sp by default, or FOLDER/NAME (scripts/ for
# the OpenSTA, Yosys and Magic scripts).  mapping is a dict of placeholder
# -> text; placeholders are written @NAME@ in upper case.  An unfilled
# placeholder is an error.
proc cibra::deck::fill {name mapping {folder decks}} {
    set file [file join $::cibra::root $folder [expr {$folder eq "decks" ? "$name.sp" : $name}]]
    if {![file readable $file]} {
        cibra::report::raise NOFILE "[expr {$folder eq "decks" ? "deck" : "script"}] template $file is not readable"
    }
    set map {}
    dict for {key value} $mapping {
        lappend map @$key@ $value
    }
    set text [string map $map [slurp $file]]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        cibra::report::raise BADVALUE "[expr {$folder eq "decks" ? "deck" : "script"}] template $name: placeholder $left not filled"
    }
    return $text
}

# A number as ngspice and the filled templates take it: %g with DIGITS
# significant digits (6 unless said), in SI.
proc cibra::deck::num {x {digits 6}} {
    return [format %.${digits}g $x]
}

# Whole-file read and write, bytes as they are.
proc cibra::deck::slurp {file} {
    if {![file readable $file]} {
        cibra::report::raise NOFILE "$file is not readable"
    }
    set fh [open $file]
    fconfigure $fh -translation binary
    set text [read $fh]
    close $fh
    return $text
}

proc cibra::deck::spit {file text} {
    set fh [open $file w]
    fconfigure $fh -translation binary
    puts -nonewline $fh $text
    close $fh
    return $file
}

# The common head of every deck: models, corner, temperature, supply.
# Returned as a mapping for fill: MODELS (the kit's model lines for the
# corner's process), CORNER, TEMP, VDD.
proc cibra::deck::corner_map {kit corner} {
    set c [cibra::kit::corner $corner $kit]
    return [dict create \
        MODELS [cibra::kit::modellines $kit [dict get $c process]] \
        CORNER $corner \
        TEMP [dict get $c temp] \
        VDD [dict get $c vdd]]
}

# Find a subcircuit in a SPICE file: returns {name NAME pins {...} text TEXT file FILE}.
# Continuation lines (+) are joined.  NAME matches case-insensitively.
proc cibra::deck::subckt {file cell} {
    if {[file isdirectory $file]} {
        cibra::report::raise NOFILE "netlist $file is a folder, not a file"
    }
    if {![file readable $file]} {
        cibra::report::raise NOFILE "netlist $file is not readable"
    }
    set fh [open $file]
    set lines [split [read $fh] \n]
    close $fh
    set joined {}
    foreach line $lines {
        if {[string match "+*" $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set body {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set name [lindex $words 1]
            set pins {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0} break
                lappend pins $w
            }
        }
        if {$inside} {
            lappend body $line
            if {$first eq ".ends"} {
                return [dict create name $name pins $pins text [join $body \n] file $file]
            }
        }
    }
    if {$inside} {
        cibra::report::raise BADNETLIST "subcircuit $cell in $file has no .ends"
    }
    cibra::report::raise NOCELL "no subcircuit $cell in $file"
}

# A cell of a kit: its subcircuit, checked against the kit's device minima
# and pin roles before any simulation.  Returns the subckt dict with roles.
proc cibra::deck::cell {kit file cellname} {
    set sub [subckt $file $cellname]
    checkdevices $kit $sub
    dict set sub roles [pinroles $kit [dict get $sub pins]]
    return $sub
}

# A SPICE number with an engineering suffix: 650000u -> 0.65, 1.5f -> 1.5e-15.
proc cibra::deck::number {text} {
    set t [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $t -> mant suffix]} {
        cibra::report::raise BADNETLIST "\"$text\" is not a SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set found 0
        foreach {s f} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
            if {[string match $s* $suffix]} { set scale $f; set found 1; break }
        }
        if {!$found} {
            cibra::report::raise BADNETLIST "\"$text\": unknown suffix \"$suffix\""
        }
    }
    return [expr {double($mant) * $scale}]
}

# The device cards (X or M) of a subcircuit dict: a list of
# {name model nets{d g s b} w l m params}.  w and l are numbers as written
# (the kit's length unit), or the text as written where it is no number (an
# expression).  An X card with other than four nets, or without w= and l=,
# is a subcircuit instance, not a device, and is left out.
proc cibra::deck::devices {sub} {
    set out {}
    foreach line [split [dict get $sub text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [lindex $words 0]
        if {![string match -nocase {[xm]*} $first]} continue
        set params [dict create]
        set plain {}
        foreach w [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.+)$} $w -> k v]} {
                dict set params [string tolower $k] $v
            } else {
                lappend plain $w
            }
        }
        if {[llength $plain] != 5} {
            if {[string match -nocase m* $first]} {
                cibra::report::raise BADNETLIST "[dict get $sub file]: device $first of [dict get $sub name] has [expr {[llength $plain] - 1}] terminals, not 4 (d g s b)"
            }
            continue
        }
        if {!([dict exists $params w] && [dict exists $params l])} {
            if {[string match -nocase m* $first]} {
                cibra::report::raise BADNETLIST "[dict get $sub file]: device $first of [dict get $sub name] has no w= or no l="
            }
            continue
        }
        set d [dict create name $first model [string tolower [lindex $plain end]] \
            nets [lrange $plain 0 3] params $params m 1]
        foreach k {w l} {
            set v [dict get $params $k]
            dict set d $k [expr {[catch {number $v} n] ? $v : $n}]
        }
        foreach k {m mult} {
            if {[dict exists $params $k]} { dict set d m [expr {round([number [dict get $params $k]])}] }
        }
        lappend out $d
    }
    return $out
}

# Pin roles by the kit's naming: inputs, outputs, supplies.  A cell must
# have every supply pin of the kit, an input and an output.
proc cibra::deck::pinroles {kit pins} {
    set kp [cibra::kit::pins $kit]
    set supplies [cibra::kit::supplies $kit]
    set roles [dict create inputs {} outputs {} supplies {}]
    foreach p $pins {
        if {[dict exists $supplies [string toupper $p]]} {
            dict lappend roles supplies $p
        } elseif {[string toupper $p] in [dict get $kp outputs]} {
            dict lappend roles outputs $p
        } else {
            dict lappend roles inputs $p
        }
    }
    set upper [lmap p [dict get $roles supplies] {string toupper $p}]
    foreach s [dict keys $supplies] {
        if {$s ni $upper} {
            cibra::report::raise BADNETLIST "cell pins \"$pins\" lack supply pin $s"
        }
    }
    if {![llength [dict get $roles outputs]] || ![llength [dict get $roles inputs]]} {
        cibra::report::raise BADNETLIST "cell pins \"$pins\" need an input and an output ([join [dict get $kp outputs] { or }])"
    }
    return $roles
}

# Instance line of a cell: X<inst> with nets mapped pin by pin, the kit's
# supply pins tied to their rails, vdd and 0, or the nodes rails maps them to.
proc cibra::deck::instance {kit inst cell pins netmap {rails {vdd vdd 0 0}}} {
    set supplies [cibra::kit::supplies $kit]
    set nets {}
    foreach p $pins {
        if {[dict exists $supplies [string toupper $p]]} {
            lappend nets [dict get $rails [dict get $supplies [string toupper $p]]]
        } elseif {[dict exists $netmap $p]} {
            lappend nets [dict get $netmap $p]
        } else {
            cibra::report::raise BADNETLIST "instance $inst of $cell: pin $p has no net"
        }
    }
    return "X$inst [join $nets] $cell"
}

# Node and element names of the cell deck (decks/cell.sp) for a pin, as
# ngspice prints them (lower case): src V_IN_P, in in_P (input pin P);
# out out_Q, cl CL_OUT_Q, rf RF_OUT_Q, vf VF_OUT_Q, f f_out_Q (output Q).
proc cibra::deck::net {kind pin} {
    set p [string tolower $pin]
    switch -- $kind {
        src { return v_in_$p }
        in { return in_$p }
        out { return out_$p }
        cl - rf - vf { return ${kind}_out_$p }
        f { return f_out_$p }
    }
    cibra::report::raise INTERNAL "deck net kind \"$kind\" is not src, in, out, cl, rf, vf or f"
}

# The cell deck of a cell (decks/cell.sp) at a corner, for a purpose.
# sub is a cibra::deck::cell dict.
proc cibra::deck::celldeck {kit corner sub purpose} {
    set m [corner_map $kit $corner]
    dict set m CELL [dict get $sub name]
    dict set m PURPOSE $purpose
    dict set m NETLIST [file normalize [dict get $sub file]]
    dict set m GMIN [num [cibra::spec::get leak_gmin]]
    set roles [dict get $sub roles]
    set netmap {}
    set sources {}
    foreach p [dict get $roles inputs] {
        dict set netmap $p [net in $p]
        # A DC session's inputs are plain dc sources: where ngspice finds an
        # operating point by a transient (its optran, after gmin and source
        # stepping fail) a source takes its transient value, which for a
        # pulse is not the dc value the session altered (measured: the
        # extracted nor2_1 at ss_n40C_1v60 read its inputs low there).
        # A flip-flop's runs (purpose seq...) set PWL waveforms.
        set wave [expr {$purpose eq "dc" ? "" : [string match seq* $purpose] ? " pwl(0 0 1 0)" : " pulse(0 0 0 1e-12 1e-12 1 2)"}]
        lappend sources "[string toupper [net src $p]] [net in $p] 0 dc 0$wave"
    }
    set outputs {}
    foreach p [dict get $roles outputs] {
        dict set netmap $p [net out $p]
        lappend outputs "[string toupper [net cl $p]] [net out $p] 0 1e-15" \
            "[string toupper [net rf $p]] [net out $p] [net f $p] [num [cibra::spec::get dc_open]]" \
            "[string toupper [net vf $p]] [net f $p] 0 dc 0"
    }
    dict set m SOURCES [join $sources \n]
    dict set m OUTPUTS [join $outputs \n]
    dict set m DUT [instance $kit dut [dict get $sub name] [dict get $sub pins] $netmap {vdd vdd 0 gnode}]
    return [fill cell $m]
}

# Check the devices of a subcircuit against the kit's minima, before any
# simulation: a device of the kit's below its W or L minimum is BADNETLIST,
# naming the device and its W (or L).  sub is a cibra::deck::subckt dict.
proc cibra::deck::checkdevices {kit sub} {
    set minima [cibra::kit::get $kit devices]
    foreach d [devices $sub] {
        set model [dict get $d model]
        if {![dict exists $minima $model]} continue
        foreach {key what} {w W l L} {
            set v [dict get $d $key]
            set min [dict get $minima $model ${key}min]
            if {[string is double -strict $v]} { set v [cibra::kit::um $kit $v] }
            if {![string is double -strict $v]} {
                cibra::report::raise BADNETLIST "[dict get $sub name] in [dict get $sub file]: device [dict get $d name] ($model) has $what \"$v\", not a number to check against the kit's minimum $min um"
            }
            if {$v < $min - 1e-9} {
                cibra::report::raise BADNETLIST "[dict get $sub name] in [dict get $sub file]: device [dict get $d name] ($model) has $what = $v um, below the kit's minimum $min um"
            }
        }
    }
    return $sub
}
