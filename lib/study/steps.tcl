# steps.tcl -- the main job's steps.  Each returns a dict: rows (the
# figure rows {figure value unit limit kind} it measured, added by run),
# files (what it wrote), and what the reports need of it.

# Characterise the drawn cells and write the set's Liberty: the drive of
# each cell, the match of a cell sized to another's, each cell's area.
proc cibra::study::Characterise {cells kit corner lib} {
    Step "characterise [llength $cells] cells at $corner"
    set chars [cibra::char::cellset [lmap c $cells {list [dict get $c netlist] [dict get $c cell]}] $kit $corner]
    file mkdir [file dirname $lib]
    cibra::liberty::write $lib cibra_$corner $kit $corner $chars
    set rows [Drive $cells $chars]
    foreach c $chars {
        lappend rows [list area.[dict get $c name] [dict get $c area] um2 - report]
    }
    return [dict create rows $rows files [list $lib]]
}

# The drive of each cell (from its DC session) and, for a cell sized to
# match another's, the relative difference of each network, gated at
# spec drive_match.
proc cibra::study::Drive {cells chars} {
    set by [dict create]
    foreach c $chars { dict set by [dict get $c name] $c }
    set rows {}
    foreach c $cells {
        set cell [dict get $c cell]
        dict for {out nets} [dict get $by $cell drive] {
            dict for {net i} $nets {
                lappend rows [list drive.$cell.$out.$net $i A - report]
                set m [dict get $c matches]
                if {$m eq ""} continue
                # The same output pin, or the matched cell's one output (the
                # buffer's X against the inverter's Y).
                set refs [dict get $by $m drive]
                set rout [expr {[dict exists $refs $out] || [dict size $refs] != 1 ? $out : [lindex [dict keys $refs] 0]}]
                if {![dict exists $refs $rout]} {
                    cibra::report::raise BADVALUE "$cell matches $m, which has no output $out"
                }
                set ref [dict get $refs $rout $net]
                lappend rows [list drive.$cell.$out.$net.rel_to_$m [expr {abs($i - $ref) / $ref}] ratio \
                    [cibra::spec::get drive_match] max]
            }
        }
    }
    return $rows
}

# The Liberty against fresh transistor runs: a figure per cell, arc (or
# pin) and entry type, its worst error against its limit.
proc cibra::study::Verify {lib cells kit corner} {
    Step "verify $lib against transistor runs"
    set rows [Verifyrows $lib $cells $kit $corner]
    return [dict create rows $rows]
}

# The rows of verify on LIB: per cell, arc and entry type its worst error
# against its limit (verify.CELL.ARC.ENTRY; internal_power.* for power).
proc cibra::study::Verifyrows {lib cells kit corner} {
    set rows {}
    foreach r [cibra::verify::verify $lib [file dirname [dict get [lindex $cells 0] netlist]] $kit $corner] {
        dict with r {
            set figure verify.$cell.$arc.$entry
            if {$entry in {rise_power fall_power}} { set figure internal_power.$cell.$arc.$entry }
            lappend rows [list $figure $err [cibra::verify::unit $entry] $limit max]
        }
    }
    return $rows
}

# OpenSTA and Yosys read the Liberty with no warning; Yosys maps small
# designs onto it (inv4, and the 3-bit ripple adder, also by its ordinary
# flow: synth, abc -liberty) and OpenSTA times them, the adder's worst path
# written to reports/, and reports the adder's power; a two-stage path and
# its power in OpenSTA agree with ngspice, and so does the adder's path
# that the SET study's inputs sensitise (Adderpath).
proc cibra::study::Signoff {lib first kit corner out} {
    Step "sign-off: OpenSTA and Yosys read $lib, Yosys maps inv4 and adder3, OpenSTA times them and the adder's power, a two-stage path and its power, the adder's sensitised path"
    set rows [Readcheck $lib]
    set files {}
    set cases [file join $::cibra::root tests cases]
    set name [file rootname [file tail $lib]]
    foreach {design top} {inv4.v inv4 adder3.v adder3} {
        set m [Mapped $lib $name [file join $cases $design] $top $kit]
        lappend rows {*}[dict get $m rows]
        if {![dict exists $m timed]} continue
        if {$top eq "adder3"} {
            set adder [dict get $m mapped]
            lappend files [Pathreport [file join $out reports sta_adder3.md] $name [dict get $m mapped] [dict get $m timed]]
            lappend rows {*}[Default $lib $name [file join $cases $design] $top]
        }
    }
    set activity [cibra::spec::get power_activity]
    set two [file join $cases two_stage.v]
    set r [cibra::path::check $lib [dict get $first netlist] $two two_stage a y $kit $corner]
    foreach e {rise fall} {
        lappend rows [list path.two_stage.${e}_err [expr {abs([dict get $r $e err])}] ratio [cibra::spec::get tol_path] max] \
            [list path.two_stage.${e}_simulated [dict get $r $e simulated] s - report] \
            [list path.two_stage.${e}_timed [dict get $r $e timed] s - report]
    }
    if {[info exists adder]} {
        lappend rows {*}[Adderpath $lib $adder [file dirname [dict get $first netlist]] $kit $corner]
    }
    set pc [cibra::path::powercheck $lib [dict get $first netlist] $two two_stage $activity $kit $corner]
    lappend rows [list power.two_stage.err [expr {abs([dict get $pc err])}] ratio [cibra::spec::get tol_path] max] \
        [list power.two_stage.simulated [dict get $pc simulated] W - report] \
        [list power.two_stage.timed [dict get $pc timed] W - report]
    return [dict create rows $rows files $files]
}

# The mapped adder's path that the inputs of the SET study sensitise
# ("Modeling the Effects of Broadening and Degradation of Single Event
# Transient Pulses in Integrated Circuits", section III.D, Table 7:
# (a0a1a2 b0b1b2 Cin) = (010 100 1), the SET entering at the first stage
# and reaching s2), timed in OpenSTA with the other inputs held by
# set_case_analysis and simulated with them tied at those levels; each
# edge's error gated at spec tol_path.  The path starts at cin: there
# 2 + 1 + 1 = 4 and cin's toggle makes it 3, flipping s2 through the carry
# of all three bits; a0's toggle (5) leaves s2, b0's moves it too but
# enters through bit 0's sum logic.  The cells' netlists are CELL.sp in
# DIR (tests/cases/cells.txt).
proc cibra::study::Adderpath {lib mapped dir kit corner} {
    # The other inputs at the SET study's levels (cibra::adder's struck
    # vector), as the RTL's bus bits: a0 -> a[0].
    set sides {}
    dict for {port level} $cibra::adder::struck {
        if {$port eq "cin"} continue
        regexp {^([a-z]+)([0-9]+)$} $port -> bus bit
        dict set sides "$bus\[$bit\]" $level
    }
    set cells [lsort -unique [lmap i [dict get [cibra::verilog::netlist $mapped adder3] instances] {lindex $i 1}]]
    set spice [lmap c $cells {file join $dir $c.sp}]
    set r [cibra::path::check $lib $spice $mapped adder3 cin {s[2]} $kit $corner $sides]
    set rows {}
    foreach e {rise fall} {
        lappend rows [list path.adder3.${e}_err [expr {abs([dict get $r $e err])}] ratio [cibra::spec::get tol_path] max] \
            [list path.adder3.${e}_simulated [dict get $r $e simulated] s - report] \
            [list path.adder3.${e}_timed [dict get $r $e timed] s - report]
    }
    return $rows
}

# A design mapped by Yosys onto the Liberty, timed in OpenSTA (and the
# adder's power at the spec's activity): {rows, mapped FILE and timed DICT
# where it mapped}.  A design left with cells the library lacks fails its
# foreign_cells figure, counted from Yosys's statistics of the run.
proc cibra::study::Mapped {lib name design top kit} {
    set p yosys.$name.$top
    if {[catch {cibra::yosys::map $lib $design $top} mapped opts]} {
        if {[lindex [dict get $opts -errorcode] 1] ne "UNMAPPED"} { return -options $opts $mapped }
        # At least 1, as it left some.
        set n 0
        dict for {type k} [cibra::yosys::leftover [file join [cibra::tools::lastrun] left.json]] { incr n $k }
        return [dict create rows [list [list $p.foreign_cells [expr {max($n, 1)}] count 0 eq]]]
    }
    set sdc [cibra::sta::sdcdict $kit]
    set rows [list [list $p.foreign_cells 0 count 0 eq] \
        [list $p.cells [llength [dict get [cibra::verilog::netlist $mapped $top] instances]] count - report]]
    set t [cibra::sta::pathdelay $lib $mapped $top $sdc]
    if {$top eq "adder3"} {
        lappend rows [list sta.$name.adder3.worst_arrival [expr {max([dict get $t rise], [dict get $t fall])}] s - report]
        set pw [cibra::sta::power $lib $mapped adder3 $sdc [cibra::spec::get power_activity]]
        foreach part {total internal switching leakage} {
            lappend rows [list power.$name.adder3.$part [dict get $pw $part] W - report]
        }
    } else {
        foreach e {rise fall} {
            lappend rows [list sta.$name.${top}_mapped.arrival_$e [dict get $t $e] s - report]
        }
    }
    return [dict create rows $rows mapped $mapped timed $t]
}

# Yosys's ordinary flow (synth; abc -liberty with ABC's default script) on
# a design: whether it ran (a failure, such as ABC's stop on a library
# without a buffer, is a FAIL with Yosys's message on stderr), its cells,
# the ones that are not the library's (0 to pass), and the chip area by the
# library's cell areas.
proc cibra::study::Default {lib name design top} {
    set p yosys.$name.$top
    if {[catch {cibra::yosys::default $lib $design $top} d opts]} {
        if {[lindex [dict get $opts -errorcode] 1] ne "TOOLFAIL"} { return -options $opts $d }
        cibra::report::warn TOOLFAIL $d
        return [list [list $p.default_abc.failed 1 count 0 eq]]
    }
    set foreign 0
    foreach n [dict values [dict get $d foreign]] { incr foreign $n }
    return [list [list $p.default_abc.failed 0 count 0 eq] \
        [list $p.default_abc.cells [dict get $d cells] count - report] \
        [list $p.default_abc.foreign_cells $foreign count 0 eq] \
        [list $p.chip_area [dict get $d area] um2 - report]]
}

# OpenSTA and Yosys read a Liberty: the warnings each prints in its own
# output (OpenSTA's "Warning NNNN:" lines, Yosys's log's "Warning:" lines)
# are figures, 0 to pass; an error of either is a tool failure (TOOLFAIL).
proc cibra::study::Readcheck {lib} {
    set name [file rootname [file tail $lib]]
    set r [cibra::sta::readlog $lib]
    if {[llength [dict get $r errors]]} {
        cibra::report::raise TOOLFAIL "sta failed on reading $lib: [join [concat [dict get $r errors] [dict get $r warnings]] {; }]"
    }
    set y [cibra::yosys::readlog $lib]
    return [list [list sta.read_liberty.$name.warnings [llength [dict get $r warnings]] count 0 eq] \
        [list yosys.read_liberty.$name.warnings [llength [dict get $y warnings]] count 0 eq]]
}

# The kit's own cells (kits/KIT.tcl stdcells crosscheck) from their plain
# netlist and from their layout, at the corners of the study's corner-RC
# pairs taken from layout, with each of the kit's model libraries, against
# the kit's shipped tables; each cross-check Liberty read (and at the
# kit's three corners mapped) like the set's; the drive of the drive cell's
# transistors with and without their stress terms; the plot of the worst
# table.  The kit's reduced-supply corners (crosscheck reduced) go through
# the same, with the CI sample (-corners sample) its crosscheck sample's
# corners, cells, netlists and libraries only.  Returns the rows, the plot, and for
# kit.md the cross-check's result, the drive rows and text.
proc cibra::study::Kit {kit corner out} {
    set x [cibra::kit::get $kit stdcells crosscheck]
    set cells [dict get $x cells]
    set layout [lmap {c rc} [corners $kit $corner] {
        expr {[string match *@layout $c] ? [lindex [split $c @] 0] : [continue]}
    }]
    set modelsets [cibra::kit::modelsets $kit]
    set corners [lmap c $layout {expr {$c in [dict get $x reduced] ? [continue] : $c}}]
    set red [Kitreduced $kit $x [lmap c $layout {expr {$c in [dict get $x reduced] ? $c : [continue]}}] $modelsets]
    Step "kit cross-check: [llength $cells] cells x [join $corners {, }] x plain, extracted x [join $modelsets {, }] models against the shipped tables; at reduced supply [llength [dict get $red cells]] cells x [join [dict get $red corners] {, }] x [join [dict get $red sources] {, }] x [join [dict get $red models] {, }] models"
    set r [cibra::kitcompare::crosscheck $kit $cells $corners {} {plain extracted} $modelsets]
    set rr [dict create]
    if {[llength [dict get $red corners]]} {
        set rr [cibra::kitcompare::crosscheck $kit [dict get $red cells] [dict get $red corners] {} [dict get $red sources] [dict get $red models]]
    }
    set rows {}
    foreach {res mapped} [list $r 1 $rr 0] {
        dict for {source bymodels} $res {
            dict for {models bycorner} $bymodels {
                dict for {c bycell} $bycorner {
                    dict for {cell result} $bycell {
                        lappend rows {*}[cibra::kitcompare::figures $result]
                    }
                    set klib [dict get $result lib]
                    lappend rows {*}[Readcheck $klib]
                    if {!$mapped} continue
                    lappend rows {*}[Default $klib [file rootname [file tail $klib]] [file join $::cibra::root tests cases adder3.v] adder3]
                }
            }
        }
    }
    set drive [cibra::kitdrive::idsat $kit [dict get $x drive] $corners $modelsets]
    if {[llength [dict get $red corners]]} {
        lappend drive {*}[cibra::kitdrive::idsat $kit [dict get $x drive] [dict get $red corners] [dict get $red models]]
    }
    set driverows [cibra::kitdrive::figures $drive]
    set png [file join $out reports kit_worst.png]
    file mkdir [file dirname $png]
    set worst [cibra::kitreport::plot $r $png]
    set all $r
    dict for {source bymodels} $rr {
        dict for {models bycorner} $bymodels {
            dict for {c bycell} $bycorner { dict set all $source $models $c $bycell }
        }
    }
    return [dict create rows [concat $rows $driverows] files [list $png] crosscheck $all driverows $driverows \
        text [cibra::kitreport::reduced $rr $drive [dict get $red corners]][cibra::kitreport::markdown $all $worst [file tail $png] [dict get $x drive]]]
}

# The reduced-supply part of the kit cross-check: {corners cells models
# sources}, the study's reduced CORNERS with all cells, MODELSETS and both
# netlists, or with the CI sample (-corners sample) those of the kit's
# crosscheck sample, each of which must be one of them.
proc cibra::study::Kitreduced {kit x corners modelsets} {
    variable sample
    set out [dict create corners $corners cells [dict get $x cells] models $modelsets sources {plain extracted}]
    if {!$sample} { return $out }
    set s [dict get $x sample]
    foreach {key from} [list corners $corners cells [dict get $x cells] models $modelsets sources {plain extracted}] {
        if {![dict exists $s $key]} continue
        foreach v [dict get $s $key] {
            if {$v ni $from} {
                cibra::report::raise BADSPEC "kit $kit: the crosscheck sample's $key names $v, which is not one of [join $from {, }]"
            }
        }
        dict set out $key [dict get $s $key]
    }
    return $out
}

# The SET study on the chains, each with the input at 0 and at 1, all
# chains' sessions side by side round by round (lib/set/rounds.tcl), the
# models with the corner's k found first (lib/set/kinject.tcl): widths,
# tpLH/tpHL, the models, critical charges; on the Load3 chains the tp gate
# (every stage's tpLH and tpHL against its kind's, where a Load3 stage's
# fault is caught), its worst per quantity a figure; then the seegen
# cross-check of the strike on a Load1 chain of the first cell.  Returns
# the rows and the chain tables of set.md.
proc cibra::study::Set {chains netlist cell kit corner} {
    set adders [lmap c $chains {expr {[dict get $c kind] eq "adder" ? $c : [continue]}}]
    set all $chains
    set chains [lmap c $chains {expr {[dict get $c kind] eq "adder" ? [continue] : $c}}]
    Step "SET: k of $corner at every stage kind of the study; [llength $chains] chains x 2 inputs: widths in windows, tpLH/tpHL, models, critical charges"
    # k of the corner, once, before any chain: every stage kind of the
    # study's chain list and of the chains run (lib/set/kinject.tcl).
    set kc [cibra::kinject::corner $kit $corner [cibra::kinject::kinds $kit \
        [concat [chains [file join $::cibra::root tests cases chains.txt]] $all]]]
    set setups {}
    set sizes {}
    foreach c $chains {
        foreach input {0 1} {
            set s [cibra::rounds::setup [dict get $c netlist] [dict get $c cell] [dict create kit $kit corner $corner \
                kind [dict get $c kind] odd-cell [dict get $c odd] length [cibra::spec::get chain_length] \
                input $input tb [dict get $c tb]]]
            lappend setups [dict set s kfit [dict get $kc fit]]
            lappend sizes [dict get $c size]
        }
    }
    set results [lmap r [cibra::rounds::studies $setups] size $sizes {dict set r size $size}]
    set rows [cibra::kreport::figures $kc]
    foreach r $results {
        lappend rows {*}[cibra::chainreport::figures $r]
        if {[dict get $r setup chain kind] ne "load3"} continue
        set g [cibra::chainfit::tpgate [dict get $r r1 tps] [dict get $r r1 kinds]]
        dict for {q worst} [dict get $g worst] {
            # Each stage's error over its limit (tol): at most 1.
            lappend rows [list [cibra::chainreport::prefix $r].tp_stage.$q.worst_of_limit $worst ratio 1 max]
        }
    }
    set text [cibra::kreport::markdown $kc]\n[cibra::chainreport::markdown $results]
    set adderresults {}
    foreach a $adders {
        Step "SET in the adder [dict get $a cell] (scope [dict get $a scope]): Table 7, critical charges of its nodes and outputs"
        set net [cibra::adder::netlist $kit [file join [dict get $a netlist] [dict get $a cell].sp] [dict get $a cell]]
        set s [cibra::adderset::setup $kit $corner $net [dict get $a tb] [dict get $a scope]]
        set r [cibra::adderset::study [dict set s kfit [dict get $kc fit]] adder]
        lappend adderresults $r
        lappend rows {*}[cibra::adderreport::figures $r]
        append text \n[cibra::adderreport::markdown $r]
    }
    Step "seegen cross-check of the strike"
    set g [cibra::seegen::check $netlist $cell -kit $kit -corner $corner]
    lappend rows {*}[cibra::seegen::figures $g]
    return [dict create rows $rows text $text results $results adders $adderresults k $kc]
}

# The method comparison at CORNER (lib/set/methods.tcl): the SET step's
# chain and adder results SET, each point predicted by the four methods
# (b and d from the corner's Liberty LIB), their figures, an error
# histogram per method (PNGs under OUT/reports) and the text of
# methods.md.  Another supply's results and Liberty go through the same.
proc cibra::study::Methods {set lib kit corner out} {
    Step "method comparison at $corner: four predictions of every scored width against the simulation, error histograms"
    set m [cibra::methods::study [dict get $set results] [dict get $set adders] $lib $kit $corner]
    set entries [dict get $m entries]
    set rows {}
    foreach e $entries { lappend rows {*}[cibra::methodreport::figures $e] }
    lappend rows {*}[cibra::methodreport::histfigures $entries]
    set dir [file join $out reports]
    file mkdir $dir
    set files {}
    set pngs [dict create]
    foreach k $cibra::methods::methods {
        dict set pngs $k method_$k.png
        lappend files [cibra::methodreport::plot $entries $k [file join $dir method_$k.png]]
    }
    return [dict create rows $rows files $files \
        text [cibra::methodreport::markdown $entries $pngs $corner [dict get $m missing]]]
}
