# tools.tcl -- the sign-off tools (OpenSTA, Yosys) and their run folders.
#
#   tool NAME      the tool's path: NAME on PATH, or $CIBRA_NAME
#   fill NAME MAP  scripts/NAME filled with string map (cibra::deck::fill)
#   folder TAG SCRIPT FILES   a run folder TAG-KEY, KEY the sha1 of the script
#                  and of every input file; lastrun, the last one made
#   runtool DIR OUT TOOL ARGS   run TOOL in DIR, its output into DIR/OUT
#   word FILE / words FILES     file names as Tcl words for a filled script
#   plot PNG SCRIPT WHAT        gnuplot on a filled script, drawing PNG

namespace eval cibra::tools {
    variable lastrun {}
}

proc cibra::tools::tool {name} {
    set var CIBRA_[string toupper $name]
    if {[info exists ::env($var)] && $::env($var) ne ""} {
        set path $::env($var)
    } else {
        set path [auto_execok $name]
    }
    if {$path eq "" || ![file executable [lindex $path 0]]} {
        cibra::report::raise NOTOOL "$name not found (PATH or \$$var)"
    }
    return [lindex $path 0]
}

# The folder of the last tool run (for a failing test to look into).
proc cibra::tools::lastrun {} {
    variable lastrun
    return $lastrun
}

# Fill scripts/NAME (cibra::deck::fill); Yosys selections use @name, only
# upper-case placeholders are ours.
proc cibra::tools::fill {name mapping} {
    return [cibra::deck::fill $name $mapping scripts]
}

# A run folder keyed by the script text and the inputs' contents.
proc cibra::tools::folder {tag script files} {
    variable lastrun
    set sig $script
    foreach f $files {
        if {![file readable $f]} {
            cibra::report::raise NOFILE "$f is not readable"
        }
        append sig \n[file normalize $f]=[sha1::sha1 -hex [cibra::deck::slurp $f]]
    }
    set dir [file join [cibra::runner::root] $tag-[string range [sha1::sha1 -hex $sig] 0 11]]
    if {[regexp {\s} $dir]} {
        cibra::report::raise BADVALUE "run folder \"$dir\" holds white space; tool scripts cannot name it"
    }
    file mkdir $dir
    set lastrun $dir
    return $dir
}

# Run TOOL ARGS in DIR with stdout and stderr into DIR/OUT and TMPDIR=/tmp
# (abc hangs with a long TMPDIR).  Returns {exit CODE signal SIG text TEXT}.
# The output goes to OUT.PID first, then is renamed: runs of the same
# folder by two processes at once do not mix their output.
proc cibra::tools::runtool {dir out tool args} {
    set mine $out.[pid]
    set rc [catch {
        exec sh -c {cd "$1" && out=$2 && shift 2 && TMPDIR=/tmp exec "$@" > "$out" 2>&1 < /dev/null} \
            sh $dir $mine $tool {*}$args
    } msg opts]
    set code 0
    set signal {}
    if {$rc} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set code [lindex $ec 2] }
            CHILDKILLED { set signal [lindex $ec 2]; set code -1 }
            default { set code -1; set signal $msg }
        }
    }
    set file [file join $dir $mine]
    set text [expr {[file exists $file] ? [cibra::deck::slurp $file] : ""}]
    if {[file exists $file]} { file rename -force $file [file join $dir $out] }
    return [dict create exit $code signal $signal text $text]
}

# A file name as a Tcl word for a filled script.
proc cibra::tools::word {file} {
    return [list [file normalize $file]]
}

proc cibra::tools::words {files} {
    return [list [lmap f $files {file normalize $f}]]
}

# Run gnuplot on SCRIPT (a filled scripts/*.gp) that draws PNG; WHAT names
# the plot in errors: NOTOOL without gnuplot, TOOLFAIL when it fails.  The
# script is kept beside PNG only while gnuplot runs.  Returns PNG.
proc cibra::tools::plot {png script what} {
    if {[auto_execok gnuplot] eq ""} {
        cibra::report::raise NOTOOL "gnuplot is not on PATH (needed to plot $png)"
    }
    set gp [file rootname $png].gp.tmp
    cibra::deck::spit $gp $script
    if {[catch {exec gnuplot $gp 2>@1} err]} {
        file delete $gp
        cibra::report::raise TOOLFAIL "gnuplot failed on $what $png: $err"
    }
    file delete $gp
    return $png
}
