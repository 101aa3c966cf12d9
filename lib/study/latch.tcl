# latch.tcl -- the main job's latching-window step: the flip-flop
# (tests/cases/cibra_dff_1.sp) at the adder's output.  The critical charge
# of its storage nodes (with the flip-flop step: their figures are dff.*),
# the window in which a pulse at D is latched, swept by direct simulation
# and set beside the window terms from the flip-flop's Liberty, and the
# probability that each of the adder's outputs' registers latches the SETs
# the adder study struck (their widths from the SET step's result).

namespace eval cibra::study {
    # The latching window's widths: all (latch_widths) or sample (CI).
    variable latch all
}

# The flip-flop's Liberty the step reads: the one the flip-flop step wrote
# under out, else the committed one.
proc cibra::study::Latchlib {out corner} {
    variable flipflop
    set name [file join liberty cibra_dff_${corner}.lib]
    if {[info exists flipflop] && $flipflop eq "yes"} { return [file join $out $name] }
    return [file join $::cibra::root $name]
}

# The widths the step sweeps.
proc cibra::study::Latchwidths {} {
    variable latch
    return [cibra::spec::get [expr {$latch eq "sample" ? "latch_widths_sample" : "latch_widths"}]]
}

# The prefixes of the figures only the full sweep writes (-latch all):
# the widths the sample leaves out, and each term's worst error over the
# widths that are not planted (the sample's are all planted).
proc cibra::study::latchonly {} {
    set sample [cibra::spec::get latch_widths_sample]
    set out {}
    foreach pol {010 101} {
        foreach w [cibra::spec::get latch_widths] {
            if {$w in $sample} continue
            lappend out latch.window.$pol.[cibra::latchreport::Wname $w].
        }
        lappend out latch.window.$pol.model_
    }
    return $out
}

# The step: SET is the SET step's result (its adders' results give the
# outputs' widths).  rows, and for the report the comparison, the adder's
# probabilities and the charges.
proc cibra::study::Latch {kit corner lib set} {
    variable flipflop
    set ff [expr {![info exists flipflop] || $flipflop eq "yes"}]
    Step "the flip-flop at the adder's output: [expr {$ff ? "its storage nodes' critical charges, " : ""}]the latching window, the adder's outputs' latching probabilities"
    set s [cibra::latch::setup $kit $corner $lib]
    set r [cibra::latch::study $s [Latchwidths] $ff]
    set c [cibra::latchreport::compare [dict get $r window] [cibra::latchreport::Constraints $lib [dict get $s cell]] \
        [dict get $s period] [dict get $s rd]]
    set adder [dict create]
    if {[llength [dict get $set adders]]} {
        set adder [cibra::latchreport::adder $c [lindex [dict get $set adders] 0]]
    }
    return [dict create rows [cibra::latchreport::figures [dict get $r qcrit] $c $adder] \
        compare $c adder $adder qcrit [dict get $r qcrit] setup $s]
}

# reports/latch.md from the run's figure rows and the step's result.
proc cibra::study::Latchreport {rows r dir} {
    return [cibra::figures::markdown [file join $dir latch.md] "The flip-flop at the adder's output: critical charges and the latching window" \
        [cibra::latchreport::intro [dict get $r setup]] {dff.qcrit. latch.} $rows {`./cibra study`} \
        [cibra::latchreport::markdown [dict get $r compare] [dict get $r adder] [dict get $r qcrit]]]
}
