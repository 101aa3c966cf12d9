# window.tcl -- a long chain simulated in overlapping windows, in one
# ngspice session, in time linear in its length.
#
# A full-chain transient costs stages x time steps, and the time a pulse
# needs to cross the chain grows with its length: L^2.  A window is the
# deck of the chain's first M = W + V stages (lib/set/chain.tcl: the stage
# kinds repeat with period 2, so those M stages are the circuit of any M
# stages that start at an even node).  Window 0 is the chain's own start,
# its input held and the strike on.  Window j starts at node a (even): its
# input INV000 is driven by the waveform of node a recorded in window j-1,
# where node a had V more stages after it, so its load was the chain's.
# Each window runs only while the pulse crosses it: from just before the
# pulse reaches its input until its node W (the next window's input) is
# back at rest, with the time doubled (a count, spec window_retries) when
# it is not.  The last window ends at the chain's last node, which it loads
# as the chain does.  A pulse whose swing at a window's node W stays under
# spec window_dead x VDD is gone: later nodes get width 0.
#
# The recorded waveform becomes the next window's PWL points, compressed
# within spec window_eps volts (a PWL corner is a breakpoint: every
# recorded point would cut the time step at each), and held under ngspice's
# limit on the words of one command (spec window_pwl_max numbers).
#
# Equality with the full-chain run is a test (tests/set.test), as is the
# time step: widths move less than 0.1 ps when it is halved.

namespace eval cibra::window {}

# Window starts for a chain of length stages and windows of m stages that
# advance by w: 0, w, 2w, ... while the window ends before the chain does,
# then length - m (so the last window ends at the last node).  A window
# may start only at an even node, and must start no later than w after the
# one before (its input must lie inside that one with its V stages after).
proc cibra::window::plan {length m w} {
    if {$m >= $length} { return 0 }
    if {$w % 2 || ($length - $m) % 2} {
        cibra::report::raise INTERNAL "windows must start at even nodes: length $length, m $m, w $w"
    }
    set starts 0
    while {[lindex $starts end] + $m < $length} {
        set a [expr {[lindex $starts end] + $w}]
        if {$a + $m > $length} { set a [expr {$length - $m}] }
        lappend starts $a
    }
    return $starts
}

# The window geometry of a chain: dict m w starts.  A chain no longer than
# a window (or not periodic) is one window: the full chain.
proc cibra::window::geometry {chain} {
    set length [dict get $chain length]
    set w [cibra::spec::get window_stages]
    set v [cibra::spec::get window_lookahead]
    set m [expr {$w + $v}]
    # The last window must start at an even node: m of the chain's parity.
    if {($length - $m) % 2} { incr m }
    if {$m >= $length || ![dict get $chain periodic]} {
        return [dict create m $length w $length starts 0]
    }
    return [dict create m $m w $w starts [plan $length $m $w]]
}

# Lines run once at the head of a session that uses windows: the vectors
# that live across plots, and the nodes saved (a plot of every internal
# node of the models slows each vector lookup of the control loops).
proc cibra::window::head {m} {
    set nodes {}
    for {set k 0} {$k <= $m} {incr k} { lappend nodes [cibra::chain::node $k] }
    return [list "set numdgt=10" "save [join $nodes]" "setplot const" \
        "let w_pw = vector([cibra::spec::get window_pwl_max])" "let w_np = 0" "let w_tw = 0" \
        "let w_alive = 0" "let w_final = 0"]
}

# The lines of one windowed strike run.  r is the run dict:
#   chain geometry vdd th td tb tmax strike (the struck node, INVnnn, inside
#   window 0) i0 (an ngspice expression: a number or a vector name)
#   point (measure point of the widths, e.g. i3; empty: no widths)
#   final (1: leave the last node's extreme voltage in w_final)
#   ts (optional, 1: the corner's time scale, lib/set/timescale.tcl: the
#   stage allowance and the window margin are stretched by it)
# Widths are width__INVnnn__POINT for every node, measured in the window
# where the node lies inside (0 for a node the pulse never reaches).
proc cibra::window::run {r} {
    set chain [dict get $r chain]
    set g [dict get $r geometry]
    set m [dict get $g m]
    set w [dict get $g w]
    set starts [dict get $g starts]
    set length [dict get $chain length]
    set vdd [dict get $r vdd]
    set vin [expr {[dict get $chain input] ? $vdd : 0}]
    set tb [dict get $r tb]
    set ts [expr {[dict exists $r ts] ? [dict get $r ts] : 1.0}]
    set allow [expr {[cibra::spec::get window_stage_allow] * $ts}]
    set retries [cibra::spec::get window_retries]
    set vi0 [string tolower vi0_[dict get $r strike]]
    set last [cibra::chain::node $m]
    set restlast [cibra::chain::rest $chain $length]
    set lines [list "let w_alive = 1" "let w_np = 4" "let w_pw\[0\] = 0" "let w_pw\[1\] = [Num $vin]" \
        "let w_pw\[2\] = 1" "let w_pw\[3\] = [Num $vin]" \
        "let w_tw = [Num [expr {[dict get $r td] + [cibra::spec::get window_first_tb] * $tb + $w * $allow}]]" \
        "let w_final = [Num [expr {$restlast ? $vdd : 0}]]"]
    set done 0
    for {set j 0} {$j < [llength $starts]} {incr j} {
        set a [lindex $starts $j]
        set next [lindex $starts [expr {$j + 1}]]
        set islast [expr {$next eq ""}]
        # Nodes measured here: from the first not yet measured to the next
        # window's input (or the chain's end).
        set from [expr {$done + 1}]
        set to [expr {$islast ? $length : $next}]
        set rec [cibra::chain::node [expr {$islast ? $m : $next - $a}]]
        lappend lines "* window $j: INV[format %03d [expr {$a + 1}]]..INV[format %03d [expr {$a + $m}]], measures nodes $from..$to" \
            "if w_alive eq 1" \
            "  alter $vi0 dc = [expr {$j == 0 ? [dict get $r i0] : 0}]" \
            "  let w_pws = w_pw\[0,w_np-1\]" \
            "  alter @vdrv\[pwl\] = \[ \$&w_pws \]" \
            "  let w_try = 0" \
            "  while w_try lt $retries" \
            "    tran 1p \$&w_tw 0 [Num [dict get $r tmax]]" \
            "    let w_v = v([string tolower $rec])" \
            "    let w_n = length(w_v)" \
            "    if abs(w_v\[w_n-1\] - w_v\[0\]) lt [Num [cibra::spec::get window_rest_tol]]" \
            "      break" \
            "    end" \
            "    let w_tw = 2 * w_tw" \
            "    let w_try = w_try + 1" \
            "  end" \
            "  if w_try ge $retries" \
            "    echo CIBRA WINDOWFAIL $j [dict get $r point] node $rec not back at rest after $retries doublings of the window time" \
            "    let w_alive = 0" \
            "  end"
        if {[dict get $r point] ne ""} {
            for {set k $from} {$k <= $to} {incr k} {
                set local [cibra::chain::node [expr {$k - $a}]]
                foreach l [widthlines $local [cibra::chain::rest $chain $k] \
                        [cibra::measure::name width [cibra::chain::node $k] [dict get $r point]] \
                        [dict get $r th] [expr {$j == 0 ? [dict get $r td] : 0}]] {
                    lappend lines "  $l"
                }
            }
        }
        if {$islast && [dict get $r final]} {
            set f [expr {$restlast ? "vecmin" : "vecmax"}]
            lappend lines "  let w_final = $f\(v([string tolower $last]))"
        }
        if {!$islast} {
            lappend lines {*}[lmap l [Record $w $vdd $ts] {string cat "  " $l}]
        }
        lappend lines "  destroy all" "else"
        if {[dict get $r point] ne ""} {
            for {set k $from} {$k <= $to} {incr k} {
                set name [cibra::measure::name width [cibra::chain::node $k] [dict get $r point]]
                lappend lines "  let $name = 0" "  print $name"
            }
        } else {
            lappend lines "  let w_none = 0"
        }
        lappend lines "end"
        set done $to
    }
    return $lines
}

# After a window's tran: the next window's input is w_v (node W here).
# Gone when its swing stays under window_dead x VDD.  Otherwise its PWL
# points from window_margin before it first leaves rest by
# window_start_dev (window_margin stretched by the corner's time scale ts,
# lib/set/timescale.tcl, as the stage allowance is), compressed (swinging door: a point is kept only when
# the line from the last kept point can no longer pass within window_eps
# of every point since), and the next window's time.
proc cibra::window::Record {w vdd {ts 1.0}} {
    set eps [Num [cibra::spec::get window_eps]]
    set max [cibra::spec::get window_pwl_max]
    return [list \
        "let w_dev = abs(w_v - w_v\[0\])" \
        "if vecmax(w_dev) lt [Num [expr {[cibra::spec::get window_dead] * $vdd}]]" \
        "  let w_alive = 0" \
        "end" \
        "let w_t = time" \
        "let w_i = 0" \
        "while w_i lt w_n" \
        "  if w_dev\[w_i\] gt [Num [cibra::spec::get window_start_dev]]" \
        "    break" \
        "  end" \
        "  let w_i = w_i + 1" \
        "end" \
        "let w_t0 = w_t\[w_i\] - [Num [expr {[cibra::spec::get window_margin] * $ts}]]" \
        "while w_i gt 0" \
        "  if w_t\[w_i\] le w_t0" \
        "    break" \
        "  end" \
        "  let w_i = w_i - 1" \
        "end" \
        "let w_t0 = w_t\[w_i\]" \
        "let w_pw\[0\] = 0" \
        "let w_pw\[1\] = w_v\[w_i\]" \
        "let w_np = 2" \
        "let w_ta = w_t0" \
        "let w_va = w_v\[w_i\]" \
        "let w_smax = 1e30" \
        "let w_smin = -1e30" \
        "let w_i = w_i + 1" \
        "while w_i lt w_n" \
        "  let w_dt = w_t\[w_i\] - w_ta" \
        "  let w_s = (w_v\[w_i\] - w_va) / w_dt" \
        "  if (w_s gt w_smax) | (w_s lt w_smin)" \
        "    let w_pw\[w_np\] = w_t\[w_i-1\] - w_t0" \
        "    let w_pw\[w_np+1\] = w_v\[w_i-1\]" \
        "    let w_np = w_np + 2" \
        "    let w_ta = w_t\[w_i-1\]" \
        "    let w_va = w_v\[w_i-1\]" \
        "    let w_dt = w_t\[w_i\] - w_ta" \
        "    let w_smax = (w_v\[w_i\] + $eps - w_va) / w_dt" \
        "    let w_smin = (w_v\[w_i\] - $eps - w_va) / w_dt" \
        "  else" \
        "    let w_smax = min(w_smax, (w_v\[w_i\] + $eps - w_va) / w_dt)" \
        "    let w_smin = max(w_smin, (w_v\[w_i\] - $eps - w_va) / w_dt)" \
        "  end" \
        "  if w_np gt [expr {$max - 4}]" \
        "    echo CIBRA WINDOWFAIL pwl more than $max numbers" \
        "    let w_alive = 0" \
        "    break" \
        "  end" \
        "  let w_i = w_i + 1" \
        "end" \
        "let w_pw\[w_np\] = w_t\[w_n-1\] - w_t0" \
        "let w_pw\[w_np+1\] = w_v\[w_n-1\]" \
        "let w_np = w_np + 2" \
        "let w_tw = w_t\[w_n-1\] - w_t0 + [Num [expr {$w * [cibra::spec::get window_stage_allow] * $ts}]]"]
}

# The width of the pulse at a node (time its change exceeds VDD/2), from
# td on: a crossing measure when the node crosses th, else 0.
proc cibra::window::widthlines {node restlevel name th td} {
    if {$restlevel} {
        lassign {vecmin le fall rise} f cmp e1 e2
    } else {
        lassign {vecmax ge rise fall} f cmp e1 e2
    }
    set v v([string tolower $node])
    set th [Num $th]
    set td [Num $td]
    return [list "let w_x = ${f}($v)" "if w_x $cmp $th" \
        "  meas tran $name trig $v val=$th $e1=1 td=$td targ $v val=$th $e2=1 td=$td" \
        "else" "  let $name = 0" "  print $name" "end"]
}

# The WINDOWFAIL lines of a run's output raise RUNFAIL.
proc cibra::window::check {dir text} {
    set bad [cibra::measure::echoes $text WINDOWFAIL]
    if {[llength $bad]} {
        cibra::report::raise RUNFAIL "windowed run in $dir failed: [join [lmap b $bad {join $b}] {; }]; deck kept at [file join $dir deck.sp]"
    }
    return 1
}

proc cibra::window::Num {x} {
    return [format %.10g $x]
}
