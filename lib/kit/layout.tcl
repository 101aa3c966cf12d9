# layout.tcl -- the kit cell from its layout: Magic extraction, an LVS-like
# sanity check of the extracted netlist against the kit's plain netlist, and
# the cell's area from the layout's bounding box.
#
# Extraction runs Magic (scripts/extract.tcl) in a folder under the run root
# (cibra::runner::root) named extract_CELL-KEY, KEY from the sha1 of the
# .mag text and the script text: a folder holding a checked netlist is a
# cache hit.  The .mag is copied there first; nothing is ever written into
# $PDK_ROOT.  Netlist values are in um (ext2spice scale off), as the kit's
# model library expects (.option scale=1u).  Magic's netlist is
# CELL.pex.spice; CELL.stress.spice beside it is the same with the layout
# stress terms sa= sb= on every transistor card (lib/kit/stress.tcl), made
# afresh from the folder's .mag and .ext on every call (cheap Tcl, never
# taken from the cache).

package require sha1

namespace eval cibra::layout {}



proc cibra::layout::magicrc {kit} {
    return [cibra::kit::path $kit [cibra::kit::get $kit magic rc]]
}

proc cibra::layout::script {} {
    return [file join $::cibra::root scripts extract.tcl]
}

# Extract the kit cell's netlist from its layout with Magic; returns the
# path of the netlist, checked against the kit's plain netlist (check).
# OUTDIR "" is a cached folder under the run root.  FORM stressed (the
# default) is OUTDIR/CELL.stress.spice, with sa= sb= on every transistor
# card; magic is Magic's own OUTDIR/CELL.pex.spice, without them.
proc cibra::layout::extract {kit cell {outdir {}} {form stressed}} {
    if {$form ni {stressed magic}} {
        cibra::report::raise BADVALUE "extraction form \"$form\" is neither stressed nor magic"
    }
    set pex [Magic $kit $cell $outdir]
    if {$form eq "magic"} { return $pex }
    set dir [file dirname $pex]
    set text [cibra::stress::annotate $pex $cell [cibra::stress::measure $pex $cell [file join $dir $cell.mag] [file join $dir $cell.ext] \
        [cibra::mag::lambda $kit] [cibra::kit::get $kit magic od]]]
    set out [file join $dir $cell.stress.spice]
    if {![file exists $out] || [cibra::deck::slurp $out] ne $text} {
        # Written aside and renamed: a reader never sees half a netlist.
        set tmp $out.[pid]
        cibra::deck::spit $tmp $text
        file rename -force $tmp $out
    }
    check $out [cibra::kit::cellnetlist $kit] $cell
    return $out
}

# Magic's run (cached): the path of OUTDIR/CELL.pex.spice, checked.
proc cibra::layout::Magic {kit cell outdir} {
    set mag [cibra::kit::celllayout $kit $cell]
    if {![file readable $mag]} {
        cibra::report::raise NOCELL "no layout of $cell in kit $kit ($mag)"
    }
    set rc [magicrc $kit]
    set magtext [cibra::deck::slurp $mag]
    set scripttext [cibra::deck::slurp [script]]
    set key [string range [sha1::sha1 -hex "$magtext\n----\n$scripttext"] 0 11]
    if {$outdir eq ""} {
        set outdir [file join [cibra::runner::root] extract_$cell-$key]
    }
    set outdir [file normalize $outdir]
    set netlist [file join $outdir $cell.pex.spice]
    set stamp [file join $outdir extract.key]
    set reference [cibra::kit::cellnetlist $kit]
    if {[file exists $stamp] && [file exists $netlist] && [string trim [cibra::deck::slurp $stamp]] eq $key} {
        check $netlist $reference $cell
        return $netlist
    }
    if {[auto_execok magic] eq ""} {
        cibra::report::raise NOTOOL "magic is not on PATH (needed to extract $cell from its layout)"
    }
    file mkdir $outdir
    file delete $stamp $netlist [file join $outdir $cell.ext]
    file copy -force $mag [file join $outdir $cell.mag]
    set log [file join $outdir magic.out]
    # Magic prints harmless RLIMIT_NOFILE warnings; its exit status and the
    # netlist it leaves are what count.
    if {[catch {
        exec sh -c {cd "$1" && CELL="$2" OUTDIR="$1" exec magic -dnull -noconsole -rcfile "$3" "$4" </dev/null >magic.out 2>&1} \
            sh $outdir $cell $rc [script]
    } err]} {
        cibra::report::raise TOOLFAIL "magic failed extracting $cell in $outdir: $err; last lines: [Tail $log]"
    }
    if {![file exists $netlist]} {
        cibra::report::raise TOOLFAIL "magic wrote no netlist $netlist; last lines: [Tail $log]"
    }
    check $netlist $reference $cell
    cibra::deck::spit $stamp $key\n
    return $netlist
}

proc cibra::layout::Tail {file} {
    if {![file exists $file]} { return "(no log)" }
    set lines [split [string trim [cibra::deck::slurp $file]] \n]
    return [join [lrange $lines end-4 end] " | "]
}

# The devices and capacitors of a subcircuit:
#   dict pins {...} devices {list of {name model nets{d g s b} w l m}}
#        caps {list of {name a b value}} ctotal F
# Devices are X or M cards; w and l as written (um under the kit's scale).
proc cibra::layout::contents {file cell} {
    set sub [cibra::deck::subckt $file $cell]
    set devices [cibra::deck::devices $sub]
    foreach d $devices {
        foreach k {w l} {
            if {![string is double -strict [dict get $d $k]]} {
                cibra::report::raise BADNETLIST "$file: device [dict get $d name] of $cell has $k \"[dict get $d $k]\", not a number"
            }
        }
    }
    set caps {}
    set ctotal 0.0
    foreach line [split [dict get $sub text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} continue
        if {[llength $words] < 4} {
            cibra::report::raise BADNETLIST "$file: capacitor [lindex $words 0] of $cell lacks a value"
        }
        set v [cibra::deck::number [lindex $words 3]]
        lappend caps [dict create name [lindex $words 0] a [lindex $words 1] b [lindex $words 2] value $v]
        set ctotal [expr {$ctotal + $v}]
    }
    return [dict create pins [dict get $sub pins] devices $devices caps $caps ctotal $ctotal]
}

# The signature of a device for comparison: model, W, L, gate, the
# unordered drain/source pair and bulk, with internal nets written "~"
# (their names differ between netlists).  One entry per multiplier.
proc cibra::layout::Signatures {contents} {
    set pins [dict get $contents pins]
    set out {}
    foreach d [dict get $contents devices] {
        set nets {}
        foreach n [dict get $d nets] {
            lappend nets [expr {$n in $pins ? $n : "~"}]
        }
        lassign $nets dn gn sn bn
        set sig [list [dict get $d model] [format %.4f [dict get $d w]] [format %.4f [dict get $d l]] \
            g=$gn sd=[join [lsort [list $dn $sn]] ,] b=$bn]
        for {set i 0} {$i < [dict get $d m]} {incr i} { lappend out $sig }
    }
    return [lsort $out]
}

# LVS-like check: NETLIST's subcircuit CELL has the same pins and the same
# devices (count, model, W, L, pin connections) as the one in REFERENCE.
# Returns the extracted contents with the device count; BADNETLIST otherwise.
proc cibra::layout::check {netlist reference cell} {
    set ours [contents $netlist $cell]
    set ref [contents $reference $cell]
    set a [lsort [dict get $ours pins]]
    set b [lsort [dict get $ref pins]]
    if {$a ne $b} {
        cibra::report::raise BADNETLIST "$netlist: $cell has pins {$a}, the kit netlist {$b}"
    }
    set sa [Signatures $ours]
    set sb [Signatures $ref]
    if {[llength $sa] != [llength $sb]} {
        cibra::report::raise BADNETLIST "$netlist: $cell has [llength $sa] devices, the kit netlist [llength $sb]"
    }
    foreach x $sa y $sb {
        if {$x ne $y} {
            cibra::report::raise BADNETLIST "$netlist: $cell device {$x} differs from the kit netlist's {$y}"
        }
    }
    dict set ours count [llength $sa]
    return $ours
}


# The cell's area in um^2 from its layout: the FIXED_BBOX property, or else
# the bounding box of its boundary layer.
proc cibra::layout::area {kit cell} {
    set mag [cibra::kit::celllayout $kit $cell]
    if {![file readable $mag]} {
        cibra::report::raise NOCELL "no layout of $cell in kit $kit ($mag)"
    }
    return [Area [cibra::deck::slurp $mag] [cibra::mag::lambda $kit] $mag]
}

# Area of .mag TEXT, LAMBDA um per lambda.
proc cibra::layout::Area {text lambda {what layout}} {
    set unit [cibra::mag::unit $text $lambda]
    if {[regexp -line {^string\s+FIXED_BBOX\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(-?[0-9]+)\s+(-?[0-9]+)} $text -> x0 y0 x1 y1]} {
        set box [list $x0 $y0 $x1 $y1]
    } else {
        set rects [cibra::mag::rects $text]
        if {![dict exists $rects boundary]} {
            cibra::report::raise BADLAYOUT "$what has neither a FIXED_BBOX property nor a boundary"
        }
        set box [cibra::mag::box [dict get $rects boundary]]
    }
    lassign $box x0 y0 x1 y1
    set a [expr {($x1 - $x0) * $unit * ($y1 - $y0) * $unit}]
    if {$a <= 0} {
        cibra::report::raise BADLAYOUT "$what: bounding box {$box} has no area"
    }
    return $a
}

# The netlist of a kit cell by source: plain (the kit's SPICE netlist),
# extracted (Magic, from the layout, with the layout stress terms) or magic
# (Magic's netlist as it writes it, without them).
proc cibra::layout::netlist {kit cell source} {
    switch -- $source {
        plain { return [cibra::kit::cellnetlist $kit] }
        extracted {
            if {[cibra::kit::get $kit stdcells layout] eq ""} {
                cibra::report::raise BADVALUE "kit $kit ships no layout of its cells: no extracted netlist (use plain)"
            }
            return [extract $kit $cell]
        }
        magic { return [extract $kit $cell {} magic] }
        default { cibra::report::raise BADVALUE "netlist source \"$source\" is not plain, extracted or magic" }
    }
}

# The layout stress terms of a kit cell: one dict per transistor card of
# its extracted netlist, in card order, {name model gate w l sa sb x y}:
# gate its gate net, the rest in um (x y: the lower left corner of the
# finger's gate).
proc cibra::layout::stress {kit cell} {
    set pex [extract $kit $cell {} magic]
    set dir [file dirname $pex]
    return [cibra::stress::measure $pex $cell [file join $dir $cell.mag] [file join $dir $cell.ext] \
        [cibra::mag::lambda $kit] [cibra::kit::get $kit magic od]]
}
