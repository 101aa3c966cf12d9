# timescale.tcl -- how much slower a stage cell switches at a corner than
# at the kit's default corner: the factor the SET study's times that follow
# the gates' speed are stretched by at that corner.
#
# The SET study's times are of two kinds.  The strike's (tau_alpha,
# tau_beta, its delay) are physics and never move.  The rest follow the
# gates: the largest time step (spec set_tmax), the tp ramp (tp_ramp), the
# time a window allows a stage (window_stage_allow) and its margin
# (window_margin), the time a struck node is watched for its extreme
# (qcrit_tstop_tb), and the injected pulses' width, start and settling
# (kinject_wide, kinject_t0, kinject_settle).  Set at the default corner,
# they hold there; at 0.55 V a stage switches about a thousand times more
# slowly (reports/supply.md), and a window that allows 45 ps a stage ends
# before the pulse is a tenth of the way through it.
#
# The scale of a cell at a corner is measured: one ngspice session of a
# three-stage Load1 chain of the cell (decks/chain.sp), its input a
# tp_ramp step, run over spec timescale_t0 and, while the third node has
# not crossed VDD/2, over ten times as long, at most spec timescale_tries
# runs (a count).  tp is the mean of the second stage's tpLH and the third
# stage's tpHL (each driven by the chain's own edge); the scale is the
# corner's tp over the default corner's, to two significant digits, never
# under 1 (a faster corner keeps the default corner's times, which resolve
# it too).  At the default corner it is 1 without a run, so the default
# corner's decks are the same with and without it.

namespace eval cibra::timescale {
    # Scales by kit, corner and cell file and name: one measure a process.
    variable memo [dict create]
}

# The plan of one cell's session at a corner: dict job names.
proc cibra::timescale::Plan {kit corner stagecell} {
    set chain [cibra::chain::make load1 $stagecell {} 3 0]
    set vdd [dict get [cibra::kit::corner $corner $kit] vdd]
    set th [cibra::strike::num [expr {$vdd * [cibra::spec::get upset_fraction]}]]
    set ramp [cibra::spec::get tp_ramp]
    set t0 100e-12
    set lines [list "set numdgt=10" "save inv000 inv001 inv002 inv003" "setplot const" \
        "let ts_t = [cibra::strike::num [cibra::spec::get timescale_t0]]" "let ts_n = 0" \
        "alter @vdrv\[pwl\] = \[ 0 0 [cibra::strike::num $t0] 0 [cibra::strike::num [expr {$t0 + $ramp}]] [cibra::strike::num $vdd] \]" \
        "while ts_n lt [cibra::spec::get timescale_tries]" \
        "  tran 1p \$&ts_t" \
        "  let ts_v = v(inv003)" \
        "  if ts_v\[length(ts_v)-1\] lt $th" \
        "    break" \
        "  end" \
        "  let ts_t = 10 * ts_t" \
        "  let ts_n = ts_n + 1" \
        "end"]
    set names [list [cibra::measure::name tplh INV002 ts] [cibra::measure::name tphl INV003 ts]]
    lappend lines "meas tran [lindex $names 0] trig v(inv001) val=$th fall=1 targ v(inv002) val=$th rise=1" \
        "meas tran [lindex $names 1] trig v(inv002) val=$th rise=1 targ v(inv003) val=$th fall=1"
    set deck [cibra::chain::deck $kit $corner $chain 3 "time scale" {}]
    return [dict create names $names job [list timescale_[dict get $stagecell name] $deck \
        [cibra::control::script [join $lines \n]] [dict create purpose timescale kit $kit corner $corner \
        cell [dict get $stagecell name]]]]
}

# tp of a cell at a corner (s): the mean of the session's two measures.
proc cibra::timescale::Tp {kit corner stagecell} {
    set p [Plan $kit $corner $stagecell]
    lassign [cibra::runner::run {*}[dict get $p job]] dir text
    set v [cibra::measure::collect $dir $text [dict get $p names]]
    return [expr {([dict get $v [lindex [dict get $p names] 0]] + [dict get $v [lindex [dict get $p names] 1]]) / 2.0}]
}

# The scale of a stage cell (cibra::chain::stagecell) at a corner.
proc cibra::timescale::of {kit corner stagecell} {
    variable memo
    set ref [cibra::kit::defaultcorner $kit {}]
    if {$corner eq $ref} { return 1.0 }
    set key [list $kit $corner [dict get $stagecell file] [dict get $stagecell name]]
    if {![dict exists $memo $key]} {
        set r [expr {[Tp $kit $corner $stagecell] / [Tp $kit $ref $stagecell]}]
        dict set memo $key [expr {max(1.0, double([format %.2g $r]))}]
    }
    return [dict get $memo $key]
}

# The scale of several stage cells at a corner: the largest.
proc cibra::timescale::cells {kit corner stagecells} {
    return [tcl::mathfunc::max 1.0 {*}[lmap c $stagecells {of $kit $corner $c}]]
}
