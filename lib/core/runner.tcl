# runner.tcl -- runs ngspice sessions, one run folder each.
#
# A run folder holds its inputs: deck.sp (netlist), control.sp (the control
# script), conditions.dict (the run's conditions), limits.sp (the runner's
# count limit, ngspice's "stop after" on every analysis), and its results:
# ngspice.out and ngspice.sum, the length and CRC-32 of ngspice.out written
# when the run ended.  Its name is TAG-KEY, KEY the sha1 of deck, control,
# model library text and limits: a folder whose output holds the sentinel
# and matches its digest is a cache hit; any other is run again.  A deck
# that loads a model library some kit reads through a .spiceinit (preload)
# gets that file in its folder, and the file and the environment it reads
# in its key; a deck without one has the key it always had.  A run
# whose output lacks the sentinel line keeps its deck and raises RUNFAIL; a
# run stopped by the limit is RUNFAIL, a DC point not found NOCONV.
#
# Runs on one folder at once (two processes on one CIBRA_RUNS) never share
# a file being written: inputs and digest are written to a file of the
# process's own and renamed, ngspice writes ngspice.out.PID and the finished
# output is renamed onto ngspice.out, so a reader sees a whole output or
# none.  A file NAME.PID of a process no longer alive is debris and deleted.
#
# Independent runs go side by side through xargs -P (no scheduler of ours).
# xargs and every ngspice get the parent-death signal KILL (setpriv): they
# end with the Tcl process that started them, however it ends.

package require sha1

namespace eval cibra::runner {
    variable sentinel CIBRA_END
    variable modelsig {}
    # Model library path -> {text T env E}: the .spiceinit ngspice needs for
    # decks that load it, and the environment that file reads.
    variable preloads {}
    # Run folder -> environment of its .spiceinit, for execute.
    variable runenv {}
    variable stats [dict create runs 0 cached 0 analysis 0.0]
    # Folders run by this process: only their analysis time is counted.
    variable ranhere [dict create]
    # Folders run by this process (kept), and those run again because a
    # measure was missing from their cached output.
    variable fresh [dict create]
    variable reran [dict create]
}

proc cibra::runner::root {} {
    if {[info exists ::env(CIBRA_RUNS)] && $::env(CIBRA_RUNS) ne ""} {
        set dir $::env(CIBRA_RUNS)
    } else {
        set dir [file join $::cibra::root runs]
    }
    file mkdir $dir
    return [file normalize $dir]
}

proc cibra::runner::jobs {} {
    if {[info exists ::env(CIBRA_JOBS)] && [string is integer -strict $::env(CIBRA_JOBS)] && $::env(CIBRA_JOBS) > 0} {
        return $::env(CIBRA_JOBS)
    }
    if {[catch {exec nproc} n]} { return 2 }
    return $n
}

# Signature of every model file a deck loads (.lib/.include paths in it).
proc cibra::runner::ModelSig {deck} {
    variable modelsig
    set sig {}
    foreach {-> path} [regexp -all -inline -line {^\s*\.(?:lib|include|inc)\s+"?([^\s"]+)} $deck] {
        if {![dict exists $modelsig $path]} {
            if {[file readable $path]} {
                set fh [open $path]
                fconfigure $fh -translation binary
                dict set modelsig $path [sha1::sha1 -hex [read $fh]]
                close $fh
            } else {
                dict set modelsig $path missing
            }
        }
        append sig $path=[dict get $modelsig $path]\n
    }
    return $sig
}

# Register the .spiceinit (text) and its environment (dict) that decks
# loading the model library PATH need.
proc cibra::runner::preload {path text env} {
    variable preloads
    dict set preloads $path [dict create text $text env $env]
}

# The .spiceinit of a deck: {text T env E} of the first model library it
# loads that has one; {} when none has.
proc cibra::runner::Preload {deck} {
    variable preloads
    foreach {-> path} [regexp -all -inline -line {^\s*\.(?:lib|include|inc)\s+"?([^\s"]+)} $deck] {
        if {[dict exists $preloads $path]} { return [dict get $preloads $path] }
    }
    return {}
}

# The limits are in the key: a run stopped by a lower limit is never taken
# for one under a higher.  So are a .spiceinit and its environment, where
# the deck has one.
proc cibra::runner::key {deck control} {
    set text "$deck\n----\n$control\n----\n[ModelSig $deck]\n----\n[Limits]"
    set pre [Preload $deck]
    if {[llength $pre]} {
        append text "\n----\n[dict get $pre text]\n----\n[lsort -stride 2 [dict get $pre env]]"
    }
    return [string range [sha1::sha1 -hex $text] 0 11]
}

# Write a file whole or not at all: to NAME.PID, then renamed onto NAME.
proc cibra::runner::Put {file text} {
    set tmp $file.[pid]
    set fh [open $tmp w]
    puts -nonewline $fh $text
    close $fh
    file rename -force $tmp $file
}

# The runner's limit, read before the control script: every analysis stops
# after spec run_points_max points (ngspice prints "condition met").
proc cibra::runner::Limits {} {
    return ".control\nstop after [cibra::spec::get run_points_max]\n.endc\n"
}

# Write the run folder; returns its path.  conditions is a dict.
proc cibra::runner::prepare {tag deck control conditions} {
    variable sentinel
    if {![regexp {^[A-Za-z0-9_.-]+$} $tag]} {
        cibra::report::raise BADVALUE "run tag \"$tag\" may hold only letters, digits, _ . -"
    }
    if {[string first "echo $sentinel" $control] < 0} {
        cibra::report::raise RUNFAIL "control script for $tag does not echo the sentinel $sentinel"
    }
    set dir [file join [root] $tag-[key $deck $control]]
    file mkdir $dir
    set files [list deck.sp $deck control.sp $control conditions.dict $conditions limits.sp [Limits]]
    set pre [Preload $deck]
    if {[llength $pre]} {
        lappend files .spiceinit [dict get $pre text]
        variable runenv
        dict set runenv $dir [dict get $pre env]
    }
    foreach {name text} $files {
        Put [file join $dir $name] $text
    }
    return $dir
}

# Length and CRC-32 of a file's bytes; {} when it does not exist.
proc cibra::runner::Digest {file} {
    if {![file isfile $file]} { return {} }
    set fh [open $file rb]
    set bytes [read $fh]
    close $fh
    return "[string length $bytes] [zlib crc32 $bytes]"
}

proc cibra::runner::Text {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    return $text
}

# A run is done when its output holds the sentinel and matches the digest
# written when the run ended.
proc cibra::runner::Done {dir} {
    variable sentinel
    set out [file join $dir ngspice.out]
    set sum [file join $dir ngspice.sum]
    if {![file isfile $sum]} { return 0 }
    set digest [Digest $out]
    if {$digest eq "" || $digest ne [string trim [Text $sum]]} { return 0 }
    return [regexp -line "^$sentinel\$" [Text $out]]
}

# Files NAME.PID left in dir by a process no longer alive (pattern: the
# names looked at).
proc cibra::runner::Debris {dir {pattern {*.[0-9]*}}} {
    foreach f [glob -nocomplain -directory $dir -types f $pattern] {
        if {[regexp {\.([0-9]+)$} $f -> p] && $p != [pid] && ![file exists /proc/$p]} {
            file delete $f
        }
    }
}

# The finished output of this process, ngspice.out.PID, with its digest
# first, renamed onto ngspice.out.
proc cibra::runner::Finish {dir} {
    set tmp [file join $dir ngspice.out.[pid]]
    if {![file exists $tmp]} return
    Put [file join $dir ngspice.sum] [Digest $tmp]\n
    file rename -force $tmp [file join $dir ngspice.out]
}

# The words that start a program with the parent-death signal KILL (it
# ends when the process that started it ends), where setpriv exists.
proc cibra::runner::Leash {} {
    if {[auto_execok setpriv] eq ""} { return {} }
    return {setpriv --pdeathsig KILL}
}

# The words that make a program's stdout line-buffered, where stdbuf
# exists: ngspice's stdout (the printed measures) and stderr (its notes)
# share ngspice.out, and a note written while stdout sat in a block buffer
# landed inside a measure's line (measured: "Note: Starting dynamic gmin
# stepping" in the middle of a width's print on an sg13g2 chain window).
proc cibra::runner::Linebuf {} {
    if {[auto_execok stdbuf] eq ""} { return {} }
    return {stdbuf -oL}
}

# The command xargs runs in a folder: ngspice, leashed, line-buffered,
# writing ngspice.out.PID.
proc cibra::runner::Command {} {
    set leash [concat [Leash] [Linebuf]]
    if {[llength $leash]} { append leash " " }
    return [list sh -c "cd \"\$1\" && exec ${leash}ngspice -b deck.sp limits.sp control.sp > \"\$2\" 2>&1 < /dev/null" \
        sh @ ngspice.out.[pid]]
}

# Run every folder not yet done (with force, every folder), up to [jobs]
# at once.
proc cibra::runner::execute {dirs {force 0}} {
    variable stats
    set todo {}
    foreach dir $dirs {
        if {!$force && [Done $dir]} {
            dict incr stats cached
        } else {
            Debris $dir
            lappend todo $dir
        }
    }
    if {[llength $todo]} {
        Debris [root] {.todo.[0-9]*}
        set saved [Setenv [Env $todo]]
        # xargs runs each: cd DIR && ngspice -b deck.sp limits.sp control.sp > ngspice.out.PID
        catch {
            exec {*}[Leash] xargs -d \n -P [jobs] -I@ {*}[Command] << [join $todo \n] 2>@1
        }
        Restore $saved
        variable ranhere
        variable fresh
        foreach dir $todo {
            Finish $dir
            dict set ranhere $dir 1
            dict set fresh $dir 1
        }
        dict incr stats runs [llength $todo]
    }
    return $dirs
}

# The environment the .spiceinit files of the folders dirs read, as one
# dict; BADVALUE where two folders need a variable set apart.
proc cibra::runner::Env {dirs} {
    variable runenv
    set env [dict create]
    foreach dir $dirs {
        if {![dict exists $runenv $dir]} continue
        dict for {k v} [dict get $runenv $dir] {
            if {[dict exists $env $k] && [dict get $env $k] ne $v} {
                cibra::report::raise BADVALUE "runs of one batch need $k set to both [dict get $env $k] and $v"
            }
            dict set env $k $v
        }
    }
    return $env
}

# Set the environment variables of env (a dict); returns what they were
# (variable -> {1 VALUE} or {0}), for Restore.
proc cibra::runner::Setenv {env} {
    set saved [dict create]
    dict for {k v} $env {
        dict set saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : 0}]
        set ::env($k) $v
    }
    return $saved
}

proc cibra::runner::Restore {saved} {
    dict for {k was} $saved {
        if {[lindex $was 0]} { set ::env($k) [lindex $was 1] } else { unset -nocomplain ::env($k) }
    }
}

# What ngspice printed when a run failed though it reached its end: a count
# limit passed (RUNFAIL) or a DC point that did not converge (NOCONV, naming
# the node ngspice names).
proc cibra::runner::Faults {dir text} {
    set deck [file join $dir deck.sp]
    if {[regexp -line {condition met: stop\s+after\s+([0-9]+)} $text -> n]} {
        cibra::report::raise RUNFAIL "ngspice run of $deck stopped after $n time points of one analysis (spec run_points_max): it never settles; deck kept"
    }
    if {[regexp -line {^\s*(op|dc) simulation\(s\) aborted} $text -> kind]} {
        set node {}
        regexp {trouble with node "([^"]+)"} $text -> node
        set said [lmap p {{gmin stepping failed} {source stepping failed} {Transient op failed}} {
            if {[string first $p $text] < 0} continue
            set p
        }]
        cibra::report::raise NOCONV "DC point ($kind) did not converge at node \"$node\" in $deck (ngspice: [join [concat $said [list "$kind simulation(s) aborted"]] {; }])"
    }
}

# The output text of a finished run; RUNFAIL where the sentinel is missing.
proc cibra::runner::output {dir} {
    variable stats
    set out [file join $dir ngspice.out]
    if {![Done $dir]} {
        set tail {}
        if {[file exists $out]} {
            set lines [split [string trim [Text $out]] \n]
            set tail [join [lrange $lines end-4 end] " | "]
        }
        cibra::report::raise RUNFAIL "ngspice run did not reach its end; deck kept at [file join $dir deck.sp]; last lines: $tail"
    }
    set text [Text $out]
    Faults $dir $text
    variable ranhere
    if {[dict exists $ranhere $dir]} {
        # rusage time is cumulative: the last line is the session's total.
        foreach {-> t} [regexp -all -inline -line {^Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {}
        if {[info exists t]} { dict set stats analysis [expr {[dict get $stats analysis] + $t}] }
        dict unset ranhere $dir
    }
    return $text
}

# The output of a run folder whose output lacks a measure: a folder taken
# from the cache is run again, once in a process; the output text after.
proc cibra::runner::recheck {dir} {
    variable fresh
    variable reran
    if {![dict exists $fresh $dir] && ![dict exists $reran $dir]} {
        dict set reran $dir 1
        execute [list $dir] 1
    }
    return [output $dir]
}

# 1 when dir was run again by recheck in this process.
proc cibra::runner::reran {dir} {
    variable reran
    return [dict exists $reran $dir]
}

# Run one job: tag deck control conditions -> output text.
proc cibra::runner::run {tag deck control conditions} {
    set dir [prepare $tag $deck $control $conditions]
    execute [list $dir]
    return [list $dir [output $dir]]
}

# Run jobs side by side: a list of {tag deck control conditions}.
# Returns a list of {dir output} in the same order.  The first failed run
# raises, after all have run.
proc cibra::runner::batch {jobs} {
    set dirs {}
    foreach job $jobs {
        lassign $job tag deck control conditions
        lappend dirs [prepare $tag $deck $control $conditions]
    }
    execute $dirs
    set result {}
    foreach dir $dirs {
        lappend result [list $dir [output $dir]]
    }
    return $result
}

proc cibra::runner::stats {} {
    variable stats
    return $stats
}
