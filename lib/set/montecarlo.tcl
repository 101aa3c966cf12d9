# montecarlo.tcl -- ngspice's own Monte Carlo on critical charge and on
# tpLH/tpHL: one session per cell and variation kind, samples drawn by a
# fixed seed, checked by fresh batch decks that draw a sample again.
#
# A cell has two Monte Carlo decks (decks/montecarlo.sp), each of short
# chains of the cell side by side (lib/set/chain.tcl, each chain's nodes
# prefixed by its tag): the strike deck, Q0 and Q1, Load1 chains of spec
# mc_stages stages with the input at 0 and at 1, struck at INV001; the tp
# deck, T1 and T3, a Load1 and a Load3 chain of spec mc_tp_stages stages
# driven by one ramp for tpLH/tpHL (apart, so that the strike runs, the
# most of a session, simulate the struck chains alone).  Variants:
#   nominal   the corner's own model section, one sample (no draw);
#   process   the kit's Monte Carlo section of process variation;
#   mismatch  the kit's section of mismatch alone.
# The models' parameters are drawn when ngspice parses the circuit.  The
# control script sets the kind's seed (spec mc_seed) and draws each sample
# by mc_source (the parse before the control script is never used: ngspice
# makes it before any seed can be set).  Per sample the strike session
# bisects Q0_INV001 and Q1_INV001 on I0, side by side in the same
# transients, from spec mc_bracket times the nominal critical I0, to spec
# bisect_bound (the nominal's count, cibra::rounds::iterations); the tp
# session runs the ramp (tpLH/tpHL of the T1 stage and of the T3 odd and
# even stages, as the chain study's ramp run).  A fresh deck of sample j
# is the same deck with the same seed and j mc_source: the sample drawn
# again, in a new process, struck at Q x 1.02 and at Q x 0.98.

namespace eval cibra::montecarlo {
    variable kinds {process mismatch}
    # The chains of a deck: tag -> {kind input stages-entry}.
    variable chains {
        Q0 {load1 0 mc_stages}
        Q1 {load1 1 mc_stages}
        T1 {load1 0 mc_tp_stages}
        T3 {load3 0 mc_tp_stages}
    }
    # The struck chains.
    variable struck {Q0 Q1}
    # The chains of each deck.
    variable parts {strike {Q0 Q1} tp {T1 T3}}
}

# A cell's Monte Carlo setup: the cell (a stagecell of NETLIST), its chains,
# the strike's times (tau_beta TB) and the corner's supply and threshold.
proc cibra::montecarlo::setup {kit corner netlist cell tb} {
    variable chains
    set spine [cibra::chain::stagecell $kit $netlist $cell $corner]
    set c [cibra::kit::corner $corner $kit]
    set vdd [dict get $c vdd]
    set made [dict create]
    dict for {tag d} $chains {
        lassign $d kind input entry
        dict set made $tag [cibra::chain::make $kind $spine {} [cibra::spec::get $entry] $input]
    }
    return [dict create kit $kit corner $corner process [dict get $c process] cell [dict get $spine name] \
        chains $made vdd $vdd th [expr {$vdd * [cibra::spec::get upset_fraction]}] \
        td [cibra::spec::get strike_delay] ta [cibra::spec::get tau_alpha] tb $tb tmax [cibra::spec::get set_tmax]]
}

# A chain's node NODE (INVnnn or LOAD) in the deck: TAG_NODE; its input
# INV000 is the chain's source node (Q0_IN, Q1_IN, or TIN for the ramp).
proc cibra::montecarlo::Node {tag node} {
    if {$node eq "INV000"} { return [expr {$tag in {Q0 Q1} ? "${tag}_IN" : "TIN"}] }
    return ${tag}_$node
}

# The instance lines of chain TAG, its nodes and instances renamed.
proc cibra::montecarlo::Lines {s tag} {
    set chain [dict get $s chains $tag]
    set out {}
    foreach line [cibra::chain::lines [dict get $s kit] $chain [dict get $chain length]] {
        set words [lmap w [regexp -all -inline {\S+} $line] {
            expr {[regexp {^(INV[0-9]{3}(_F[0-9]+)?|LOAD)$} $w] ? [Node $tag $w] : $w}
        }]
        lset words 0 X${tag}_[string range [lindex $words 0] 1 end]
        lappend out [join $words]
    }
    return $out
}

# The struck nodes: deck node -> its rest level.
proc cibra::montecarlo::Struck {s} {
    variable struck
    set out [dict create]
    foreach tag $struck {
        dict set out [Node $tag INV001] [cibra::chain::rest [dict get $s chains $tag] INV001]
    }
    return $out
}

# The PART deck (strike, tp) of VARIANT (nominal, process, mismatch).
proc cibra::montecarlo::deck {s variant part} {
    variable parts
    set kit [dict get $s kit]
    set map [cibra::deck::corner_map $kit [dict get $s corner]]
    if {$variant ne "nominal"} {
        dict set map MODELS [cibra::kit::mclines $kit [dict get $s process] $variant]
    }
    set lines {}
    foreach tag [dict get $parts $part] { lappend lines {*}[Lines $s $tag] }
    set strikes {}
    if {$part eq "strike"} {
        dict for {node rest} [Struck $s] { lappend strikes [cibra::strike::strike $s $node $rest 0] }
    }
    dict set map CELL [dict get $s cell]
    dict set map PURPOSE "$part, $variant variation"
    dict set map INCLUDES [cibra::chain::includes [dict get $s chains Q0]]
    dict set map INSTANCES [join $lines \n]
    dict set map STRIKES [join $strikes \n]
    return [cibra::deck::fill montecarlo $map]
}

# The nodes a session saves (the plots then hold no internal node of the
# models, which slows every vector lookup of the control loops).
proc cibra::montecarlo::Save {part} {
    variable struck
    if {$part eq "strike"} {
        set nodes [lmap tag $struck {Node $tag INV001}]
    } else {
        set p [cibra::spec::get chain_probe_stage]
        set nodes {}
        foreach tag {T1 T3} {
            for {set k [expr {$p - 1}]} {$k <= $p + 1} {incr k} { lappend nodes [Node $tag [cibra::chain::node $k]] }
        }
    }
    return "save [string tolower [join $nodes]]"
}

# The transient of a strike run: strike_delay + qcrit_tstop_tb tau_beta.
proc cibra::montecarlo::Tran {s} {
    return "tran 1p [cibra::strike::num [expr {[dict get $s td] + [cibra::spec::get qcrit_tstop_tb] * [dict get $s tb]}]] 0 [cibra::strike::num [dict get $s tmax]]"
}

# Lines of the ramp run of sample PT: tplh__TAG_INVk__e{0,1}_PT and the
# tphl of the T1 stage and the T3 odd and even stages (chain_probe_stage
# and the one after), VDD/2 to VDD/2, as cibra::rounds::Tplines.
proc cibra::montecarlo::Tplines {s pt} {
    set vdd [dict get $s vdd]
    set th [cibra::strike::num [dict get $s th]]
    set t0 100e-12
    set ramp [cibra::spec::get tp_ramp]
    set width [expr {200e-12 + [cibra::spec::get mc_tp_stages] * [cibra::spec::get window_stage_allow]}]
    set pts [list 0 0 $t0 0 [expr {$t0 + $ramp}] $vdd [expr {$t0 + $ramp + $width}] $vdd [expr {$t0 + 2 * $ramp + $width}] 0]
    set lines [list "alter @vtin\[pwl\] = \[ [join [lmap x $pts {cibra::strike::num $x}]] \]" \
        "tran 1p [cibra::strike::num [expr {$t0 + 2 * ($ramp + $width)}]] 0 [cibra::strike::num [dict get $s tmax]]"]
    set names {}
    foreach {tag k} [Tpstages] {
        set in [string tolower [Node $tag [cibra::chain::node [expr {$k - 1}]]]]
        set out [string tolower [Node $tag [cibra::chain::node $k]]]
        foreach e {0 1} {
            set inrise [expr {(($k - 1) % 2 == 0) == ($e == 0)}]
            set name [cibra::measure::name [expr {$inrise ? "tphl" : "tplh"}] [Node $tag [cibra::chain::node $k]] e${e}_$pt]
            lappend names $name
            lappend lines "meas tran $name trig v($in) val=$th [expr {$inrise ? "rise" : "fall"}]=1 targ v($out) val=$th [expr {$inrise ? "fall" : "rise"}]=1"
        }
    }
    lappend lines "destroy all" "alter @vtin\[pwl\] = \[ 0 0 1 0 \]"
    return [list $lines $names]
}

# The stages whose tp a sample measures: {tag k ...}.
proc cibra::montecarlo::Tpstages {} {
    set p [cibra::spec::get chain_probe_stage]
    return [list T1 $p T3 $p T3 [expr {$p + 1}]]
}

# Lines of the bisections of every struck node at once, in the same
# transients, each between its own ends LOS and HIS (dicts node -> A): the
# ends run first (vext__NODE__k0_PT must not upset, k1_PT must), then
# cibra::rounds::iterations halvings; the brackets are left in
# bisect_lo__NODE__PT and bisect_hi__NODE__PT.
proc cibra::montecarlo::Bisectlines {s pt los his} {
    set th [cibra::strike::num [dict get $s th]]
    set tran [Tran $s]
    set struck [Struck $s]
    set lines {}
    set names {}
    set n 0
    foreach k {k0 k1} ends [list $los $his] {
        dict for {node rest} $struck {
            lappend lines "alter vi0_[string tolower $node] dc = [cibra::strike::num [dict get $ends $node]]"
        }
        lappend lines $tran
        dict for {node rest} $struck {
            set name [cibra::measure::name vext $node ${k}_$pt]
            lappend names $name
            lappend lines "let $name = [lindex [cibra::strike::sense $rest] 0](v([string tolower $node]))" "print $name"
        }
        lappend lines "destroy all"
    }
    set i 0
    set judge {}
    set mids {}
    set alters {}
    dict for {node rest} $struck {
        set n [expr {max($n, [cibra::rounds::iterations [dict get $los $node] [dict get $his $node]])}]
        lassign [cibra::strike::sense $rest] f cmp
        lappend lines "let b_lo$i = [cibra::strike::num [dict get $los $node]]" "let b_hi$i = [cibra::strike::num [dict get $his $node]]"
        lappend mids "  let b_mid$i = sqrt(b_lo$i * b_hi$i)"
        lappend alters "  alter vi0_[string tolower $node] dc = b_mid$i"
        lappend judge "  let b_x$i = ${f}(v([string tolower $node]))" "  if b_x$i $cmp $th" "    let b_hi$i = b_mid$i" \
            "  else" "    let b_lo$i = b_mid$i" "  end"
        incr i
    }
    lappend lines "let b_n = 0" "while b_n lt $n" {*}$mids {*}$alters "  $tran" {*}$judge \
        "  destroy all" "  let b_n = b_n + 1" "end"
    set i 0
    dict for {node rest} $struck {
        lappend lines "alter vi0_[string tolower $node] dc = 0"
        foreach e {lo hi} {
            set name [cibra::measure::name bisect_$e $node $pt]
            lappend names $name
            lappend lines "let $name = b_$e$i" "print $name"
        }
        incr i
    }
    return [list $lines $names]
}

# The PART session (strike, tp) of VARIANT: the nominal one (one sample,
# the strike's I0 bracket the spec's), a kind's SAMPLES samples drawn after
# the seed SEED (spec mc_seed's by default), its strikes bracketed by spec
# mc_bracket on NOMINAL (the nominal strike session's collect dict).
# dict job names part samples seed variant los his.
proc cibra::montecarlo::plan {s variant part {nominal {}} {samples 1} {seed {}}} {
    set los {}
    set his {}
    if {$variant eq "nominal"} {
        set samples 1
        set seed {}
        set los [dict map {node rest} [Struck $s] {cibra::spec::get strike_i0_lo}]
        set his [dict map {node rest} [Struck $s] {cibra::spec::get strike_i0_hi}]
    } else {
        if {$seed eq ""} { set seed [dict get [cibra::spec::get mc_seed] $variant] }
        cibra::flags::number samples $samples int 1 [cibra::spec::get mc_samples]
        if {$part eq "strike"} {
            lassign [cibra::spec::get mc_bracket] flo fhi
            set i0s [dict get [lindex [dict get $nominal samples] 0] i0]
            set los [dict map {node i} $i0s {expr {$i * $flo}}]
            set his [dict map {node i} $i0s {expr {$i * $fhi}}]
        }
    }
    set lines [list "set numdgt=10"]
    if {$variant ne "nominal"} { lappend lines "setseed $seed" }
    set names {}
    for {set j 1} {$j <= $samples} {incr j} {
        if {$variant ne "nominal"} { lappend lines mc_source }
        lappend lines [Save $part]
        if {$part eq "strike"} {
            lassign [Bisectlines $s s$j $los $his] l n
        } else {
            lassign [Tplines $s s$j] l n
        }
        lappend lines {*}$l
        lappend names {*}$n
    }
    set tag mc_${part}_${variant}_[dict get $s cell]
    if {$part eq "strike"} { append tag _tb[format %.0f [expr {[dict get $s tb] * 1e12}]] }
    append tag _n$samples
    if {$variant ne "nominal"} { append tag _seed$seed }
    set cond [dict create purpose montecarlo part $part variant $variant cell [dict get $s cell] corner [dict get $s corner] \
        tb [dict get $s tb] samples $samples seed $seed]
    return [dict create job [list $tag [deck $s $variant $part] [cibra::control::script [join $lines \n]] $cond] \
        names $names part $part samples $samples seed $seed variant $variant los $los his $his]
}

# The samples of a session's output: dict variant part seed samples dir,
# samples a list of dicts j and, from a strike session, i0 q width (each a
# dict node -> value: the critical I0 in A, its charge in C, the bracket's
# width over its upper end), from a tp session tp (T1, odd, even -> {tplh
# tphl} in s) pair_dtp ((tpLH - tpHL)odd - (tpLH - tpHL)even of the Load3
# stages, s).  Each sample's ends must bracket (BRACKET) and its bisection
# converge (NOCONV).
proc cibra::montecarlo::collect {s plan dir text} {
    set v [cibra::measure::collect $dir $text [dict get $plan names]]
    set out {}
    for {set j 1} {$j <= [dict get $plan samples]} {incr j} {
        if {[dict get $plan part] eq "strike"} {
            lappend out [Strikesample $s $plan $v $j]
        } else {
            lappend out [Tpsample $v $j]
        }
    }
    return [dict create variant [dict get $plan variant] part [dict get $plan part] seed [dict get $plan seed] samples $out dir $dir]
}

proc cibra::montecarlo::Strikesample {s plan v j} {
    set pt s$j
    set what [expr {[dict get $plan variant] eq "nominal" ? "" : " ([dict get $plan variant] sample $j, seed [dict get $plan seed])"}]
    set sample [dict create j $j]
    dict for {node rest} [Struck $s] {
        # The sample's values under the names of cibra::rounds::bisect.
        set w [dict create]
        foreach k {k0 k1} { dict set w [cibra::measure::name vext $node $k] [dict get $v [cibra::measure::name vext $node ${k}_$pt]] }
        foreach e {lo hi} { dict set w [cibra::measure::name bisect_$e $node $pt] [dict get $v [cibra::measure::name bisect_$e $node $pt]] }
        if {[catch {cibra::rounds::bracketed $w $node $pt $rest [dict get $s th] [dict get $plan los $node] [dict get $plan his $node]} b opts]} {
            set id [lindex [dict get $opts -errorcode] 1]
            cibra::report::raise $id "[string range $b [string length "$id: "] end]$what"
        }
        lassign $b lo hi
        cibra::rounds::converged $lo $hi "$node$what"
        dict set sample i0 $node $hi
        dict set sample q $node [expr {$hi * ([dict get $s tb] - [dict get $s ta])}]
        dict set sample width $node [expr {($hi - $lo) / $hi}]
    }
    return $sample
}

proc cibra::montecarlo::Tpsample {v j} {
    set tps {}
    foreach {tag k} [Tpstages] {
        set node [Node $tag [cibra::chain::node $k]]
        set e [expr {($k - 1) % 2 == 0}]
        lappend tps [dict create tplh [dict get $v [cibra::measure::name tplh $node e[expr {$e ? 1 : 0}]_s$j]] \
            tphl [dict get $v [cibra::measure::name tphl $node e[expr {$e ? 0 : 1}]_s$j]]]
    }
    lassign $tps t1 odd even
    return [dict create j $j tp [dict create T1 $t1 odd $odd even $even] \
        pair_dtp [expr {([dict get $odd tplh] - [dict get $odd tphl]) - ([dict get $even tplh] - [dict get $even tphl])}]]
}

# The samples re-run as fresh decks of a session of N samples: the first
# and every spec mc_fresh_step-th after it.
proc cibra::montecarlo::freshpicks {n} {
    set step [cibra::spec::get mc_fresh_step]
    set out {}
    for {set j 1} {$j <= $n} {incr j $step} { lappend out $j }
    return $out
}

# The fresh batch deck of sample J of a kind's session R (a collect dict):
# the session's deck and seed, J mc_source, then every struck node at its
# Q x (1 + qcrit_agree) in one transient and at Q x (1 - qcrit_agree) in
# another, I0 read back from the reported figure (uA).  dict job names j.
proc cibra::montecarlo::freshplan {s r j} {
    set a [cibra::spec::get qcrit_agree]
    set sample [lindex [dict get $r samples] [expr {$j - 1}]]
    set lines [list "set numdgt=10" "setseed [dict get $r seed]" {*}[lrepeat $j mc_source] [Save strike]]
    set names {}
    set i0s [dict create]
    foreach {pt f} [list up [expr {1 + $a}] dn [expr {1 - $a}]] {
        dict for {node rest} [Struck $s] {
            set i [expr {[cibra::strike::i0 read [cibra::strike::i0 show [dict get $sample i0 $node]]] * $f}]
            dict set i0s $node $pt $i
            lappend lines "alter vi0_[string tolower $node] dc = [cibra::strike::num $i]"
        }
        lappend lines [Tran $s]
        dict for {node rest} [Struck $s] {
            set name [cibra::measure::name vext $node agree_${pt}_s$j]
            lappend names $name
            lappend lines "let $name = [lindex [cibra::strike::sense $rest] 0](v([string tolower $node]))" "print $name"
        }
        lappend lines "destroy all"
    }
    set variant [dict get $r variant]
    set tag mc_fresh_${variant}_[dict get $s cell]_tb[format %.0f [expr {[dict get $s tb] * 1e12}]]_seed[dict get $r seed]_s$j
    return [dict create job [list $tag [deck $s $variant strike] [cibra::control::script [join $lines \n]] \
        [dict create purpose montecarlo_fresh variant $variant cell [dict get $s cell] seed [dict get $r seed] sample $j i0 $i0s]] \
        names $names j $j i0 $i0s]
}

# Judge the fresh decks' extremes V (a dict name -> V, of the plans
# PLANS): per node a list of dicts j up dn (1 where the node upset)
# verdict (PASS: upset at Q x 1.02, none at Q x 0.98) bad (the message).
proc cibra::montecarlo::freshjudge {s plans v} {
    set a [cibra::spec::get qcrit_agree]
    set out [dict create]
    foreach p $plans {
        set j [dict get $p j]
        dict for {node rest} [Struck $s] {
            set c [dict create j $j verdict PASS bad {}]
            foreach pt {up dn} f [list [expr {1 + $a}] [expr {1 - $a}]] {
                set vext [dict get $v [cibra::measure::name vext $node agree_${pt}_s$j]]
                set up [cibra::strike::upset $rest $vext [dict get $s th]]
                dict set c $pt $up
                if {[cibra::gate::bound $up [expr {$pt eq "up" ? 1 : 0}] eq] ne "PASS"} {
                    dict set c verdict FAIL
                    dict lappend c bad [format "%s sample %d at Q x %.2f (I0 = %.6g uA): %s (extreme %.4g V vs VDD/2 = %.4g V)" \
                        $node $j $f [cibra::strike::i0 show [dict get $p i0 $node $pt]] \
                        [expr {$up ? "upsets, must not" : "does not upset, must"}] $vext [dict get $s th]]
                }
            }
            dict lappend out $node $c
        }
    }
    return $out
}

# Run the Monte Carlo of cells SETUPS (setup dicts) in three rounds of
# sessions side by side: the nominal sessions; every cell's strike and tp
# sessions of each kind of KINDS, SAMPLES samples; the fresh decks.  SEEDS
# overrides spec mc_seed (a dict kind -> seed).  Returns per setup a dict
# setup nominal kinds: nominal and each kind a dict strike tp (collect
# dicts), a kind's also fresh (node -> list of judged samples).
proc cibra::montecarlo::run {setups samples {kinds {}} {seeds {}}} {
    if {$kinds eq ""} { set kinds $cibra::montecarlo::kinds }
    set plans {}
    foreach s $setups { lappend plans [plan $s nominal strike] [plan $s nominal tp] }
    set runs [cibra::runner::batch [lmap p $plans {dict get $p job}]]
    set nominals [lmap s $setups {
        set plans [lassign $plans ps pt]
        set runs [lassign $runs rs rt]
        dict create strike [collect $s $ps {*}$rs] tp [collect $s $pt {*}$rt]
    }]
    set plans {}
    foreach s $setups n $nominals {
        foreach k $kinds {
            set seed [expr {[dict exists $seeds $k] ? [dict get $seeds $k] : ""}]
            lappend plans [plan $s $k strike [dict get $n strike] $samples $seed] [plan $s $k tp {} $samples $seed]
        }
    }
    set runs [cibra::runner::batch [lmap p $plans {dict get $p job}]]
    set results {}
    set fresh {}
    foreach s $setups {
        set r [dict create]
        foreach k $kinds {
            set plans [lassign $plans ps pt]
            set runs [lassign $runs rs rt]
            set c [collect $s $ps {*}$rs]
            dict set r $k [dict create strike $c tp [collect $s $pt {*}$rt]]
            lappend fresh [lmap j [freshpicks $samples] {freshplan $s $c $j}]
        }
        lappend results $r
    }
    set runs [cibra::runner::batch [concat {*}[lmap f $fresh {lmap p $f {dict get $p job}}]]]
    set out {}
    foreach s $setups n $nominals r $results {
        foreach k $kinds {
            set fresh [lassign $fresh fp]
            set v [dict create]
            foreach p $fp {
                set runs [lassign $runs run]
                lassign $run dir text
                set v [dict merge $v [cibra::measure::collect $dir $text [dict get $p names]]]
            }
            dict set r $k fresh [freshjudge $s $fp $v]
        }
        lappend out [dict create setup $s nominal $n kinds $r]
    }
    return $out
}
