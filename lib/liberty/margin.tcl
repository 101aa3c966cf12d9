# margin.tcl -- a cell's DC noise margins from its voltage transfer curves.
#
# Each input of a cell is swept by a DC sweep from 0 to VDD with the other
# inputs at each of their settings; the curve's gain is |dVout/dVin|.  The
# two unity-gain points of a curve that steers its output (spec
# noise_margin) are VIL (the lower) and VIH (the upper), the output levels
# there VOH and VOL (an inverting arc: the output is high at VIL; a
# non-inverting one: low).  NMH = VOH - VIH, NML = VIL - VOL, and an arc's
# margin is the smaller.  A curve whose gain never reaches 1 regenerates no
# level: its margin is 0.  Which curves steer an output is the truth
# table's (cibra::logic::sensitising): the others are swept but not read.
# A cell works at a supply where its worst margin is at least
# supply_margin_min of VDD; below, a request is refused (LOWSUPPLY).

namespace eval cibra::margin {
    namespace import ::cibra::deck::num
}

# The settings of a cell's curves: one per input, output and combination k
# of the other inputs (the input's own bit 0), as {pin out k}.
proc cibra::margin::Curves {inputs outputs} {
    set out {}
    set n [llength $inputs]
    set i 0
    foreach pin $inputs {
        for {set k 0} {$k < (1 << $n)} {incr k} {
            if {($k >> $i) & 1} continue
            foreach o $outputs { lappend out [list $pin $o $k] }
        }
        incr i
    }
    return $out
}

# The control lines of every curve of a cell at supply vdd, in a session on
# its deck (decks/cell.sp, the output open): measure names
# gain_peak, vtc_lo, vtc_hi (the unity-gain inputs), vtc_out_lo,
# vtc_out_hi (the output there) __PIN_to_OUT__{tag}cK.  A curve whose gain
# stays under 1 has no unity-gain points: ngspice reports those measures
# out of interval and prints no value.
proc cibra::margin::control {inputs outputs vdd {tag {}}} {
    set step [num [expr {$vdd / [cibra::spec::get vtc_points]}]]
    set lines {}
    foreach o $outputs {
        lappend lines "alter [cibra::deck::net rf $o] = [num [cibra::spec::get dc_open]]"
    }
    foreach c [Curves $inputs $outputs] {
        lassign $c pin o k
        set i 0
        foreach p $inputs {
            if {$p ne $pin} {
                lappend lines "alter [cibra::deck::net src $p] dc = [num [expr {(($k >> $i) & 1) ? $vdd : 0}]]"
            }
            incr i
        }
        set where ${pin}_to_$o
        set point ${tag}c$k
        set out v([cibra::deck::net out $o])
        lappend lines "dc [cibra::deck::net src $pin] 0 [num $vdd] $step" \
            "let vtc_gain = abs(deriv($out))" \
            "meas dc [cibra::measure::name gain_peak $where $point] max vtc_gain" \
            "meas dc [cibra::measure::name vtc_lo $where $point] when vtc_gain=1 cross=1" \
            "meas dc [cibra::measure::name vtc_hi $where $point] when vtc_gain=1 cross=last" \
            "meas dc [cibra::measure::name vtc_out_lo $where $point] find $out when vtc_gain=1 cross=1" \
            "meas dc [cibra::measure::name vtc_out_hi $where $point] find $out when vtc_gain=1 cross=last"
    }
    return [join $lines \n]
}

# The measure names every curve prints (the gain peak); the unity-gain
# points are read where they are printed.
proc cibra::margin::names {inputs outputs {tag {}}} {
    return [lmap c [Curves $inputs $outputs] {
        lassign $c pin o k
        cibra::measure::name gain_peak ${pin}_to_$o ${tag}c$k
    }]
}

# The margins of a cell at supply vdd from its session's output: for every
# setting where an input steers an output (table: the truth table), a dict
# {from to sides sense gain vil vih voh vol nmh nml margin} (V; vil .. vol
# empty and the margins 0 where the gain stays under 1).  values: the
# printed measures (cibra::measure::parse), required: the gain peaks
# (cibra::measure::collect).
proc cibra::margin::collect {values required table inputs outputs vdd {tag {}}} {
    set out {}
    dict for {o pins} [cibra::logic::sensitising $table $inputs $outputs] {
        dict for {pin settings} $pins {
            foreach s $settings {
                lassign $s sides sense
                set k 0
                set i 0
                foreach p $inputs {
                    if {$p ne $pin && [dict get $sides $p]} { incr k [expr {1 << $i}] }
                    incr i
                }
                set where ${pin}_to_$o
                set point ${tag}c$k
                set m [dict create from $pin to $o sides $sides sense $sense \
                    gain [dict get $required [cibra::measure::name gain_peak $where $point]]]
                set got {}
                foreach q {vtc_lo vtc_hi vtc_out_lo vtc_out_hi} {
                    set key [string tolower [cibra::measure::name $q $where $point]]
                    lappend got [expr {[dict exists $values $key] ? [dict get $values $key] : ""}]
                }
                lappend out [Judge $m $sense {*}$got]
            }
        }
    }
    return $out
}

# One curve's margins from its unity-gain points (lo, hi) and the output
# there (ylo, yhi): empty where the gain never reached 1.
proc cibra::margin::Judge {m sense lo hi ylo yhi} {
    if {$lo eq "" || $hi eq "" || $ylo eq "" || $yhi eq "" || [dict get $m gain] < 1} {
        return [dict merge $m [dict create vil {} vih {} voh {} vol {} nmh 0.0 nml 0.0 margin 0.0]]
    }
    if {$sense eq "negative_unate"} {
        set voh $ylo; set vol $yhi
    } else {
        set vol $ylo; set voh $yhi
    }
    set nmh [expr {$voh - $hi}]
    set nml [expr {$lo - $vol}]
    return [dict merge $m [dict create vil $lo vih $hi voh $voh vol $vol nmh $nmh nml $nml \
        margin [expr {min($nmh, $nml)}]]]
}

# The worst of a cell's margins (the dict of its smallest margin).
proc cibra::margin::worst {margins} {
    set w {}
    foreach m $margins {
        if {$w eq "" || [dict get $m margin] < [dict get $w margin]} { set w $m }
    }
    return $w
}

# The words of a margin: "A -> Y (B=1): NMH 0.012 V, NML 0.2 V, gain 9.1".
proc cibra::margin::text {m} {
    set sides [join [lmap {p v} [dict get $m sides] {string cat $p = $v}] {, }]
    set s "[dict get $m from] -> [dict get $m to][expr {$sides eq "" ? "" : " ($sides)"}]"
    if {[dict get $m vil] eq ""} {
        return "$s: the transfer curve's gain peaks at [format %.3g [dict get $m gain]], under 1: no level is regenerated"
    }
    return "$s: NMH [format %.4g [dict get $m nmh]] V, NML [format %.4g [dict get $m nml]] V (VIL [format %.4g [dict get $m vil]], VIH [format %.4g [dict get $m vih]], VOL [format %.4g [dict get $m vol]], VOH [format %.4g [dict get $m voh]] V)"
}

# A cell works at supply vdd (of corner) when its worst margin is at least
# supply_margin_min of VDD; else LOWSUPPLY with the measured margin.
proc cibra::margin::check {cell corner vdd margins} {
    set w [worst $margins]
    if {$w eq ""} { return $margins }
    set min [cibra::spec::get supply_margin_min]
    if {[dict get $w margin] < $min * $vdd} {
        cibra::report::raise LOWSUPPLY "$cell at $corner works no more: its DC noise margin is [format %.3g [expr {100 * [dict get $w margin] / $vdd}]] % of VDD ($vdd V), under the specification's [format %g [expr {100 * $min}]] % (supply_margin_min); [text $w]"
    }
    return $margins
}
