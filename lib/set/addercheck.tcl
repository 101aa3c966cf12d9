# addercheck.tcl -- the adder study's tpLH/tpHL and widths (vector 0, our
# Table 7) against an independent simulation: a fresh deck, its own ngspice
# process, the same stimuli (the toggle input ramped there and back; the
# strike of the table at inv1), every node's VDD/2 crossings taken by time
# (meas when ... cross=K) and each edge's direction from the node's own
# level at time 0, not from the study's DC levels; tp and widths computed
# here from those times.

namespace eval cibra::addercheck {}

# The fresh deck of result r's first vector: dict job names nodes i0.
proc cibra::addercheck::plan {r} {
    set s [dict get $r setup]
    set v [lindex [dict get $r vectors] 0]
    set path [dict get $s path]
    set nodes [concat [dict get [lindex [dict get $s stages] 0] from] [lmap st [dict get $s stages] {dict get $st to}]]
    set i [cibra::addermodel::tablestrike]
    set i0 [lindex [dict get $v i0s] $i]
    set vj [lindex [dict get $s vectors] 0]
    lassign [cibra::adderset::Tplines $s $vj 0] tl
    set th [cibra::strike::num [dict get $s th]]
    set names {}
    # The tp run's stimulus (Tplines' first three lines), its own measures.
    set lines [concat [list "set numdgt=10"] [cibra::adderset::Levels $s [dict get $vj vector]] [lrange $tl 0 2]]
    foreach run {tp set} {
        if {$run eq "set"} {
            lappend lines "alter [cibra::adderset::Vi0 $s [lindex $path 0]] dc = [cibra::strike::num $i0]" \
                {*}[cibra::adderset::Tran $s path]
        }
        foreach n $nodes {
            set name [cibra::measure::name level $n ${run}_t0]
            lappend names $name
            lappend lines "meas tran $name find v([cibra::adderset::Node $s $n]) at=0"
            foreach k {1 2} {
                set name [cibra::measure::name cross $n ${run}_$k]
                lappend names $name
                lappend lines "meas tran $name when v([cibra::adderset::Node $s $n])=$th cross=$k"
            }
        }
        lappend lines "destroy all"
        if {$run eq "tp"} { lappend lines [lindex $tl end] }
    }
    set job [list [cibra::adderset::Tag $s check] \
        [cibra::adderset::Deck $s "independent check of tp and widths" [list [lindex $path 0]] [dict get $vj rest]] \
        [cibra::control::script [join $lines \n]] [cibra::adderset::conditions $s check]]
    return [dict create job $job names $names nodes $nodes i0 $i0]
}

# The fresh deck's values: dict tps (TO -> {tplh tphl}) widths (NET -> s).
proc cibra::addercheck::collect {r plan dir text} {
    set s [dict get $r setup]
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set th [dict get $s th]
    set tps [dict create]
    foreach st [dict get $s stages] {
        set a [dict get $st from]
        set b [dict get $st to]
        # The output's first crossing falls when it starts above VDD/2.
        set high [expr {[dict get $v [cibra::measure::name level $b tp_t0]] > $th}]
        foreach k {1 2} {
            set d [expr {[dict get $v [cibra::measure::name cross $b tp_$k]] - [dict get $v [cibra::measure::name cross $a tp_$k]]}]
            set falls [expr {$high == ($k == 1)}]
            dict set tps $b [expr {$falls ? "tphl" : "tplh"}] $d
        }
    }
    set widths [dict create]
    foreach n [dict get $plan nodes] {
        dict set widths $n [expr {[dict get $v [cibra::measure::name cross $n set_2]] - [dict get $v [cibra::measure::name cross $n set_1]]}]
    }
    return [dict create tps $tps widths $widths dir $dir]
}

# Judge the study's Table 7 (vector 0) against the check: every tpLH, tpHL
# and width within the limit tol.  Returns dict verdict checked misses
# (a list of "WHAT: study X ps, check Y ps").
proc cibra::addercheck::judge {r check} {
    set verdicts {}
    set misses {}
    foreach row [dict get [lindex [dict get $r vectors] 0] table] {
        set n [dict get $row node]
        set pairs [list width [dict get $row sim] [dict get $check widths $n]]
        if {[dict get $row tplh] ne ""} {
            lappend pairs tplh [dict get $row tplh] [dict get $check tps $n tplh] tphl [dict get $row tphl] [dict get $check tps $n tphl]
        }
        foreach {q got want} $pairs {
            set c [cibra::gate::within $got $want tol]
            lappend verdicts [dict get $c verdict]
            if {[dict get $c verdict] ne "PASS"} {
                lappend misses [format "%s %s: study %.2f ps, check %.2f ps" $q $n [expr {$got * 1e12}] [expr {$want * 1e12}]]
            }
        }
    }
    return [dict create verdict [cibra::gate::all $verdicts] checked [llength $verdicts] misses $misses]
}
