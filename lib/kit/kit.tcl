# kit.tcl -- the process kits: their facts as data (kits/NAME.tcl, one file
# per kit), corner names, the shipped Liberty's header, and the checks of a
# netlist against the kit's device minima.
#
# A kit is known when kits/NAME.tcl exists; any other name is NOKIT
# ("nokit: NAME", exit 2).  Nothing here names a kit: the default kit is the
# one whose file says "default 1", the default corner is that kit's.

namespace eval cibra::kit {
    variable kits {}
    # The model library decks load ("": the kit's default); see withmodels.
    variable modelset {}
}

# The folder of the kit files.
proc cibra::kit::Dir {} {
    return [file join $::cibra::root kits]
}

# Names of the kits that have a file, sorted.
proc cibra::kit::known {} {
    return [lsort [lmap f [glob -nocomplain -directory [Dir] *.tcl] {file rootname [file tail $f]}]]
}

# The kit's facts as a dict (kits/NAME.tcl); NOKIT for a name without a file.
proc cibra::kit::facts {kit} {
    variable kits
    if {[dict exists $kits $kit]} { return [dict get $kits $kit] }
    if {$kit ni [known]} {
        cibra::report::raise NOKIT "nokit: $kit"
    }
    set d [readfile [file join [Dir] $kit.tcl] $kit]
    dict set kits $kit $d
    return $d
}

# Read and check a kit file: every fact Cibra reads is there, and the file
# names the kit it is for.
proc cibra::kit::readfile {file kit} {
    set d [cibra::spec::readdict $file]
    foreach key {name models length_unit vdd_nominal gate_current pins corners liberty stdcells magic devices} {
        if {![dict exists $d $key]} {
            cibra::report::raise BADSPEC "kit file $file has no \"$key\""
        }
    }
    foreach key {power ground outputs} {
        if {![dict exists $d pins $key]} {
            cibra::report::raise BADSPEC "kit file $file: pins has no \"$key\""
        }
    }
    # Well bias pins: both or neither (a kit whose cells tie their wells
    # inside has none).
    if {[dict exists $d pins nwell] != [dict exists $d pins pwell]} {
        cibra::report::raise BADSPEC "kit file $file: pins names one well bias pin; name both nwell and pwell or neither"
    }
    if {[dict get $d name] ne $kit} {
        cibra::report::raise BADSPEC "kit file $file names kit \"[dict get $d name]\", not $kit"
    }
    return $d
}

proc cibra::kit::check {kit} {
    facts $kit
    return $kit
}

# One fact of a kit: cibra::kit::get KIT KEY ?KEY ...?
proc cibra::kit::get {kit args} {
    set d [facts $kit]
    if {![dict exists $d {*}$args]} {
        cibra::report::raise BADSPEC "kit $kit has no fact \"[join $args .]\""
    }
    return [dict get $d {*}$args]
}

# The default kit: the one kit file that says "default 1".
proc cibra::kit::default {} {
    set found {}
    foreach k [known] {
        set d [facts $k]
        if {[dict exists $d default] && [dict get $d default]} { lappend found $k }
    }
    if {[llength $found] != 1} {
        cibra::report::raise BADSPEC "exactly one kit file must say \"default 1\"; found [llength $found] ([join $found {, }])"
    }
    return [lindex $found 0]
}

# A kit name, or the default kit for "".
proc cibra::kit::resolve {kit} {
    if {$kit eq ""} { return [default] }
    return [check $kit]
}

# A corner name, or the kit's default corner for "".
proc cibra::kit::defaultcorner {kit {corner {}}} {
    if {$corner eq ""} { return [get $kit corners default] }
    return $corner
}

proc cibra::kit::pdkroot {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# A kit path (relative to $PDK_ROOT/KIT) with @CORNER@ / @CELL@ filled.
proc cibra::kit::path {kit rel {map {}}} {
    set m {}
    dict for {k v} $map { lappend m @$k@ $v }
    return [file join [pdkroot] $kit [string map $m $rel]]
}

# The model libraries of a kit by name (kits/KIT.tcl models libraries),
# sorted.
proc cibra::kit::modelsets {kit} {
    return [lsort [dict keys [get $kit models libraries]]]
}

# The name of the model library decks load now: the one withmodels set, or
# the kit's default.
proc cibra::kit::modelset {kit} {
    variable modelset
    if {$modelset ne ""} { return $modelset }
    return [get $kit models default]
}

# Evaluate BODY in the caller with the kit's model library NAME loaded by
# every deck made inside it ("" keeps the kit's default); the library in
# use before is restored however BODY ends.  Decks carry their .lib line, so
# a run's cache key tells the libraries apart.
proc cibra::kit::withmodels {kit name body} {
    variable modelset
    if {$name ne ""} { modelcheck $kit $name }
    set saved $modelset
    set modelset $name
    set code [catch {uplevel 1 $body} result opts]
    set modelset $saved
    return -options $opts $result
}

# A model library name of the kit, checked: BADVALUE naming the kit's
# libraries for any other.
proc cibra::kit::modelcheck {kit name} {
    if {$name ni [modelsets $kit]} {
        cibra::report::raise BADVALUE "kit $kit has no model library \"$name\" (it has [join [modelsets $kit] {, }])"
    }
    return $name
}

# The model library file decks load now (modelset).  Where the kit names
# a .spiceinit, the runner is told to put it in the run folder of every deck
# that loads this library (Preload).
proc cibra::kit::models {kit} {
    set file [path $kit [get $kit models libraries [modelset $kit] library]]
    if {![file readable $file]} {
        cibra::report::raise NOFILE "model library $file is not readable"
    }
    Preload $kit $file
    return $file
}

# The kit's .spiceinit (models spiceinit: file, relative to the kit, and the
# environment it reads) as the runner takes it for decks that load the
# model library FILE; nothing for a kit with none.  PDK_ROOT is always the
# kit root Cibra reads (pdkroot).
proc cibra::kit::Preload {kit file} {
    set s [get $kit models spiceinit]
    if {![dict exists $s file]} return
    set init [path $kit [dict get $s file]]
    if {![file readable $init]} {
        cibra::report::raise NOFILE "kit $kit: .spiceinit $init is not readable"
    }
    set env [dict create PDK_ROOT [pdkroot]]
    if {[dict exists $s env]} { set env [dict merge $env [dict get $s env]] }
    cibra::runner::preload $file [cibra::deck::slurp $init] $env
}

# The deck lines that load the models for a process: .lib FILE SECTION.
proc cibra::kit::modellines {kit process} {
    set sections [get $kit models libraries [modelset $kit] sections]
    if {![dict exists $sections $process]} {
        cibra::report::raise BADCORNER "kit $kit has no model section for process \"$process\""
    }
    return ".lib [models $kit] [dict get $sections $process]"
}

# The deck line that loads the Monte Carlo section of VARIATION (process
# or mismatch) for a process letter: .lib FILE SECTION; BADCORNER where the
# library has none.
proc cibra::kit::mclines {kit process variation} {
    set mc [get $kit models montecarlo]
    set set [modelset $kit]
    if {![dict exists $mc $set $process $variation]} {
        cibra::report::raise BADCORNER "kit $kit has no Monte Carlo section of $variation variation for process \"$process\" in its $set model library"
    }
    return ".lib [models $kit] [dict get $mc $set $process $variation]"
}

# The kit's shipped standard-cell Liberty of a corner (read for its header
# and to compare, never copied from).
proc cibra::kit::shippedlib {kit corner} {
    return [path $kit [get $kit liberty shipped] [dict create CORNER $corner]]
}

proc cibra::kit::cellnetlist {kit} {
    return [path $kit [get $kit stdcells netlist]]
}

proc cibra::kit::celllayout {kit cell} {
    return [path $kit [get $kit stdcells layout] [dict create CELL $cell]]
}

# Pin roles: power ground (nwell pwell where the kit has them) -> pin
# name; outputs -> names.
proc cibra::kit::pins {kit} {
    return [get $kit pins]
}

# Whether the kit's cells have well bias pins.
proc cibra::kit::wells {kit} {
    return [dict exists [pins $kit] nwell]
}

# The supply pins of a kit with the rail each is tied to: dict pin -> vdd|0.
proc cibra::kit::supplies {kit} {
    set p [pins $kit]
    if {![wells $kit]} {
        return [dict create [dict get $p power] vdd [dict get $p ground] 0]
    }
    return [dict create [dict get $p power] vdd [dict get $p nwell] vdd \
        [dict get $p ground] 0 [dict get $p pwell] 0]
}

# The nominal supply of the kit's devices (V).
proc cibra::kit::vddnominal {kit} {
    return [get $kit vdd_nominal]
}

# Whether the kit's models carry gate current (1 or 0): a DC session then
# measures each input's current too, for the leakage's check.
proc cibra::kit::gatecurrent {kit} {
    return [expr {[get $kit gate_current] ? 1 : 0}]
}

# A length as the kit's netlists write it (length_unit) in um.
proc cibra::kit::um {kit value} {
    return [expr {$value * ([get $kit length_unit] / 1e-6)}]
}

# Parse a corner name into a dict {name process temp vdd}, checked against
# the kit's grammar and bounds and the statement's temperature bounds.
proc cibra::kit::corner {name {kit {}}} {
    set kit [resolve $kit]
    set c [get $kit corners]
    set groups [regexp -inline [dict get $c pattern] $name]
    if {![llength $groups]} {
        cibra::report::raise BADCORNER "corner \"$name\" is not [dict get $c describe]"
    }
    foreach field [dict get $c fields] value [lrange $groups 1 end] {
        set f($field) $value
    }
    set temp [expr {[scan $f(temp) %d] * ($f(neg) eq [dict get $c negative] ? -1 : 1)}]
    lassign [dict get $c temp] klo khi
    set lo [expr {max($klo, [cibra::spec::get temp_min])}]
    set hi [expr {min($khi, [cibra::spec::get temp_max])}]
    if {$temp < $lo || $temp > $hi} {
        cibra::report::raise BADTEMP "corner \"$name\": temperature $temp C lies outside $lo to $hi C"
    }
    set vdd [expr {double("[scan $f(vint) %d].$f(vfrac)")}]
    lassign [dict get $c vdd] vlo vhi
    if {$vdd < $vlo || $vdd > $vhi} {
        cibra::report::raise BADCORNER "corner \"$name\": supply $vdd V lies outside the $vlo to $vhi V the devices of kit $kit are rated for"
    }
    return [dict create name $name process $f(process) temp $temp vdd $vdd]
}



# The name of the corner of PROCESS at TEMP (C, an integer) and VDD (V, to
# the hundredth), as the kit names its corners (kits/KIT.tcl corners name),
# checked by parsing it back (corner): tt 25 0.9 -> tt_025C_0v90 where the
# kit names its corners so.
proc cibra::kit::cornername {kit process temp vdd} {
    set kit [resolve $kit]
    set n [get $kit corners name]
    lassign [dict get $n temp] pos neg
    set t [expr {$temp < 0 ? [format $neg [expr {-$temp}]] : [format $pos $temp]}]
    set hundredths [expr {round($vdd * 100)}]
    set v [format [dict get $n vdd] [expr {$hundredths / 100}] [expr {$hundredths % 100}]]
    set parts [dict create process $process temp $t vdd $v]
    set name [join [lmap part [dict get $n order] {dict get $parts $part}] [dict get $n join]]
    set c [corner $name $kit]
    if {[dict get $c process] ne $process || [dict get $c temp] != $temp || abs([dict get $c vdd] - $vdd) > 0.005} {
        cibra::report::raise BADCORNER "corner $name does not name process $process at $temp C and $vdd V"
    }
    return $name
}

# Whether the kit ships a standard-cell Liberty for a corner.
proc cibra::kit::shipped {kit corner} {
    return [file readable [shippedlib $kit $corner]]
}
