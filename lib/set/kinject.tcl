# kinject.tcl -- k of a corner, fitted on points at the filtering threshold.
#
# k is the four-region model's filtering constant (the first document,
# section IV, eqs. (4)-(7); lib/set/model.tcl): a pulse at node n narrower
# than k tp is filtered, "the voltage at the next node changes less than
# VDD/2".  Here k is measured where it acts: a pulse of width w (at VDD/2)
# is injected at the input of one stage of a chain and w is bisected for
# the narrowest pulse w_min that still makes the stage's output cross
# VDD/2; that point's k is w_min / tp, tp the stage's tpLH for a 1->0->1
# pulse, its tpHL for a 0->1->0 pulse (section IV; cibra::model::tp),
# measured on the same deck.  The corner's k is the median of its points
# (cibra::model::kfit); the points are the fitted ones and are never scored.
#
# Stage kinds: each stage of the study's chains (a Load1 chain's one kind;
# a Load3 or unbalanced chain's odd and even stage) and each cell of the
# adder as a Load1 stage, both pulse polarities.  A segment is one stage
# kind at one polarity: the chain's stages k (the stage under test, its
# input driven by the pulse source of decks/kinject_pulse.sp) and k+1, and
# the stage that loads node k+1, each node with the chain's own extra loads
# (lib/set/chain.tcl, nodes behind the prefix pJ_).  The pulse's ramps are
# the chain's own edges at the stage's input: node k+1 has the input's
# parity, so its rise and fall times in a wide-pulse run (spec
# kinject_edge: 10 % to 90 % of VDD, scaled to 0 to 100 %) are the next
# run's ramps, spec kinject_passes runs in all, the last giving tpLH/tpHL.
#
# One ngspice session per cell (the stage kinds of the chains whose spine
# is that cell; the adder's other cells in one more), every segment of it
# in one deck: each run of the bisection moves every segment's width at
# once (the segments share no node).  A run lasts until its widest pulse
# has ended and the stages have settled (spec kinject_settle; after the
# passes, kinject_settle_tp times the largest tp).  The bracket (spec
# kinject_bracket, times each segment's tp) is checked at both ends in the
# session; then a count of geometric halvings (cibra::rounds::iterations).  One fresh deck, its own
# ngspice process, holds every segment twice, at w_min x (1 +- spec
# kinject_agree): the output must cross VDD/2 above and must not below.
#
# At a corner slower than the kit's default, the times that follow the
# gates' speed (kinject_t0, kinject_wide, kinject_settle, tp_ramp,
# set_tmax) are stretched by the session's time scale (lib/set/timescale.tcl).
#
# The pulse's width and ramps are set, not measured: the chain's dying
# stages (a pulse's last crossing node) are not threshold points, see
# cibra::kreport::markdown.

namespace eval cibra::kinject {
    # Results of corner, by kit, corner and stage kinds (ids and netlist
    # folders): one fit a process.
    variable memo [dict create]
}

# The stage kinds of a chain list (cibra::study::chains's dicts: kind size
# cell odd netlist; kind adder names the adder's netlist, whose cells are
# each a Load1 stage): a list of dicts {id kind netlist spine odd k cell
# group}, k the stage under test (1 odd, 2 even), cell its cell, group its
# session's name (the chain's spine cell, or the adder's name for the
# adder's cells that no chain has); each kind once.
proc cibra::kinject::kinds {kit chains} {
    set out [dict create]
    foreach c $chains {
        set dir [dict get $c netlist]
        if {[dict get $c kind] ne "adder"} {
            Addkinds out [dict get $c kind] $dir [dict get $c cell] [dict get $c odd] [dict get $c cell]
            continue
        }
        set net [cibra::adder::netlist $kit [file join $dir [dict get $c cell].sp] [dict get $c cell]]
        dict for {cell file} [dict get $net cells] {
            Addkinds out load1 [file dirname $file] $cell {} [dict get $c cell]
        }
    }
    return [dict values $out]
}

proc cibra::kinject::Addkinds {var kind dir spine odd group} {
    upvar 1 $var out
    set stages [expr {$kind eq "load1" ? {1} : {1 2}}]
    foreach k $stages {
        set cell [expr {$kind eq "unbalanced" && $k == 1 ? $odd : $spine}]
        set id [cibra::chainreport::kindlabel $kind].[join [concat $spine $odd] _]
        if {$kind ne "load1"} { append id .[cibra::chain::parity $k] }
        if {![dict exists $out $id]} {
            dict set out $id [dict create id $id kind $kind netlist $dir spine $spine odd $odd k $k cell $cell group $group]
        }
    }
}

# The segments of a session: every kind of kinds at both polarities, each a
# dict {id kind pulse j prefix k chain in out edge rin}, the chain built
# from the kind's stage cells (stagecells: cell -> cibra::chain::stagecell)
# with its input level set so node k-1 rests as the pulse needs.
proc cibra::kinject::segments {kinds stagecells} {
    set out {}
    set j 0
    foreach kd $kinds {
        foreach pulse {010 101} {
            incr j
            set k [dict get $kd k]
            set rin [expr {$pulse eq "101"}]
            set odd [expr {[dict get $kd odd] eq "" ? "" : [dict get $stagecells [dict get $kd odd]]}]
            set chain [cibra::chain::make [dict get $kd kind] [dict get $stagecells [dict get $kd spine]] $odd \
                [expr {$k + 1}] [expr {($rin + $k - 1) % 2}]]
            set p p$j
            lappend out [dict create id [dict get $kd id].p$pulse kind [dict get $kd id] pulse $pulse j $j prefix $p \
                k $k chain $chain rin $rin in ${p}_[cibra::chain::node [expr {$k - 1}]] \
                out ${p}_[cibra::chain::node $k] edge ${p}_[cibra::chain::node [expr {$k + 1}]]]
        }
    }
    return $out
}

# The instance lines of a segment: the chain's stages k, k+1, the stage
# loading node k+1 and the extra loads of nodes k and k+1, nodes and
# instances behind its prefix (stages before k are left out: the pulse
# source drives node k-1).
proc cibra::kinject::Instances {kit seg} {
    set k [dict get $seg k]
    set p [dict get $seg prefix]
    set out {}
    foreach line [cibra::chain::lines $kit [dict get $seg chain] [expr {$k + 1}]] {
        set words [split $line]
        if {[regexp {^X[sf]([0-9]+)} [lindex $words 0] -> n] && $n < $k} continue
        set nets [lmap w [lrange $words 1 end-1] {
            expr {[regexp {^(INV[0-9]{3}(_F[0-9]+)?|LOAD)$} $w] ? "${p}_$w" : $w}
        }]
        lappend out [join [concat [list X${p}_[string range [lindex $words 0] 1 end]] $nets [lindex $words end]]]
    }
    return $out
}

# The pulse source of a segment (decks/kinject_pulse.sp) at width w and
# ramps r1 (leading) and r2 (trailing), in seconds.
proc cibra::kinject::Source {seg vdd w r1 r2} {
    set rin [dict get $seg rin]
    return [cibra::deck::fill kinject_pulse [dict create SEG [dict get $seg prefix] NODE [dict get $seg in] \
        REST [expr {$rin ? "high" : "low"}] BASE [expr {$rin ? [Num $vdd] : 0}] SIGN [expr {$rin ? "-" : "+"}] \
        VDD [Num $vdd] T0 [Num [T kinject_t0 [list $seg]]] W [Num $w] R1 [Num $r1] R2 [Num $r2]]]
}

# The deck of a session: segs at widths ws and ramps (lists by segment;
# ramps {r1 r2} each).
proc cibra::kinject::Deck {kit corner label purpose segs ws ramps} {
    set map [cibra::deck::corner_map $kit $corner]
    set vdd [dict get $map VDD]
    set files {}
    set lines {}
    foreach seg $segs w $ws r $ramps {
        dict for {key c} [dict get $seg chain cells] {
            if {[dict get $c file] ni $files} { lappend files [dict get $c file] }
        }
        lappend lines {*}[Instances $kit $seg] [Source $seg $vdd $w {*}$r]
    }
    dict set map LABEL $label
    dict set map PURPOSE $purpose
    dict set map COUNT [llength $segs]
    dict set map INCLUDES [join [lmap f $files {list .include $f}] \n]
    dict set map SEGMENTS [join $lines \n]
    return [cibra::deck::fill kinject $map]
}

proc cibra::kinject::Num {x} {
    return [cibra::deck::num $x 10]
}

# Segments with the corner's time scale of their cells (key ts; the
# largest of a session's segments: lib/set/timescale.tcl).
proc cibra::kinject::Stamp {kit corner segs} {
    set cells [dict create]
    foreach seg $segs {
        dict for {key c} [dict get $seg chain cells] { dict set cells [dict get $c file]/[dict get $c name] $c }
    }
    set ts [cibra::timescale::cells $kit $corner [dict values $cells]]
    return [lmap seg $segs {dict set seg ts $ts}]
}

# A time of the spec that follows the gates' speed (kinject_t0,
# kinject_wide, kinject_settle, tp_ramp, set_tmax), stretched by the
# largest time scale of segs (1 for a segment not stamped).
proc cibra::kinject::T {name segs} {
    set ts [lmap seg $segs {expr {[dict exists $seg ts] ? [dict get $seg ts] : 1.0}}]
    return [expr {[cibra::spec::get $name] * [tcl::mathfunc::max 1.0 {*}$ts]}]
}

# Measure names of a segment: QUANTITY__PJ_NODE__POINT at its output node.
proc cibra::kinject::Name {seg quantity point} {
    return [cibra::measure::name $quantity [string toupper [dict get $seg out]] $point]
}

# The lines of the session's wide-pulse passes: every segment at width
# spec kinject_wide; the rise and fall time at its node k+1 (edge_rise,
# edge_fall__PJ_OUT__eP, spec kinject_edge's fractions of VDD) become the
# next pass's ramps (the leading one the rise for a 0->1->0 pulse, the fall
# for 1->0->1), the ramps each pass used printed (ramp_lead, ramp_trail);
# tpLH and tpHL of the stage under test (tplh, tphl__PJ_OUT__eP, VDD/2 to
# VDD/2); after the last pass ktp_J is the segment's tp (section IV).
proc cibra::kinject::Passlines {segs vdd th} {
    lassign [cibra::spec::get kinject_edge] flo fhi
    set vlo [Num [expr {$flo * $vdd}]]
    set vhi [Num [expr {$fhi * $vdd}]]
    set scale [Num [expr {1.0 / ($fhi - $flo)}]]
    set th [Num $th]
    set passes [cibra::spec::get kinject_passes]
    set lines {}
    set names {}
    for {set p 1} {$p <= $passes} {incr p} {
        foreach seg $segs {
            set j [dict get $seg j]
            set pj [dict get $seg prefix]
            lappend lines "alter vw_$pj dc = [Num [T kinject_wide $segs]]" \
                "alter vr1_$pj dc = kr1_$j" "alter vr2_$pj dc = kr2_$j"
            foreach {q v} [list ramp_lead kr1_$j ramp_trail kr2_$j] {
                set n [Name $seg $q e$p]
                lappend names $n
                lappend lines "let $n = $v" "print $n"
            }
        }
        lappend lines {*}[Tstop $segs [Num [T kinject_wide $segs]]] \
            "tran 1p \$&kj_t 0 [Num [T set_tmax $segs]]"
        foreach seg $segs {
            set j [dict get $seg j]
            set e v([string tolower [dict get $seg edge]])
            set in v([string tolower [dict get $seg in]])
            set out v([string tolower [dict get $seg out]])
            set m [dict create edge_rise [list $e $vlo rise $e $vhi rise] edge_fall [list $e $vhi fall $e $vlo fall] \
                tphl [list $in $th rise $out $th fall] tplh [list $in $th fall $out $th rise]]
            dict for {q spec} $m {
                lassign $spec a va ea b vb eb
                set n [Name $seg $q e$p]
                lappend names $n
                lappend lines "meas tran $n trig $a val=$va $ea=1 targ $b val=$vb $eb=1"
            }
            lassign [expr {[dict get $seg rin] ? {edge_fall edge_rise tplh} : {edge_rise edge_fall tphl}}] lead trail tp
            lappend lines "let kr1_$j = $scale * [string tolower [Name $seg $lead e$p]]" \
                "let kr2_$j = $scale * [string tolower [Name $seg $trail e$p]]"
            if {$p == $passes} {
                lappend lines "let ktp_$j = [string tolower [Name $seg $tp e$p]]"
            }
        }
        lappend lines "destroy all"
    }
    return [list $lines $names]
}

# Lines setting kj_t, the stop time of a run: t0, the widest pulse of the
# segments (its ramps and width: the vector expression w, or w_J with w
# "each"), then the time the stages settle in: spec kinject_settle for a
# wide-pulse pass (w given), spec kinject_settle_tp times the largest tp
# of the segments for a bisection run (w "each": its tp known by then, so
# the time follows the corner's speed).
proc cibra::kinject::Tstop {segs w} {
    set lines [list "let kj_t = 0" "let kj_s = 0"]
    foreach seg $segs {
        set j [dict get $seg j]
        set wj [expr {$w eq "each" ? "b_mid_$j" : $w}]
        lappend lines "let kj_t = max(kj_t, kr1_$j + kr2_$j + $wj)" "let kj_s = max(kj_s, ktp_$j)"
    }
    set settle [expr {$w eq "each" ? "[Num [cibra::spec::get kinject_settle_tp]] * kj_s" : [Num [T kinject_settle $segs]]}]
    lappend lines "let kj_t = kj_t + [Num [T kinject_t0 $segs]] + $settle"
    return $lines
}

# The lines of the in-session bisection on w, every segment at once: the
# bracket (spec kinject_bracket times the segment's tp) run at both ends
# first (k0 must not make the output cross VDD/2, k1 must; the output's
# extreme vext__PJ_OUT__k0, __k1), then a fixed count of geometric halvings
# (cibra::rounds::iterations on the bracket's ratio), each run moving every
# segment's width.  The final bracket is bisect_lo, bisect_hi__PJ_OUT__s0.
proc cibra::kinject::Bisectlines {segs th} {
    lassign [cibra::spec::get kinject_bracket] flo fhi
    set th [Num $th]
    set tran "tran 1p \$&kj_t 0 [Num [T set_tmax $segs]]"
    set lines {}
    set names {}
    foreach seg $segs {
        set j [dict get $seg j]
        lappend lines "let b_lo_$j = [Num $flo] * ktp_$j" "let b_hi_$j = [Num $fhi] * ktp_$j"
    }
    foreach {end v} {k0 b_lo k1 b_hi} {
        foreach seg $segs {
            set j [dict get $seg j]
            lappend lines "let b_mid_$j = ${v}_$j" "alter vw_[dict get $seg prefix] dc = b_mid_$j"
        }
        lappend lines {*}[Tstop $segs each] $tran
        foreach seg $segs {
            lassign [cibra::strike::sense [expr {1 - [dict get $seg rin]}]] f
            set n [Name $seg vext $end]
            lappend names $n
            lappend lines "let $n = ${f}(v([string tolower [dict get $seg out]]))" "print $n"
        }
        lappend lines "destroy all"
    }
    lappend lines "let b_n = 0" "while b_n lt [cibra::rounds::iterations $flo $fhi]"
    foreach seg $segs {
        set j [dict get $seg j]
        lappend lines "  let b_mid_$j = sqrt(b_lo_$j * b_hi_$j)" "  alter vw_[dict get $seg prefix] dc = b_mid_$j"
    }
    lappend lines {*}[lmap l [Tstop $segs each] {string cat "  " $l}] "  $tran"
    foreach seg $segs {
        set j [dict get $seg j]
        lassign [cibra::strike::sense [expr {1 - [dict get $seg rin]}]] f cmp
        lappend lines "  let b_x = ${f}(v([string tolower [dict get $seg out]]))" \
            "  if b_x $cmp $th" "    let b_hi_$j = b_mid_$j" "  else" "    let b_lo_$j = b_mid_$j" "  end"
    }
    lappend lines "  destroy all" "  let b_n = b_n + 1" "end"
    foreach seg $segs {
        set j [dict get $seg j]
        foreach e {lo hi} {
            set n [Name $seg bisect_$e s0]
            lappend names $n
            lappend lines "let $n = b_${e}_$j" "print $n"
        }
    }
    return [list $lines $names]
}

# The session's control script: the vectors that live across runs (in the
# const plot), the nodes saved, the passes and the bisection.
proc cibra::kinject::Script {segs vdd th} {
    set nodes {}
    set lines [list "set numdgt=10"]
    foreach seg $segs {
        lappend nodes {*}[lmap n {in out edge} {string tolower [dict get $seg $n]}]
    }
    lappend lines "save [join $nodes]" "setplot const" "let kj_t = 0" "let b_n = 0" "let b_x = 0"
    foreach seg $segs {
        set j [dict get $seg j]
        set r0 [Num [T tp_ramp $segs]]
        lappend lines "let kr1_$j = $r0" "let kr2_$j = $r0" "let ktp_$j = 0" \
            "let b_lo_$j = 0" "let b_hi_$j = 0" "let b_mid_$j = 0"
    }
    lassign [Passlines $segs $vdd $th] pl pn
    lassign [Bisectlines $segs $th] bl bn
    return [list [cibra::control::script [join [concat $lines $pl $bl] \n]] [concat $pn $bn]]
}

# The plan of one cell's session: dict job names segs cell transients (the
# count of its runs: the passes, the bracket's two ends, the halvings).
proc cibra::kinject::Session {kit corner cell kinds stagecells} {
    set segs [Stamp $kit $corner [segments $kinds $stagecells]]
    set vdd [dict get [cibra::kit::corner $corner $kit] vdd]
    set th [expr {$vdd * [cibra::spec::get upset_fraction]}]
    set r0 [T tp_ramp $segs]
    set deck [Deck $kit $corner $cell "injection at the stage kinds of $cell" $segs \
        [lmap s $segs {T kinject_wide $segs}] [lmap s $segs {list $r0 $r0}]]
    lassign [Script $segs $vdd $th] control names
    lassign [cibra::spec::get kinject_bracket] flo fhi
    return [dict create job [list kinject_${cell} $deck $control [dict create purpose kinject kit $kit corner $corner \
        cell $cell kinds [lmap k $kinds {dict get $k id}]]] names $names segs $segs cell $cell th $th \
        transients [expr {[cibra::spec::get kinject_passes] + 2 + [cibra::rounds::iterations $flo $fhi]}]]
}

# The threshold points of a session's output: per segment dict id kind
# pulse cell w (w_min: the final bracket's upper end, the narrowest width
# seen to cross) lo tplh tphl tp k (w / tp) ramps {lead trail} (the ramps
# its runs used) ramp_moved (the largest relative change of a ramp in the
# last pass: how near the chain's own edge it is) dir analysis (the
# session's ngspice analysis time, seconds).  The bracket's ends must hold
# (BRACKET), the final bracket must be narrower than spec bisect_bound
# (NOCONV).
proc cibra::kinject::Collect {plan dir text} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set th [dict get $plan th]
    set p [cibra::spec::get kinject_passes]
    set analysis 0.0
    foreach {-> t} [regexp -all -inline -line {^Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {}
    if {[info exists t]} { set analysis $t }
    set points {}
    foreach seg [dict get $plan segs] {
        set id [dict get $seg id]
        set rout [expr {1 - [dict get $seg rin]}]
        set ends [lmap e {k0 k1} {dict get $v [Name $seg vext $e]}]
        lassign [cibra::spec::get kinject_bracket] flo fhi
        if {[cibra::strike::upset $rout [lindex $ends 0] $th]} {
            cibra::report::raise BRACKET [format "%s: a pulse %g tp wide already makes the output cross VDD/2 (extreme %.4g V vs %.4g V); lower the bracket's lower end (spec kinject_bracket); deck %s" \
                $id $flo [lindex $ends 0] $th [file join $dir deck.sp]]
        }
        if {![cibra::strike::upset $rout [lindex $ends 1] $th]} {
            cibra::report::raise BRACKET [format "%s: a pulse %g tp wide does not make the output cross VDD/2 (extreme %.4g V vs %.4g V); raise the bracket's upper end (spec kinject_bracket); deck %s" \
                $id $fhi [lindex $ends 1] $th [file join $dir deck.sp]]
        }
        set lo [dict get $v [Name $seg bisect_lo s0]]
        set hi [dict get $v [Name $seg bisect_hi s0]]
        Converged $lo $hi $id
        set tplh [dict get $v [Name $seg tplh e$p]]
        set tphl [dict get $v [Name $seg tphl e$p]]
        set tp [cibra::model::tp [dict get $seg pulse] $tplh $tphl]
        set lead [dict get $v [Name $seg ramp_lead e$p]]
        set trail [dict get $v [Name $seg ramp_trail e$p]]
        lassign [cibra::spec::get kinject_edge] elo ehi
        lassign [expr {[dict get $seg rin] ? {edge_fall edge_rise} : {edge_rise edge_fall}}] el et
        set moved [expr {max(abs([dict get $v [Name $seg $el e$p]] / ($ehi - $elo) - $lead) / $lead,
                             abs([dict get $v [Name $seg $et e$p]] / ($ehi - $elo) - $trail) / $trail)}]
        lappend points [dict create id $id kind [dict get $seg kind] pulse [dict get $seg pulse] cell [dict get $plan cell] \
            w $hi lo $lo tplh $tplh tphl $tphl tp $tp k [expr {$hi / $tp}] ramps [list $lead $trail] \
            ramp_moved $moved dir $dir analysis $analysis stage threshold]
    }
    return $points
}

# The convergence check of a bisection on w: the final bracket narrower
# than spec bisect_bound relative to its upper end.
proc cibra::kinject::Converged {lo hi id} {
    set bound [cibra::spec::get bisect_bound]
    if {!($hi > 0) || ($hi - $lo) / $hi >= $bound} {
        cibra::report::raise NOCONV [format "bisection on w for %s did not converge: bracket \[%.4f, %.4f\] ps is %.3g of its upper end, bound %.3g (the count of halvings follows spec bisect_bound)" \
            $id [expr {$lo * 1e12}] [expr {$hi * 1e12}] [expr {$hi > 0 ? ($hi - $lo) / $hi : 1.0}] $bound]
    }
    return 1
}

# A segment under another number j: its prefix and nodes renamed.
proc cibra::kinject::Renumber {seg j} {
    set old [dict get $seg prefix]
    foreach n {in out edge} {
        dict set seg $n p${j}[string range [dict get $seg $n] [string length $old] end]
    }
    return [dict replace $seg j $j prefix p$j]
}

# The fresh deck of every point (points: the sessions' points, each with
# its segment, key seg): one deck, run once in its own ngspice process,
# holding every segment twice, at w_min x (1 + spec kinject_agree) (side
# up) and at w_min x (1 - kinject_agree) (side dn), each at the ramps its
# bisection used; per copy the output's extreme (vext__PJ_OUT__agree) and
# the pulse's own width at the input (width__PJ_IN__agree).  Returns dict
# job names copies ({side factor id seg} per copy) th.
proc cibra::kinject::Agreeplan {kit corner points} {
    set a [cibra::spec::get kinject_agree]
    set vdd [dict get [cibra::kit::corner $corner $kit] vdd]
    set th [expr {$vdd * [cibra::spec::get upset_fraction]}]
    set copies {}
    set segs {}; set ws {}; set ramps {}
    set tstop 0.0
    set tpmax 0.0
    foreach {side f} [list up [expr {1 + $a}] dn [expr {1 - $a}]] {
        foreach p $points {
            set seg [Renumber [dict get $p seg] [expr {[llength $segs] + 1}]]
            lappend segs $seg
            lappend ws [expr {[dict get $p w] * $f}]
            lappend ramps [dict get $p ramps]
            lappend copies [dict create side $side factor $f id [dict get $p id] seg $seg]
            set tstop [expr {max($tstop, [lindex $ws end] + [tcl::mathop::+ {*}[dict get $p ramps]])}]
            set tpmax [expr {max($tpmax, [dict get $p tp])}]
        }
    }
    set tstop [expr {$tstop + [T kinject_t0 $segs] + [cibra::spec::get kinject_settle_tp] * $tpmax}]
    set lines [list "set numdgt=10" "tran 1p [Num $tstop] 0 [Num [T set_tmax $segs]]"]
    set names {}
    foreach seg $segs {
        lassign [cibra::strike::sense [expr {1 - [dict get $seg rin]}]] fn
        set n [Name $seg vext agree]
        set in v([string tolower [dict get $seg in]])
        set wn [cibra::measure::name width [string toupper [dict get $seg in]] agree]
        lassign [expr {[dict get $seg rin] ? {fall rise} : {rise fall}}] e1 e2
        lappend names $n $wn
        lappend lines "let $n = ${fn}(v([string tolower [dict get $seg out]]))" "print $n" \
            "meas tran $wn trig $in val=[Num $th] $e1=1 targ $in val=[Num $th] $e2=1"
    }
    set deck [Deck $kit $corner all "fresh deck: every point at w_min x [format %g [expr {1 + $a}]] and x [format %g [expr {1 - $a}]]" \
        $segs $ws $ramps]
    return [dict create th $th names $names copies $copies job [list kinject_agree $deck \
        [cibra::control::script [join $lines \n]] [dict create purpose kinject_agree kit $kit corner $corner \
        points [llength $points]]]]
}

# Judge the fresh deck: each point gains agree {up {factor F swings S vext
# V width W dir D} dn {...}}: swings 1 where the output crossed VDD/2;
# width, the pulse's width at the input as the source made it.
proc cibra::kinject::Agreecollect {aplan points dir text} {
    set v [cibra::measure::collect $dir $text [dict get $aplan names]]
    set th [dict get $aplan th]
    set byid [dict create]
    foreach p $points { dict set byid [dict get $p id] $p }
    foreach c [dict get $aplan copies] {
        set seg [dict get $c seg]
        set vext [dict get $v [Name $seg vext agree]]
        dict set byid [dict get $c id] agree [dict get $c side] [dict create factor [dict get $c factor] vext $vext \
            swings [cibra::strike::upset [expr {1 - [dict get $seg rin]}] $vext $th] dir $dir \
            width [dict get $v [cibra::measure::name width [string toupper [dict get $seg in]] agree]]]
    }
    return [dict values $byid]
}

# The sessions of kinds: dict group -> kinds.
proc cibra::kinject::Groups {kinds} {
    set out [dict create]
    foreach kd $kinds { dict lappend out [dict get $kd group] $kd }
    return $out
}

# The stage cells of kinds: cell -> cibra::chain::stagecell.
proc cibra::kinject::Stagecells {kit corner kinds} {
    set out [dict create]
    foreach kd $kinds {
        foreach c [list [dict get $kd spine] [dict get $kd odd]] {
            if {$c eq "" || [dict exists $out $c]} continue
            dict set out $c [cibra::chain::stagecell $kit [dict get $kd netlist] $c $corner]
        }
    }
    return $out
}

# The fresh deck of points (Collect's, of the stage kinds of kinds, each
# with its w_min as given): run once, each point gains its agree (see
# Agreecollect).
proc cibra::kinject::fresh {kit corner kinds points} {
    set stagecells [Stagecells $kit $corner $kinds]
    set byid [dict create]
    dict for {g ks} [Groups $kinds] {
        foreach seg [Stamp $kit $corner [segments $ks $stagecells]] { dict set byid [dict get $seg id] $seg }
    }
    set points [lmap p $points {dict replace $p seg [dict get $byid [dict get $p id]]}]
    set a [Agreeplan $kit $corner $points]
    lassign [cibra::runner::run {*}[dict get $a job]] dir text
    return [lmap p [Agreecollect $a $points $dir $text] {dict remove $p seg}]
}

# k of a corner from the stage kinds of kinds (cibra::kinject::kinds):
# one session per group side by side, then the one fresh deck of every
# point (fresh); the fit (cibra::model::kfit) checked in spec k_band
# (cibra::model::kband: KFIT outside).  Returns dict kit corner fit points
# sessions (per session: transients, segments, analysis seconds) wall
# (seconds of the sessions and the fresh deck).  One result a process for
# the same kit, corner and kinds.
proc cibra::kinject::corner {kit corner kinds} {
    variable memo
    set key [list $kit $corner [lmap k $kinds {list [dict get $k id] [file normalize [dict get $k netlist]]}]]
    if {[dict exists $memo $key]} { return [dict get $memo $key] }
    set stagecells [Stagecells $kit $corner $kinds]
    set t0 [clock milliseconds]
    set plans [lmap {cell ks} [Groups $kinds] {Session $kit $corner $cell $ks $stagecells}]
    set runs [cibra::runner::batch [lmap p $plans {dict get $p job}]]
    set points {}
    set sessions [dict create]
    foreach p $plans run $runs {
        set pts [Collect $p {*}$run]
        lappend points {*}$pts
        dict set sessions [dict get $p cell] [dict create transients [dict get $p transients] \
            segments [llength [dict get $p segs]] analysis [dict get [lindex $pts 0] analysis]]
    }
    set points [fresh $kit $corner $kinds $points]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set fit [cibra::model::kfit $points]
    cibra::model::kband $fit "$kit $corner"
    set r [dict create kit $kit corner $corner fit $fit points $points sessions $sessions wall $wall]
    dict set memo $key $r
    return $r
}

# A setup (a chain's, cibra::rounds::setup; the adder's,
# cibra::adderset::setup) with the corner's k: as given (key kfit, set by
# the study from every stage kind of its chains), else k from the setup's
# own stage kinds (the command line's and a test's single study).
proc cibra::kinject::attach {s} {
    if {[dict exists $s kfit]} { return $s }
    set kinds [dict create]
    if {[dict exists $s net]} {
        dict for {cell file} [dict get $s net cells] {
            Addkinds kinds load1 [file dirname $file] $cell {} [dict get $s net name]
        }
    } else {
        set cells [dict get $s chain cells]
        set odd [expr {[dict exists $cells odd] ? [dict get $cells odd name] : ""}]
        Addkinds kinds [dict get $s chain kind] [file dirname [dict get $cells spine file]] \
            [dict get $cells spine name] $odd [dict get $cells spine name]
    }
    return [dict replace $s kfit [dict get [corner [dict get $s kit] [dict get $s corner] [dict values $kinds]] fit]]
}
