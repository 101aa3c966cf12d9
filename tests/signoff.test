# signoff.test -- the Liberty sign-off through OpenSTA and Yosys (issue 2,
# part 4): sta reads every written file with no warning and no error; Yosys
# maps a small design with only our cells; OpenSTA times it; a two-stage path
# timed in OpenSTA agrees with the same path at transistor level within
# spec tol_path, and the path gate fails just past its limit on each side.
source [file join [file dirname [info script]] common.tcl]

# ---- the Liberty under test: written afresh by the project -------------------
set tmp [file join [temporaryDirectory] signoff]
file mkdir $tmp
set lib [file join $tmp cibra_inv_1.lib]
set spice [file join $::cases cibra_inv_1.sp]
set two [file join $::cases two_stage.v]
lassign [::cibra_cli liberty $spice --cell cibra_inv_1 -o $lib] libexit libout
if {$libexit != 0} { error "cibra liberty failed ($libexit): $libout" }

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh; return $f }

# A copy of the library with the first table row one value short; returns
# {file line table} of the planted defect.
proc plant_short_row {lib out} {
    set lines [split [slurp $lib] \n]
    set i [lsearch -regexp $lines {^\s*values \("}]
    set table {}
    for {set j $i} {$j >= 0} {incr j -1} {
        if {[regexp {^\s*([a-z_]+) \(} [lindex $lines $j] -> g] && $g ni {values index_1 index_2}} { set table $g; break }
    }
    set row [lindex $lines $i]
    regexp {^(\s*values \(")([^"]*)(".*)$} $row -> head nums tail
    set nums [join [lrange [split $nums ,] 0 end-1] ,]
    lset lines $i $head$nums$tail
    spit $out [join $lines \n]
    return [list $out [expr {$i + 1}] $table]
}

# ---- 1. OpenSTA reads every file with no warning and no error --------------------

test signoff-read-1 {sta reads the freshly written Liberty with no warning} -body {
    file isdirectory [cibra::sta::readcheck $lib]
} -result 1

test signoff-read-2 {sta reads every committed Liberty sample with no warning} -body {
    set files [glob -nocomplain -directory [file join $::cibra::root liberty] *.lib]
    set ok 0
    foreach f $files { cibra::sta::readcheck $f; incr ok }
    expr {$ok == [llength $files] && $ok > 0}
} -result 1

test signoff-read-3 {a table row of the wrong length makes sta warn: STAWARN with the warning} -body {
    lassign [plant_short_row $lib [file join $tmp short_row.lib]] bad line table
    set got [::cibra_error {cibra::sta::readcheck $bad}]
    expr {$got eq [list STAWARN "STAWARN: sta warned on reading $bad: Warning 1259: $bad line $line, $table row has 6 columns but axis has 7."]
          ? "ok" : $got}
} -result ok

test signoff-read-4 {a syntax error is an sta error: TOOLFAIL} -body {
    set bad [spit [file join $tmp syntax.lib] [string map {{library (} {library ((}} [slurp $lib]]]
    set got [::cibra_error {cibra::sta::readcheck $bad}]
    expr {$got eq [list TOOLFAIL "TOOLFAIL: sta failed on reading $bad: check: Error: 164 $bad line 3, syntax error"]
          ? "ok" : $got}
} -result ok

test signoff-read-5 {sta crashing (SIGSEGV) is TOOLFAIL, never a pass} -setup {
    set fake [spit [file join $tmp fake_sta_segv] "#!/bin/sh\nkill -SEGV \$\$\n"]
    file attributes $fake -permissions 0755
    set ::env(CIBRA_STA) $fake
} -body {
    ::cibra_error {cibra::sta::readcheck $lib}
} -cleanup {
    unset ::env(CIBRA_STA)
} -match glob -result {TOOLFAIL {TOOLFAIL: sta crashed (SIGSEGV) on reading *cibra_inv_1.lib; last lines: }}

test signoff-read-6 {sta exiting 139 is TOOLFAIL} -setup {
    set fake [spit [file join $tmp fake_sta_139] "#!/bin/sh\necho Segmentation fault\nexit 139\n"]
    file attributes $fake -permissions 0755
    set ::env(CIBRA_STA) $fake
} -body {
    ::cibra_error {cibra::sta::readcheck $lib}
} -cleanup {
    unset ::env(CIBRA_STA)
} -match glob -result {TOOLFAIL {TOOLFAIL: sta exited 139 on reading *cibra_inv_1.lib; last lines: Segmentation fault}}

test signoff-read-6b {a tool that is not there is NOTOOL} -setup {
    set ::env(CIBRA_YOSYS) [file join $tmp no_such_yosys]
} -body {
    ::cibra_error {cibra::sta::yosysmap $lib [file join $::cases inv4.v] inv4}
} -cleanup {
    unset ::env(CIBRA_YOSYS)
} -result {NOTOOL {NOTOOL: yosys not found (PATH or $CIBRA_YOSYS)}}

test signoff-read-7 {a file kind sta does not read is bad input} -body {
    ::cibra_error {cibra::sta::readcheck [file join $tmp x.txt]}
} -match glob -result {BADVALUE {BADVALUE: readcheck: *x.txt is neither .lib, .spef nor .sdf}}

test signoff-read-8 {an SDF written by OpenSTA for the two-stage path reads back with no warning} -body {
    set sdf [cibra::sta::writesdf $lib $two two_stage [file join $tmp two_stage.sdf]]
    list [regexp {\(IOPATH A Y } [slurp $sdf]] [file isdirectory [cibra::sta::readcheck $sdf -libs $lib -netlist $two -top two_stage]]
} -result {1 1}

# SPEF: the project writes none yet; the check is exercised on a small one
# (net n1 of the two-stage path, no parasitic value) and on a planted defect.
set spefhead [join {{*SPEF "IEEE 1481-1998"} {*DESIGN "two_stage"} {*DATE "-"} {*VENDOR "Cibra"}
    {*PROGRAM "Cibra"} {*VERSION "0.1"} {*DESIGN_FLOW "NETLIST_TYPE_VERILOG"} {*DIVIDER /}
    {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 OHM}
    {*L_UNIT 1 HENRY} {} {*D_NET n1 0} {*CONN} {*I u0:Y O} {*I u1:A I} {*END} {}} \n]

test signoff-read-9 {a SPEF of the two-stage path reads with no warning} -body {
    set spef [spit [file join $tmp two_stage.spef] $spefhead]
    file isdirectory [cibra::sta::readcheck $spef -libs $lib -netlist $two -top two_stage]
} -result 1

test signoff-read-10 {a SPEF naming a net the design lacks makes sta warn: STAWARN} -body {
    set spef [spit [file join $tmp bad.spef] "$spefhead*D_NET n9 0\n*CONN\n*I u0:Y O\n*END\n"]
    set line [llength [split $spefhead \n]]
    set got [::cibra_error {cibra::sta::readcheck $spef -libs $lib -netlist $two -top two_stage}]
    expr {$got eq [list STAWARN "STAWARN: sta warned on reading $spef: Warning 1650: $spef line $line, net n9 not found."]
          ? "ok" : $got}
} -result ok

test signoff-read-11 {a netlist that does not link (cell missing from the library) is TOOLFAIL} -body {
    set v [spit [file join $tmp nolink.v] "module nolink (a, y);\n  input a;\n  output y;\n  cibra_nand2_1 u0 (.A(a), .B(a), .Y(y));\nendmodule\n"]
    set spef [spit [file join $tmp nolink.spef] [string map {two_stage nolink} $spefhead]]
    ::cibra_error {cibra::sta::readcheck $spef -libs $lib -netlist $v -top nolink}
} -match glob -result {TOOLFAIL {TOOLFAIL: sta failed on reading *nolink.spef: link_design: link_design nolink failed; Warning 199: *nolink.v line 4, module cibra_nand2_1 not found for instance u0.}}

# ---- 2. Yosys maps a small design onto the library -----------------------------

test signoff-yosys-1 {Liberty functions read as truth vectors} -body {
    list [cibra::sta::truth (!A) A] [cibra::sta::truth {!(A&B)} {A B}] [cibra::sta::truth {A B} {A B}] \
        [cibra::sta::truth {A'+B'} {A B}] [cibra::sta::truth {(A^B)} {A B}] [cibra::sta::truth {!A | !B} {A B}]
} -result {10 1110 0001 1110 0110 1110}

test signoff-yosys-2 {mapping plan: an inverter-only library is mapped by techmap onto its inverter} -body {
    dict remove [cibra::sta::plan [cibra::sta::libcells $lib]] sequential
} -result {classes 1 buffer 0 flow techmap inverter cibra_inv_1 in A out Y}

test signoff-yosys-3 {mapping plan: three cell classes go through abc -liberty; two inverters are one class; without a buffer ABC's classic mapper} -body {
    set c {name x area 1 sequential 0}
    set cells [list [dict merge $c {name i1 inputs A outputs Y functions {Y (!A)}}] \
                    [dict merge $c {name i2 inputs A outputs Y functions {Y !A}}] \
                    [dict merge $c {name n2 inputs {A B} outputs Y functions {Y {!(A&B)}}}] \
                    [dict merge $c {name o2 inputs {A B} outputs Y functions {Y {!(A|B)}}}]]
    set withbuf [concat $cells [list [dict merge $c {name b1 inputs A outputs X functions {X A}}]]]
    list [dict get [cibra::sta::plan $cells] flow] [dict get [cibra::sta::plan $cells] classes] \
        [dict get [cibra::sta::plan [lrange $cells 0 2]] flow] \
        [dict get [cibra::sta::plan $cells] script] [dict get [cibra::sta::plan $withbuf] script]
} -result {abc 3 techmap {+strash;ifraig;scorr;dc2;dretime;strash;map;topo} {}}

test signoff-yosys-4 {mapping plan: fewer than 3 classes and no inverter is NOCELL} -body {
    ::cibra_error {cibra::sta::plan [list {name n2 area 1 sequential 0 inputs {A B} outputs Y functions {Y {!(A&B)}}}]}
} -result {NOCELL {NOCELL: the library has 1 cell classes (abc needs 3) and no inverter (function !A) to map onto}}

test signoff-yosys-5 {Yosys maps inv4 with only the library's cells, one inverter per output} -body {
    set mapped [cibra::sta::yosysmap $lib [file join $::cases inv4.v] inv4]
    set v [cibra::sta::verilog $mapped inv4]
    set cells [lsort -unique [lmap i [dict get $v instances] {lindex $i 1}]]
    set pairs [lsort [lmap i [dict get $v instances] {list [dict get [lindex $i 2] A] [dict get [lindex $i 2] Y]}]]
    list $cells $pairs
} -result {cibra_inv_1 {{{a[0]} {y[0]}} {{a[1]} {y[1]}} {{a[2]} {y[2]}} {{a[3]} {y[3]}}}}

test signoff-yosys-6 {OpenSTA times the mapped netlist: an inverting path, rise after fall} -body {
    set mapped [cibra::sta::yosysmap $lib [file join $::cases inv4.v] inv4]
    set t [cibra::sta::pathdelay $lib $mapped inv4 [cibra::sta::sdcdict] {a[2]} {y[2]}]
    list [dict get $t rise_input] [dict get $t fall_input] [expr {[dict get $t rise] > 0 && [dict get $t fall] > 0}]
} -result {fall rise 1}

test signoff-yosys-7 {a design needing a cell the library lacks (y = a & b) fails, naming the cell} -body {
    ::cibra_error {cibra::sta::yosysmap $lib [file join $::cases and2.v] and2}
} -result {UNMAPPED {UNMAPPED: yosys left cells the library cibra_inv_1.lib lacks in and2 (and2.v): $_AND_ x1}}

# The committed sample of the cell set (INV, NAND2, NOR2): Yosys maps the
# 3-bit ripple adder RTL onto its cells only, the mapped netlist adds (every
# one of the 128 input vectors, evaluated through the library's own
# functions), and OpenSTA times it with no warning.
set setlib [file join $::cibra::root liberty cibra_tt_025C_1v80.lib]

proc ::eval_mapped {lib mapped top} {
    set funcs [dict create]
    foreach c [cibra::sta::libcells $lib] {
        set out [lindex [dict get $c outputs] 0]
        dict set funcs [dict get $c name] [list [dict get $c inputs] $out \
            [cibra::sta::truth [dict get $c functions $out] [dict get $c inputs]]]
    }
    set v [cibra::sta::verilog $mapped $top]
    set bad 0
    for {set k 0} {$k < 128} {incr k} {
        set val [dict create]
        foreach i {0 1 2} { dict set val a\[$i\] [expr {($k >> $i) & 1}]; dict set val b\[$i\] [expr {($k >> ($i + 3)) & 1}] }
        dict set val cin [expr {($k >> 6) & 1}]
        set todo [dict get $v instances]
        while {[llength $todo]} {
            set left {}
            foreach inst $todo {
                lassign $inst name cell pins
                lassign [dict get $funcs $cell] ins out vector
                set ready 1; set row 0; set j 0
                foreach p $ins {
                    if {![dict exists $val [dict get $pins $p]]} { set ready 0; break }
                    set row [expr {$row | ([dict get $val [dict get $pins $p]] << $j)}]
                    incr j
                }
                if {$ready} { dict set val [dict get $pins $out] [string index $vector $row] } else { lappend left $inst }
            }
            if {[llength $left] == [llength $todo]} { error "mapped netlist has a loop or an undriven net" }
            set todo $left
        }
        set sum [expr {($k & 7) + (($k >> 3) & 7) + (($k >> 6) & 1)}]
        set got [expr {[dict get $val s\[0\]] | ([dict get $val s\[1\]] << 1) | ([dict get $val s\[2\]] << 2) | ([dict get $val cout] << 3)}]
        if {$got != $sum} { incr bad }
    }
    return $bad
}

test signoff-adder-1 {Yosys maps the adder RTL onto the set with abc -liberty: only INV, NAND2, NOR2 of ours, and it adds} -body {
    set mapped [cibra::sta::yosysmap $setlib [file join $::cases adder3.v] adder3]
    set v [cibra::sta::verilog $mapped adder3]
    set kinds [lsort -unique [lmap i [dict get $v instances] {regsub {_[0-9p]+$} [lindex $i 1] {}}]]
    list [dict get [cibra::sta::plan [cibra::sta::libcells $setlib]] flow] $kinds \
        [expr {[llength [dict get $v instances]] > 10}] [eval_mapped $setlib $mapped adder3]
} -result {abc {cibra_inv cibra_nand2 cibra_nor2} 1 0}

test signoff-adder-2 {OpenSTA times the mapped adder with no warning: both output edges, through several stages} -body {
    set mapped [cibra::sta::yosysmap $setlib [file join $::cases adder3.v] adder3]
    set t [cibra::sta::pathdelay $setlib $mapped adder3 [cibra::sta::sdcdict]]
    list [expr {[dict get $t rise] > 200e-12 && [dict get $t rise] < 2e-9}] \
        [expr {[dict get $t fall] > 200e-12 && [dict get $t fall] < 2e-9}] \
        [expr {[regexp -all {\(cibra_} [dict get $t report]] >= 4}]
} -result {1 1 1}

test signoff-adder-3 {a mapped netlist with a gate's function planted wrong is caught by the adder check} -body {
    set mapped [cibra::sta::yosysmap $setlib [file join $::cases adder3.v] adder3]
    set text [cibra::deck::slurp $mapped]
    set f [makeFile [regsub {cibra_nor2_1} $text cibra_nand2_1] wrong_adder.v]
    expr {[eval_mapped $setlib $f adder3] > 0}
} -result 1

# ---- 3. SDC, timed paths, report_dcalc ---------------------------------------------

test signoff-sdc-1 {the SDC written into the run folder is the spec's: period, input transition, load, no derate} -body {
    set t [cibra::sta::pathdelay $lib $two two_stage [cibra::sta::sdcdict] a y]
    set text [slurp [dict get $t sdc]]
    list [expr {$text eq [cibra::sta::sdc [cibra::sta::sdcdict]]}] \
        [regexp -line {^create_clock -name vclk -period 10$} $text] \
        [regexp -line {^set_input_transition 0\.1 \[all_inputs\]$} $text] \
        [regexp -line {^set_load 0\.01 \[all_outputs\]$} $text] \
        [regexp -line {^set_timing_derate} $text] [regexp -line {^set_units -time ns -capacitance pF$} $text]
} -result {1 1 1 1 0 1}

test signoff-sdc-2 {SDC units that do not match the library make sta warn: STAWARN} -body {
    set d [dict merge [cibra::sta::sdcdict] {time_unit 1e-12}]
    set got [::cibra_error {cibra::sta::pathdelay $lib $two two_stage $d a y}]
    lindex $got 0
} -result STAWARN

test signoff-dcalc-1 {report_dcalc of u0 A -> Y: both arcs, Delay and Slew equal to the table at the arc's slew and load} -body {
    set d [cibra::sta::dcalc $lib $two two_stage u0 A Y]
    set tree [cibra::liberty::read $lib]
    set cell [lindex [cibra::liberty::children $tree cell] 0]
    set arc [lindex [cibra::liberty::arcs $cell [cibra::liberty::templates $tree]] 0]
    set pinA [lindex [cibra::liberty::children $cell pin] 0]
    set slew [expr {[cibra::spec::get sdc_input_transition] / 1e-9}]
    set expect {}
    set got {}
    # u0/Y falls while u1/A falls: fall_capacitance; rises: rise_capacitance.
    foreach {q t cap} {cell_fall fall_transition fall_capacitance cell_rise rise_transition rise_capacitance} {
        set c [cibra::liberty::attr $pinA $cap]
        lappend expect [expr {[cibra::liberty::interp [dict get $arc tables $q] $slew $c] * 1e-9}] \
                       [expr {[cibra::liberty::interp [dict get $arc tables $t] $slew $c] * 1e-9}]
        lappend got [dict get $d $q] [dict get $d $t]
    }
    list [lmap a [dict get $d arcs] {lrange $a 0 1}] [::tolerance_match [list $expect 0.002] $got]
} -result {{{rise fall} {fall rise}} 1}

test signoff-dcalc-2 {the timed path is the sum of the stages' report_dcalc delays} -body {
    set t [cibra::sta::pathdelay $lib $two two_stage [cibra::sta::sdcdict] a y]
    set d0 [cibra::sta::dcalc $lib $two two_stage u0 A Y]
    set d1 [cibra::sta::dcalc $lib $two two_stage u1 A Y]
    ::tolerance_match [list [list [dict get $t rise] [dict get $t fall]] 1e-4] \
        [list [expr {[dict get $d0 cell_fall] + [dict get $d1 cell_rise]}] \
              [expr {[dict get $d0 cell_rise] + [dict get $d1 cell_fall]}]]
} -result 1

# ---- 4. the two-stage path: OpenSTA against ngspice ---------------------------------

test signoff-path-1 {two_stage.v read back: u0 and u1, ports a and y} -body {
    set v [cibra::sta::verilog $two two_stage]
    list [dict get $v inputs] [dict get $v outputs] [dict get $v instances]
} -result {a y {{u0 cibra_inv_1 {A a Y n1}} {u1 cibra_inv_1 {A n1 Y y}}}}

test signoff-path-2 {the two-stage path timed in OpenSTA agrees with ngspice within tol_path, each edge} -body {
    set r [cibra::sta::pathcheck $lib $spice $two two_stage a y]
    set tol [cibra::spec::get tol_path]
    set out [list [dict get $r verdict]]
    foreach e {rise fall} {
        set x [dict get $r $e]
        lappend out $e [dict get $x input] [dict get $x verdict] [expr {abs([dict get $x err]) <= $tol}] \
            [expr {[dict get $x simulated] > 50e-12 && [dict get $x simulated] < 500e-12}]
    }
    set out
} -result {pass rise rise pass 1 1 fall fall pass 1 1}

test signoff-path-3 {a Liberty whose delays are doubled fails the path check on both edges} -body {
    set text [slurp $lib]
    # Double every value of cell_rise and cell_fall tables.
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[regexp {^\s*cell_(rise|fall) \(} $line]} { set in 1 }
        if {$in && [regexp {values \(|^\s*"} $line]} {
            set line [regsub -all {[0-9]+\.[0-9]+} $line {[format %.7f [expr {2 * &}]]}]
            set line [subst -novariables -nobackslashes $line]
        }
        if {$in && [regexp {^\s*\}\s*$} $line]} { set in 0 }
        lappend out $line
    }
    set double [spit [file join $tmp doubled.lib] [join $out \n]]
    cibra::sta::readcheck $double
    set r [cibra::sta::pathcheck $double $spice $two two_stage a y]
    list [dict get $r verdict] [dict get $r rise verdict] [dict get $r fall verdict] \
        [expr {[dict get $r rise err] > 0.5 && [dict get $r fall err] > 0.5}]
} -result {fail fail fail 1}

test signoff-path-5 {an inverter arc written positive_unate: the one-stage path's edges disagree with ngspice (FIGURE)} -body {
    set bad [spit [file join $tmp positive.lib] [string map {negative_unate positive_unate} [slurp $lib]]]
    cibra::sta::readcheck $bad
    ::cibra_error {cibra::sta::pathcheck $bad $spice [file join $::cases one_stage.v] one_stage a y}
} -result {FIGURE {FIGURE: one_stage a -> y: the rise edge at y follows an input rise in OpenSTA but an input fall at transistor level}}

test signoff-path-6 {the one-stage path with the true sense passes} -body {
    set r [cibra::sta::pathcheck $lib $spice [file join $::cases one_stage.v] one_stage a y]
    list [dict get $r verdict] [dict get $r rise input] [dict get $r fall input]
} -result {pass fall rise}

test signoff-path-4 {a port the netlist lacks is bad input} -body {
    ::cibra_error {cibra::sta::pathsim $spice $two two_stage b y}
} -result {BADNETLIST {BADNETLIST: two_stage has no input b (has: a)}}

# The path gate: |timed - simulated| / simulated <= tol_path, both sides.
set sim 120.0e-12
set tol [cibra::spec::get tol_path]
foreach {name factor verdict} [list \
    sta-higher-inside  [expr {1 + 0.999 * $tol}]  pass \
    sta-higher-outside [expr {1 + 1.001 * $tol}]  fail \
    sta-lower-inside   [expr {1 - 0.999 * $tol}]  pass \
    sta-lower-outside  [expr {1 - 1.001 * $tol}]  fail] {
    test signoff-gate-$name "path gate, $name: $verdict" -body {
        lassign [cibra::sta::pathgate $sim [expr {$sim * $factor}]] v err
        list $v [expr {abs($err - ($factor - 1)) < 1e-9}]
    } -result [list $verdict 1]
}

test signoff-gate-bad {the path gate takes numbers only} -body {
    ::cibra_error {cibra::sta::pathgate 0 1e-10}
} -result {BADVALUE {BADVALUE: pathgate: simulated "0" and timed "1e-10" must be numbers, simulated positive}}

file delete -force $tmp
cleanupTests
