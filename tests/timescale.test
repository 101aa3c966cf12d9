# timescale.test -- the time scale of a corner (lib/set/timescale.tcl): 1
# at the kit's default corner with no run; measured at a lower supply and
# set against the committed Liberty of that supply; the SET study's times
# stretched by it (the setup's largest time step, the tp ramp, the
# struck node's run, the windows' allowance and margin, the injected
# pulses); and the windows at a lower supply against the full chain, with
# the scale and (the planted case) without it.
source [file join [file dirname [info script]] common.tcl]

runs_into [makeDirectory timescale-runs]

# FO1 tp of a cell from a committed Liberty: the mean of cell_rise and
# cell_fall at the cell's own input capacitance, each at the transition
# the same table gives there (two passes from the smallest index).
proc ::timescale_libtp {corner cell} {
    set t [cibra::methods::Tables [file join $::cibra::root liberty cibra_$corner.lib] $cell A Y]
    set c [dict get $t cap]
    set out {}
    foreach {q tr} {cell_rise rise_transition cell_fall fall_transition} {
        set slew 10e-12
        foreach pass {1 2 3} { set slew [cibra::methods::Look $t $tr $slew $c] }
        lappend out [cibra::methods::Look $t $q $slew $c]
    }
    return [expr {([lindex $out 0] + [lindex $out 1]) / 2.0}]
}

test timescale-1 {at the kit's default corner the scale is 1, and nothing runs} -body {
    set sc [cibra::chain::stagecell sky130A $::cases cibra_inv_1 tt_025C_1v80]
    set before [dict get [cibra::runner::stats] runs]
    list [cibra::timescale::of sky130A tt_025C_1v80 $sc] [expr {[dict get [cibra::runner::stats] runs] - $before}]
} -result {1.0 0}

test timescale-2 {at 1.00 V the x1 inverter's scale is its FO1 tp over the default corner's, within 15 % of the committed Liberties' ratio (catches a factor of 2)} -body {
    set sc [cibra::chain::stagecell sky130A $::cases cibra_inv_1 tt_025C_1v00]
    set ts [cibra::timescale::of sky130A tt_025C_1v00 $sc]
    set lib [expr {[timescale_libtp tt_025C_1v00 cibra_inv_1] / [timescale_libtp tt_025C_1v80 cibra_inv_1]}]
    set err [expr {abs($ts - $lib) / $lib}]
    list [expr {$ts > 2}] [expr {$err < 0.15 ? "within" : "ts $ts, Liberty $lib"}]
} -result {1 within}

# A stage cell that is never simulated (the default corner's scale needs
# no run).
proc ::fake_timescale_cell {} {
    return [dict create name inv sub {name inv pins {A Y VPWR VGND VPB VNB}} file /nonexistent/inv.sp \
        pin A out Y side {}]
}

test timescale-3 {the study's times follow the scale: the largest step, the tp ramp, the struck node's run, a window's allowance and margin} -body {
    set c [cibra::chain::make load1 [fake_timescale_cell] {} 64 0]
    set s [cibra::rounds::setupchain $c sky130A tt_025C_1v80 360e-12]
    set s2 [dict replace $s ts 3.0 tmax [expr {3.0 * [dict get $s tmax]}]]
    lassign [cibra::rounds::Ramp $s] t0 ramp width
    lassign [cibra::rounds::Ramp $s2] t02 ramp2 width2
    set lines [join [cibra::window::run [dict create chain $c geometry [dict get $s geometry] vdd 1.8 th 0.9 \
        td 200e-12 tb 360e-12 tmax 3e-12 ts 3.0 strike INV001 i0 1e-4 point i0 final 0]] \n]
    set plain [join [cibra::window::run [dict create chain $c geometry [dict get $s geometry] vdd 1.8 th 0.9 \
        td 200e-12 tb 360e-12 tmax 1e-12 strike INV001 i0 1e-4 point i0 final 0]] \n]
    regexp {w_tw = w_t\[w_n-1\] - w_t0 \+ (\S+)} $lines -> allow3
    regexp {w_tw = w_t\[w_n-1\] - w_t0 \+ (\S+)} $plain -> allow1
    regexp {w_t0 = w_t\[w_i\] - (\S+)} $lines -> margin3
    regexp {w_t0 = w_t\[w_i\] - (\S+)} $plain -> margin1
    list [dict get $s ts] [format %.3g [expr {$ramp2 / $ramp}]] [format %.3g [expr {($width2 - 200e-12 * 3) / ($width - 200e-12)}]] \
        [format %.3g [expr {([cibra::rounds::Qtstop $s2] - 200e-12) / ([cibra::rounds::Qtstop $s] - 200e-12)}]] \
        [format %.3g [expr {$allow3 / $allow1}]] [format %.3g [expr {$margin3 / $margin1}]]
} -result {1.0 3 3 3 3 3}

# A 40-stage Load3 chain at 1.00 V, input 0, one strike: in two windows
# (the scale as measured, or forced to 1) and, with the scale, as one
# full-chain transient.
proc ::timescale_setup {ts} {
    set s [cibra::rounds::setup $::cases cibra_inv_1 [dict create kit {} corner tt_025C_1v00 kind load3 odd-cell {} \
        length 40 input 0 tb [cibra::spec::get tau_beta_1]]]
    if {$ts ne ""} {
        set s [dict replace $s ts $ts tmax [expr {[cibra::spec::get set_tmax] * $ts}] label [dict get $s label]_ts$ts]
    }
    return $s
}

proc ::timescale_full {s} {
    return [dict replace $s geometry [dict create m 40 w 40 starts 0] label [dict get $s label]_full]
}

# Widths of the setups' strike, their sessions side by side.
proc ::timescale_widths {setups} {
    cibra::runner::batch [lmap x $setups {dict get [cibra::rounds::onejob $x 100e-6] job}]
    return [lmap x $setups {dict get [cibra::rounds::one $x 100e-6] widths}]
}

test timescale-4 {at 1.00 V the windows, their times stretched by the scale, equal the full 40-stage chain within 0.1 ps times the scale at every node (the pulse crossing both windows)} -body {
    set s [timescale_setup {}]
    lassign [timescale_widths [list $s [timescale_full $s]]] w f
    set ts [dict get $s ts]
    set worst 0.0
    dict for {n v} $f { set worst [expr {max($worst, abs([dict get $w $n] - $v))}] }
    list [expr {$worst < 0.1e-12 * $ts ? "within" : "worst $worst"}] [expr {[dict get $f width__INV040__i0] > 0}]
} -result {within 1}

test timescale-5 {the planted case: with the default corner's times (scale forced to 1) the study at 1.00 V fails on a value: its ramp run ends before the pulse is through the window (MEASFAIL), or its widths miss the full chain's} -body {
    set s [timescale_setup {}]
    lassign [timescale_widths [list [timescale_full $s]]] f
    set ts [dict get $s ts]
    if {[catch {timescale_widths [list [timescale_setup 1.0]]} r opts]} {
        return [lindex [dict get $opts -errorcode] 1]
    }
    lassign $r w1
    set worst 0.0
    dict for {n v} $f { set worst [expr {max($worst, abs([dict get $w1 $n] - $v))}] }
    expr {$worst > 0.1e-12 * $ts ? "MISSED" : "worst $worst"}
} -match regexp -result {^(MEASFAIL|MISSED)$}

runs_back
cleanupTests
