# signoff.test -- the Liberty sign-off through OpenSTA and Yosys,
# sta reads every written file with no warning and no error, and
# the read checks count the warnings in OpenSTA's and Yosys's own output;
# Yosys maps a small design with only our cells, also by its ordinary flow
# (synth; abc -liberty), with the chip area of the library's cells; OpenSTA
# times it and reports its power; a two-stage path timed in OpenSTA, and
# its power, agree with the same path at transistor level within spec
# tol_path, and the path gate fails just past its limit on each side.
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
    ::cibra_error {cibra::yosys::map $lib [file join $::cases inv4.v] inv4}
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

# ---- 1b. the read checks count the tools' own warnings ------------------------------

# A copy of the library with the first two values of the first cell_rise
# table's index_1 swapped (not increasing); returns {file line} of the
# planted index_1.
proc plant_index {lib out} {
    set lines [split [slurp $lib] \n]
    set i [lsearch -regexp $lines {^\s*cell_rise \(}]
    set j [lsearch -start $i -regexp $lines {^\s*index_1 \("}]
    regexp {^(\s*index_1 \(")([^,]+), ([^,]+),(.*)$} [lindex $lines $j] -> head a b tail
    lset lines $j "$head$b, $a,$tail"
    spit $out [join $lines \n]
    return [list $out [expr {$j + 1}]]
}

test signoff-readlog-1 {readlog: the fresh Liberty gives OpenSTA no warning and no error} -body {
    set r [cibra::sta::readlog $lib]
    list [dict get $r warnings] [dict get $r errors] [file isdirectory [dict get $r dir]]
} -result {{} {} 1}

test signoff-readlog-2 {readlog: an index_1 that does not increase is exactly one OpenSTA warning, its own line; readcheck raises it} -body {
    lassign [plant_index $lib [file join $tmp index.lib]] bad line
    set r [cibra::sta::readlog $bad]
    set w "Warning 1173: $bad line $line, non-increasing table index values."
    list [expr {[dict get $r warnings] eq [list $w] ? "ok" : [dict get $r warnings]}] [dict get $r errors] \
        [expr {[::cibra_error {cibra::sta::readcheck $bad}] eq [list STAWARN "STAWARN: sta warned on reading $bad: $w"]}]
} -result {ok {} 1}

test signoff-readlog-3 {readlog: two planted faults are two warnings (the count is OpenSTA's lines, not one message)} -body {
    lassign [plant_index $lib [file join $tmp index.lib]] bad
    lassign [plant_short_row $bad [file join $tmp index_short.lib]] bad2
    set r [cibra::sta::readlog $bad2]
    list [llength [dict get $r warnings]] [lsort [lmap w [dict get $r warnings] {lindex $w 1}]] [dict get $r errors]
} -result {2 {1173: 1259:} {}}

test signoff-readlog-4 {readlog: a syntax error is returned as OpenSTA's error, not raised} -body {
    set bad [spit [file join $tmp syntax.lib] [string map {{library (} {library ((}} [slurp $lib]]]
    set r [cibra::sta::readlog $bad]
    list [dict get $r warnings] [expr {[dict get $r errors] eq [list "check: Error: 164 $bad line 3, syntax error"] ? "ok" : [dict get $r errors]}]
} -result {{} ok}

test signoff-yread-1 {Yosys reads the fresh Liberty and the committed samples with no warning} -body {
    set n 0
    foreach f [list $lib {*}[glob -directory [file join $::cibra::root liberty] *.lib]] {
        incr n [llength [dict get [cibra::yosys::readlog $f] warnings]]
    }
    set n
} -result 0

test signoff-yread-2 {Yosys failing on a syntax error is TOOLFAIL with its ERROR line} -body {
    set bad [spit [file join $tmp syntax.lib] [string map {{library (} {library ((}} [slurp $lib]]]
    ::cibra_error {cibra::yosys::readlog $bad}
} -result {TOOLFAIL {TOOLFAIL: yosys failed reading syntax.lib: ERROR: Syntax error in liberty file on line 3.}}

# Yosys 0.69's Liberty reader (read_liberty -lib) has no warning of its
# own: every message of frontends/liberty is an error or a plain log line.
# The count is proved on a stand-in that writes one warning into the log
# it is given (-l), beside Yosys's summary line, which is not a warning.
test signoff-yread-3 {the Yosys count is the log's "Warning:" lines: one planted, one counted} -setup {
    set fake [spit [file join $tmp fake_yosys_warn] [join {
        {#!/bin/sh}
        {while [ $# -gt 0 ]; do if [ "$1" = -l ]; then log=$2; fi; shift; done}
        {printf '%s\n' 'Imported 1 cell types from liberty file.' 'Warning: planted in the log.' 'Warnings: 1 unique messages, 1 total' > "$log"}} \n]\n]
    file attributes $fake -permissions 0755
    set ::env(CIBRA_YOSYS) $fake
} -body {
    dict get [cibra::yosys::readlog $lib] warnings
} -cleanup {
    unset ::env(CIBRA_YOSYS)
} -result {{Warning: planted in the log.}}

test signoff-yread-4 {a Yosys that exits 0 without reading the cells is TOOLFAIL, never a pass} -setup {
    set fake [spit [file join $tmp fake_yosys_quiet] "#!/bin/sh\nexit 0\n"]
    file attributes $fake -permissions 0755
    set ::env(CIBRA_YOSYS) $fake
} -body {
    ::cibra_error {cibra::yosys::readlog $lib}
} -cleanup {
    unset ::env(CIBRA_YOSYS)
} -match glob -result {TOOLFAIL {TOOLFAIL: yosys reading cibra_inv_1.lib wrote no log of the cells it imported (*/yosys.log)}}

# ---- 2. Yosys maps a small design onto the library -----------------------------

test signoff-yosys-1 {Liberty functions read as truth vectors} -body {
    list [cibra::logic::truthtable (!A) A] [cibra::logic::truthtable {!(A&B)} {A B}] [cibra::logic::truthtable {A B} {A B}] \
        [cibra::logic::truthtable {A'+B'} {A B}] [cibra::logic::truthtable {(A^B)} {A B}] [cibra::logic::truthtable {!A | !B} {A B}]
} -result {10 1110 0001 1110 0110 1110}

test signoff-yosys-2 {mapping plan: an inverter-only library is mapped by techmap onto its inverter} -body {
    dict remove [cibra::yosys::plan [cibra::yosys::libcells $lib]] sequential
} -result {classes 1 buffer 0 flow techmap inverter cibra_inv_1 in A out Y}

test signoff-yosys-3 {mapping plan: three cell classes go through abc -liberty; two inverters are one class; without a buffer ABC's classic mapper} -body {
    set c {name x area 1 sequential 0}
    set cells [list [dict merge $c {name i1 inputs A outputs Y functions {Y (!A)}}] \
                    [dict merge $c {name i2 inputs A outputs Y functions {Y !A}}] \
                    [dict merge $c {name n2 inputs {A B} outputs Y functions {Y {!(A&B)}}}] \
                    [dict merge $c {name o2 inputs {A B} outputs Y functions {Y {!(A|B)}}}]]
    set withbuf [concat $cells [list [dict merge $c {name b1 inputs A outputs X functions {X A}}]]]
    list [dict get [cibra::yosys::plan $cells] flow] [dict get [cibra::yosys::plan $cells] classes] \
        [dict get [cibra::yosys::plan [lrange $cells 0 2]] flow] \
        [dict get [cibra::yosys::plan $cells] script] [dict get [cibra::yosys::plan $withbuf] script]
} -result {abc 3 techmap {+strash;ifraig;scorr;dc2;dretime;strash;map;topo} {}}

test signoff-yosys-4 {mapping plan: fewer than 3 classes and no inverter is NOCELL} -body {
    ::cibra_error {cibra::yosys::plan [list {name n2 area 1 sequential 0 inputs {A B} outputs Y functions {Y {!(A&B)}}}]}
} -result {NOCELL {NOCELL: the library has 1 cell classes (abc needs 3) and no inverter (function !A) to map onto}}

test signoff-yosys-5 {Yosys maps inv4 with only the library's cells, one inverter per output} -body {
    set mapped [cibra::yosys::map $lib [file join $::cases inv4.v] inv4]
    set v [cibra::verilog::netlist $mapped inv4]
    set cells [lsort -unique [lmap i [dict get $v instances] {lindex $i 1}]]
    set pairs [lsort [lmap i [dict get $v instances] {list [dict get [lindex $i 2] A] [dict get [lindex $i 2] Y]}]]
    list $cells $pairs
} -result {cibra_inv_1 {{{a[0]} {y[0]}} {{a[1]} {y[1]}} {{a[2]} {y[2]}} {{a[3]} {y[3]}}}}

test signoff-yosys-6 {OpenSTA times the mapped netlist: an inverting path, rise after fall} -body {
    set mapped [cibra::yosys::map $lib [file join $::cases inv4.v] inv4]
    set t [cibra::sta::pathdelay $lib $mapped inv4 [cibra::sta::sdcdict] {a[2]} {y[2]}]
    list [dict get $t rise_input] [dict get $t fall_input] [expr {[dict get $t rise] > 0 && [dict get $t fall] > 0}]
} -result {fall rise 1}

test signoff-yosys-7 {a design needing a cell the library lacks (y = a & b) fails, naming the cell} -body {
    ::cibra_error {cibra::yosys::map $lib [file join $::cases and2.v] and2}
} -result {UNMAPPED {UNMAPPED: yosys left cells the library cibra_inv_1.lib lacks in and2 (and2.v): $_AND_ x1}}

# The committed sample of the cell set (INV, NAND2, NOR2): Yosys maps the
# 3-bit ripple adder RTL onto its cells only, the mapped netlist adds (every
# one of the 128 input vectors, evaluated through the library's own
# functions), and OpenSTA times it with no warning.
set setlib [file join $::cibra::root liberty cibra_tt_025C_1v80.lib]

proc ::eval_mapped {lib mapped top} {
    set funcs [dict create]
    foreach c [cibra::yosys::libcells $lib] {
        set out [lindex [dict get $c outputs] 0]
        dict set funcs [dict get $c name] [list [dict get $c inputs] $out \
            [cibra::logic::truthtable [dict get $c functions $out] [dict get $c inputs]]]
    }
    set v [cibra::verilog::netlist $mapped $top]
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
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set v [cibra::verilog::netlist $mapped adder3]
    set kinds [lsort -unique [lmap i [dict get $v instances] {regsub {_[0-9p]+$} [lindex $i 1] {}}]]
    list [dict get [cibra::yosys::plan [cibra::yosys::libcells $setlib]] flow] $kinds \
        [expr {[llength [dict get $v instances]] > 10}] [eval_mapped $setlib $mapped adder3]
} -result {abc {cibra_inv cibra_nand2 cibra_nor2} 1 0}

test signoff-adder-2 {OpenSTA times the mapped adder with no warning: both output edges, through several stages} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set t [cibra::sta::pathdelay $setlib $mapped adder3 [cibra::sta::sdcdict]]
    list [expr {[dict get $t rise] > 200e-12 && [dict get $t rise] < 2e-9}] \
        [expr {[dict get $t fall] > 200e-12 && [dict get $t fall] < 2e-9}] \
        [expr {[regexp -all {\(cibra_} [dict get $t report]] >= 4}]
} -result {1 1 1}

test signoff-adder-3 {a mapped netlist with a gate's function planted wrong is caught by the adder check} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set text [cibra::deck::slurp $mapped]
    set f [makeFile [regsub {cibra_nor2_1} $text cibra_nand2_1] wrong_adder.v]
    expr {[eval_mapped $setlib $f adder3] > 0}
} -result 1

# ---- 2b. Yosys's default flow: synth, abc -liberty with ABC's own script ------------

# A copy of a library without one cell (the cell's group removed by text).
proc drop_cell {lib cell out} {
    set lines [split [slurp $lib] \n]
    set i [lsearch -exact $lines "    cell (\"$cell\") \{"]
    if {$i < 0} { error "no cell $cell in $lib" }
    set j [lsearch -exact -start $i $lines "    \}"]
    return [spit $out [join [lreplace $lines $i $j] \n]]
}

# The chip area a cell count gives by the library's own areas.
proc lib_area {lib counts} {
    set area [dict create]
    foreach c [cibra::yosys::libcells $lib] { dict set area [dict get $c name] [dict get $c area] }
    set sum 0.0
    dict for {type n} $counts { set sum [expr {$sum + $n * [dict get $area $type]}] }
    return $sum
}

test signoff-default-1 {the set has a buffer: yosysmap takes ABC's default script} -body {
    set plan [cibra::yosys::plan [cibra::yosys::libcells $setlib]]
    list [dict get $plan buffer] [dict get $plan flow] [dict get $plan script]
} -result {1 abc {}}

test signoff-default-2 {Yosys's default flow maps the adder onto the set: only its cells, the chip area their areas' sum} -body {
    set d [cibra::yosys::default $setlib [file join $::cases adder3.v] adder3]
    set counts [dict get $d types]
    set n 0
    dict for {type k} $counts { incr n $k }
    list [dict get $d foreign] [dict get $d warnings] [expr {[dict get $d cells] == $n && $n > 10}] \
        [expr {[dict get $d area] > 0 && abs([dict get $d area] - [lib_area $setlib $counts]) <= 1e-4}]
} -result {{} {} 1 1}

test signoff-default-3 {without its buffer the set fails Yosys's default flow (ABC's status B); yosysmap's classic mapper maps it and it adds} -body {
    set nobuf [drop_cell $setlib cibra_buf_1 [file join $tmp nobuf.lib]]
    set got [::cibra_error {cibra::yosys::default $nobuf [file join $::cases adder3.v] adder3}]
    set mapped [cibra::yosys::map $nobuf [file join $::cases adder3.v] adder3]
    list $got [dict get [cibra::yosys::plan [cibra::yosys::libcells $nobuf]] buffer] [eval_mapped $nobuf $mapped adder3]
} -result {{TOOLFAIL {TOOLFAIL: yosys failed in its default flow on adder3 (adder3.v) with nobuf.lib: ERROR: ABC failed with status B}} 0 0}

test signoff-default-4 {a register left by the default flow (no flip-flop in the library) is counted as foreign} -body {
    set d [cibra::yosys::default $setlib [file join $::cases dff1.v] dff1]
    list [dict get $d cells] [dict get $d foreign]
} -result {2 {{$_DFF_P_} 1}}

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
    set tree [cibra::liberty::library $lib]
    set cell [lindex [cibra::liberty::children $tree cell] 0]
    set arc [lindex [cibra::liberty::arcs $cell [cibra::liberty::templates $tree]] 0]
    set pinA [lindex [cibra::liberty::children $cell pin] 0]
    set slew [expr {[cibra::spec::get sdc_input_transition] / 1e-9}]
    set expect {}
    set got {}
    # u0/Y falls while u1/A falls: fall_capacitance; rises: rise_capacitance.
    foreach {q t cap} {cell_fall fall_transition fall_capacitance cell_rise rise_transition rise_capacitance} {
        set c [cibra::liberty::attr $pinA $cap]
        lappend expect [expr {[cibra::liberty::bilinear [dict get $arc tables $q] $slew $c] * 1e-9}] \
                       [expr {[cibra::liberty::bilinear [dict get $arc tables $t] $slew $c] * 1e-9}]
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
    set v [cibra::verilog::netlist $two two_stage]
    list [dict get $v inputs] [dict get $v outputs] [dict get $v instances]
} -result {a y {{u0 cibra_inv_1 {A a Y n1}} {u1 cibra_inv_1 {A n1 Y y}}}}

test signoff-path-2 {the two-stage path timed in OpenSTA agrees with ngspice within tol_path, each edge} -body {
    set r [cibra::path::check $lib $spice $two two_stage a y]
    set tol [cibra::spec::get tol_path]
    set out [list [dict get $r verdict]]
    foreach e {rise fall} {
        set x [dict get $r $e]
        lappend out $e [dict get $x input] [dict get $x verdict] [expr {abs([dict get $x err]) <= $tol}] \
            [expr {[dict get $x simulated] > 50e-12 && [dict get $x simulated] < 500e-12}]
    }
    set out
} -result {PASS rise rise PASS 1 1 fall fall PASS 1 1}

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
    set r [cibra::path::check $double $spice $two two_stage a y]
    list [dict get $r verdict] [dict get $r rise verdict] [dict get $r fall verdict] \
        [expr {[dict get $r rise err] > 0.5 && [dict get $r fall err] > 0.5}]
} -result {FAIL FAIL FAIL 1}

test signoff-path-5 {an inverter arc written positive_unate: the one-stage path's edges disagree with ngspice (FIGURE)} -body {
    set bad [spit [file join $tmp positive.lib] [string map {negative_unate positive_unate} [slurp $lib]]]
    cibra::sta::readcheck $bad
    ::cibra_error {cibra::path::check $bad $spice [file join $::cases one_stage.v] one_stage a y}
} -result {FIGURE {FIGURE: one_stage a -> y: the rise edge at y follows an input rise in OpenSTA but an input fall at transistor level}}

test signoff-path-6 {the one-stage path with the true sense passes} -body {
    set r [cibra::path::check $lib $spice [file join $::cases one_stage.v] one_stage a y]
    list [dict get $r verdict] [dict get $r rise input] [dict get $r fall input]
} -result {PASS fall rise}

test signoff-path-4 {a port the netlist lacks is bad input} -body {
    ::cibra_error {cibra::path::sim $spice $two two_stage b y}
} -result {BADNETLIST {BADNETLIST: two_stage has no input b (has: a)}}

# The path gate: |timed - simulated| / simulated <= tol_path, both sides.
set sim 120.0e-12
set tol [cibra::spec::get tol_path]
foreach {name factor verdict} [list \
    sta-higher-inside  [expr {1 + 0.999 * $tol}]  PASS \
    sta-higher-outside [expr {1 + 1.001 * $tol}]  FAIL \
    sta-lower-inside   [expr {1 - 0.999 * $tol}]  PASS \
    sta-lower-outside  [expr {1 - 1.001 * $tol}]  FAIL] {
    test signoff-gate-$name "path gate, $name: $verdict" -body {
        lassign [cibra::path::gate $sim [expr {$sim * $factor}]] v err
        list $v [expr {abs($err - ($factor - 1)) < 1e-9}]
    } -result [list $verdict 1]
}

test signoff-gate-bad {the path gate takes numbers only} -body {
    ::cibra_error {cibra::path::gate 0 1e-10}
} -result {BADVALUE {BADVALUE: pathgate: simulated "0" and timed "1e-10" must be numbers, simulated positive}}

# ---- 5. power: OpenSTA's report_power, and against ngspice -----------------------------

# A stand-in for sta printing a framed power report whose rows are given.
proc fake_power_sta {name header total} {
    set text [join [list CIBRA_STEP_BEGIN\ power \
        "Group                    Internal    Switching      Leakage        Total" $header \
        $total "CIBRA_STEP_END power 0" "CIBRA_RESULT time_unit 1e-09" CIBRA_STA_DONE] \n]
    set fake [spit [file join $::tmp $name] "#!/bin/sh\ncat <<'EOF'\n$text\nEOF\n"]
    file attributes $fake -permissions 0755
    return $fake
}

# A copy of the library with every value of its internal_power groups
# multiplied by factor.
proc scale_internal {lib factor out} {
    set out_lines {}
    set depth 0
    foreach line [split [slurp $lib] \n] {
        if {!$depth && [regexp {^\s*internal_power \(\) \{} $line]} { set depth 1; lappend out_lines $line; continue }
        if {$depth} {
            if {[regexp {values \(|^\s*"} $line]} {
                set line [regsub -all {[0-9]+\.[0-9]+(?:e[-+]?[0-9]+)?} $line "\[format %.7g \[expr {$factor * &}\]\]"]
                set line [subst -novariables -nobackslashes $line]
            }
            incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
        }
        lappend out_lines $line
    }
    return [spit $out [join $out_lines \n]]
}

test signoff-power-1 {report_power of the mapped adder on the set: watts, all three parts, the total their sum} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set p [cibra::sta::power $setlib $mapped adder3 [cibra::sta::sdcdict] 0.1]
    list [expr {[dict get $p internal] > 0 && [dict get $p switching] > 0 && [dict get $p leakage] > 0}] \
        [expr {abs([dict get $p total] - [dict get $p internal] - [dict get $p switching] - [dict get $p leakage]) <= 1e-5 * [dict get $p total]}] \
        [expr {[dict get $p total] > 1e-7 && [dict get $p total] < 1e-4}] [regexp {Power \(Watts\)} [dict get $p report]]
} -result {1 1 1 1}

test signoff-power-2 {two_stage: switching is C x VDD^2 / 2 per toggle of n1 and y, leakage the mean of the states' leakage_power, from the Liberty} -body {
    set p [cibra::sta::power $lib $two two_stage [cibra::sta::sdcdict] 0.1]
    set tree [cibra::liberty::library $lib]
    set cell [lindex [cibra::liberty::children $tree cell] 0]
    set pinA [lindex [cibra::liberty::children $cell pin] 0]
    set cpin [expr {max([cibra::liberty::attr $pinA rise_capacitance], [cibra::liberty::attr $pinA fall_capacitance]) * 1e-12}]
    set vdd [dict get [cibra::kit::corner [cibra::kit::defaultcorner sky130A] sky130A] vdd]
    set density [expr {0.1 / [cibra::spec::get sdc_period]}]
    set switching [expr {0.5 * $vdd * $vdd * $density * ($cpin + [cibra::spec::get sdc_load])}]
    set states [lmap g [cibra::liberty::children $cell leakage_power] {cibra::liberty::attr $g value}]
    set leakage [expr {2 * [tcl::mathop::+ {*}$states] / [llength $states] * 1e-9}]
    list [regexp {leakage_power_unit : "1nW"} [slurp $lib]] [llength $states] \
        [::tolerance_match [list [list $switching $leakage] 1e-4] [list [dict get $p switching] [dict get $p leakage]]]
} -result {1 2 1}

test signoff-power-3 {twice the activity: twice the switching and internal power, the same leakage} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set p1 [cibra::sta::power $setlib $mapped adder3 [cibra::sta::sdcdict] 0.1]
    set p2 [cibra::sta::power $setlib $mapped adder3 [cibra::sta::sdcdict] 0.2]
    ::tolerance_match [list [list [expr {2 * [dict get $p1 switching]}] [expr {2 * [dict get $p1 internal]}] [dict get $p1 leakage]] 1e-5] \
        [list [dict get $p2 switching] [dict get $p2 internal] [dict get $p2 leakage]]
} -result 1

test signoff-power-4 {an activity or duty out of range is bad input} -body {
    list [::cibra_error {cibra::sta::power $lib $two two_stage [cibra::sta::sdcdict] 0}] \
        [::cibra_error {cibra::sta::power $lib $two two_stage [cibra::sta::sdcdict] 0.1 1.5}]
} -result {{BADVALUE {BADVALUE: power: activity "0" must be a positive number (transitions per clock period)}} {BADVALUE {BADVALUE: power: duty "1.5" must be a number from 0 to 1}}}

test signoff-power-5 {an OpenSTA warning in a power run is a failure: STAWARN} -body {
    set d [dict merge [cibra::sta::sdcdict] {time_unit 1e-12}]
    lindex [::cibra_error {cibra::sta::power $lib $two two_stage $d 0.1}] 0
} -result STAWARN

test signoff-power-6 {a report in other units than watts, or whose total is not its parts' sum, is TOOLFAIL} -body {
    set out {}
    foreach {name header total} {
        fake_sta_mw  "                            Power        Power        Power        Power (mW)"
                     "Total                1.000000e+00 2.000000e+00 3.000000e+00 6.000000e+00 100.0%"
        fake_sta_sum "                            Power        Power        Power        Power (Watts)"
                     "Total                1.000000e+00 2.000000e+00 3.000000e+00 7.000000e+00 100.0%"} {
        set ::env(CIBRA_STA) [fake_power_sta $name $header $total]
        lappend out [lindex [::cibra_error {cibra::sta::power $lib $two two_stage [cibra::sta::sdcdict] 0.1}] 1]
        unset ::env(CIBRA_STA)
    }
    set out
} -match glob -result {{TOOLFAIL: report_power of two_stage: no header "Power (Watts)" in: *} {TOOLFAIL: report_power of two_stage: Total 7.000000e+00 W is not internal + switching + leakage (6.0 W)}}

test signoff-powersim-1 {two_stage: OpenSTA's total power agrees with the supply power at transistor level within tol_path} -body {
    set r [cibra::path::powercheck $lib $spice $two two_stage 0.1]
    lassign [cibra::path::gate [dict get $r simulated] [dict get $r timed]] verdict err
    list [dict get $r verdict] [expr {abs([dict get $r err]) <= [cibra::spec::get tol_path]}] \
        [expr {$verdict eq [dict get $r verdict] && $err == [dict get $r err]}] \
        [expr {[dict get $r sta internal] > 0 && [dict get $r simulated] > 1e-8}]
} -result {PASS 1 1 1}

test signoff-powersim-2 {a Liberty whose internal power is doubled fails the power check} -body {
    set bad [scale_internal $lib 2 [file join $tmp internal2.lib]]
    cibra::sta::readcheck $bad
    set r [cibra::path::powercheck $bad $spice $two two_stage 0.1]
    list [dict get $r verdict] [expr {[dict get $r err] > [cibra::spec::get tol_path]}]
} -result {FAIL 1}

# powercheck with OpenSTA's total planted a factor off a simulated 200 nW.
proc ::powercheck_case {factor} {
    set ::planted_total [expr {200e-9 * $factor}]
    rename cibra::sta::power ::saved_power
    rename cibra::path::powersim ::saved_powersim
    proc cibra::sta::power {args} {
        return [dict create total $::planted_total internal 0 switching $::planted_total leakage 0 report r sdc s dir d1]
    }
    proc cibra::path::powersim {args} { return {power 200e-9 cycle 2e-7 dir d2} }
    set rc [catch {cibra::path::powercheck x.lib x.sp x.v top 0.1} r opts]
    rename cibra::sta::power {}
    rename cibra::path::powersim {}
    rename ::saved_power cibra::sta::power
    rename ::saved_powersim cibra::path::powersim
    if {$rc} { return -options $opts $r }
    return [dict get $r verdict]
}

test signoff-powersim-gate {the power check's gate: just past tol_path above or below fails, just inside passes} -body {
    set tol [cibra::spec::get tol_path]
    lmap f [list [expr {1 + $tol * 1.001}] [expr {1 + $tol * 0.999}] [expr {1 - $tol * 0.999}] [expr {1 - $tol * 1.001}]] {
        powercheck_case $f
    }
} -result {FAIL PASS PASS FAIL}

test signoff-powersim-3 {the power simulation drives one input: two inputs are bad input} -body {
    set v [spit [file join $tmp nand.v] "module nand (a, b, y);\n  input a;\n  input b;\n  output y;\n  cibra_nand2_1 u0 (.A(a), .B(b), .Y(y));\nendmodule\n"]
    ::cibra_error {cibra::path::powersim [file join $::cases cibra_nand2_1.sp] $v nand [cibra::sta::sdcdict] 0.1}
} -result {BADNETLIST {BADNETLIST: powersim drives one input; nand has 2 (a b)}}

test signoff-powersim-4 {an activity whose half period is not longer than the input's two ramps is bad input} -body {
    ::cibra_error {cibra::path::powersim $spice $two two_stage [cibra::sta::sdcdict] 40}
} -result {BADVALUE {BADVALUE: powersim: activity 40 and duty 0.5 leave the input high 2.5e-10 s, not more than its two ramps (3.33333e-10 s)}}

# ---- 6. the adder's sensitised path: OpenSTA under set_case_analysis against ngspice ----

# The inputs of the SET study ("Modeling the Effects of Broadening and
# Degradation of Single Event Transient Pulses in Integrated Circuits",
# section III.D, Table 7): (a0a1a2 b0b1b2 Cin) = (010 100 1).
set adder_inputs {a[0] 0 a[1] 1 a[2] 0 b[0] 1 b[1] 0 b[2] 0 cin 1}
set adder_spice [lmap c {cibra_inv_1 cibra_nand2_1 cibra_nor2_1} {file join $::cases $c.sp}]

# The outputs of a mapped netlist at input levels (a dict port -> 0|1),
# each instance by its Liberty function.
proc ::mapped_outputs {lib mapped top levels} {
    set funcs [dict create]
    foreach c [cibra::yosys::libcells $lib] {
        set out [lindex [dict get $c outputs] 0]
        dict set funcs [dict get $c name] [list [dict get $c inputs] $out [cibra::logic::parse [dict get $c functions $out]]]
    }
    set v [cibra::verilog::netlist $mapped $top]
    set todo [dict get $v instances]
    while {[llength $todo]} {
        set left {}
        foreach inst $todo {
            lassign $inst name cell pins
            lassign [dict get $funcs $cell] ins out tree
            set at {}
            foreach p $ins {
                if {![dict exists $levels [dict get $pins $p]]} { lappend left $inst; set at -; break }
                dict set at $p [dict get $levels [dict get $pins $p]]
            }
            if {$at ne "-"} { dict set levels [dict get $pins $out] [cibra::logic::value $tree $at] }
        }
        if {[llength $left] == [llength $todo]} { error "mapped netlist has a loop or an undriven net" }
        set todo $left
    }
    return [dict create {*}[concat {*}[lmap o [dict get $v outputs] {list $o [dict get $levels $o]}]]]
}

# A copy of LIB with the values of TABLES (cell_rise, cell_fall) of the
# cells matching PATTERN multiplied by FACTOR.
proc ::scale_delays {lib out factor pattern tables} {
    set lines {}
    set cell {}
    set in 0
    foreach line [split [slurp $lib] \n] {
        regexp {^\s*cell \("([^"]+)"\)} $line -> cell
        if {[regexp {^\s*([a-z_]+) \(} $line -> g] && $g in $tables && [string match $pattern $cell]} { set in 1 }
        if {$in && [regexp {values \(|^\s*"} $line]} {
            set line [subst -novariables -nobackslashes [regsub -all {[0-9]+\.[0-9]+} $line "\[format %.7f \[expr {$factor * &}\]\]"]]
        }
        if {$in && [regexp {^\s*\}\s*$} $line]} { set in 0 }
        lappend lines $line
    }
    return [spit $out [join $lines \n]]
}

test signoff-adderpath-1 {the mapped adder at the document's inputs sums 4 (s = 100); of cin, a[0] and b[0] toggled alone, cin and b[0] move s[2], a[0] does not} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set out [mapped_outputs $setlib $mapped adder3 $adder_inputs]
    set moves {}
    foreach p {cin a[0] b[0]} {
        set o [mapped_outputs $setlib $mapped adder3 [dict replace $adder_inputs $p [expr {![dict get $adder_inputs $p]}]]]
        if {[dict get $o s\[2\]] != [dict get $out s\[2\]]} { lappend moves $p }
    }
    list [lmap o {cout s[2] s[1] s[0]} {dict get $out $o}] $moves
} -result {{0 1 0 0} {cin {b[0]}}}

test signoff-adderpath-2 {the constants reach OpenSTA: a set_case_analysis line per held input in the SDC, the path timed from cin to s[2]; no constants: the SDC as before} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set held [dict remove $adder_inputs cin]
    set t [cibra::sta::pathdelay $setlib $mapped adder3 [cibra::sta::sdcdict] cin {s[2]} $held]
    set text [slurp [dict get $t sdc]]
    set lines [lmap {p l} $held {expr {"set_case_analysis $l \[get_ports [list $p]\]" in [split $text \n] ? "$p=$l" : "missing $p"}}]
    set plain [cibra::sta::pathdelay $setlib $mapped adder3 [cibra::sta::sdcdict] cin {s[2]}]
    list $lines [regexp -all -line {^set_case_analysis} $text] [dict get $t rise_path] [dict get $t fall_path] \
        [expr {[slurp [dict get $plain sdc]] eq [cibra::sta::sdc [cibra::sta::sdcdict]]}] \
        [expr {[string first set_case_analysis [slurp [dict get $plain sdc]]] < 0}]
} -result {{{a[0]=0} {a[1]=1} {a[2]=0} {b[0]=1} {b[1]=0} {b[2]=0}} 6 {cin {s[2]}} {cin {s[2]}} 1 1}

test signoff-adderpath-3 {the adder's path from cin to s[2] under the document's inputs, timed in OpenSTA and simulated with the side inputs at their levels, agrees within tol_path on both edges} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set r [cibra::path::check $setlib $adder_spice $mapped adder3 cin {s[2]} {} {} [dict remove $adder_inputs cin]]
    set deck [slurp [file join [lindex [dict get $r dirs] 1] deck.sp]]
    set tol [cibra::spec::get tol_path]
    set out [list [dict get $r verdict]]
    foreach e {rise fall} {
        set x [dict get $r $e]
        lappend out $e [dict get $x input] [dict get $x verdict] [expr {abs([dict get $x err]) <= $tol}] \
            [expr {[dict get $x simulated] > 200e-12 && [dict get $x simulated] < 1e-9}]
    }
    lappend out [lsort [regexp -all -inline -line {^VTIE_\S+ \S+ \S+} $deck]]
} -result {PASS rise rise PASS 1 1 fall fall PASS 1 1 {{VTIE_a_0 a_0 0} {VTIE_a_1 a_1 vdd} {VTIE_a_2 a_2 0} {VTIE_b_0 b_0 vdd} {VTIE_b_1 b_1 0} {VTIE_b_2 b_2 0}}}

test signoff-adderpath-4 {the adder's Liberty with cibra_nor2_1's cell_rise doubled fails the path check on both edges} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set bad [scale_delays $setlib [file join $tmp nor2_rise_doubled.lib] 2 cibra_nor2_1 cell_rise]
    cibra::sta::readcheck $bad
    set r [cibra::path::check $bad $adder_spice $mapped adder3 cin {s[2]} {} {} [dict remove $adder_inputs cin]]
    list [dict get $r verdict] [dict get $r rise verdict] [dict get $r fall verdict] \
        [expr {[dict get $r rise err] > [cibra::spec::get tol_path] && [dict get $r fall err] > [cibra::spec::get tol_path]}]
} -result {FAIL FAIL FAIL 1}

test signoff-adderpath-5 {every delay of the adder's Liberty scaled so the rise edge is just past tol_path fails it; just inside passes} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set held [dict remove $adder_inputs cin]
    set r [cibra::path::check $setlib $adder_spice $mapped adder3 cin {s[2]} {} {} $held]
    set tol [cibra::spec::get tol_path]
    set out {}
    foreach f {1.001 0.999} {
        # Delays scale, transitions do not: the arrival scales by the factor.
        set k [expr {(1 + $f * $tol) / (1 + [dict get $r rise err])}]
        set scaled [scale_delays $setlib [file join $tmp adder_scaled_$f.lib] $k * {cell_rise cell_fall}]
        set s [cibra::path::check $scaled $adder_spice $mapped adder3 cin {s[2]} {} {} $held]
        lappend out [dict get $s rise verdict] [::tolerance_match [list [expr {$f * $tol}] 1e-4] [dict get $s rise err]]
    }
    set out
} -result {FAIL 1 PASS 1}

test signoff-adderpath-6 {the side inputs all low, as before the levels: cin's toggle leaves s[2] (its delay is never measured) in ngspice, and OpenSTA under those constants finds no path} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set low [dict map {p l} [dict remove $adder_inputs cin] {expr 0}]
    set got [::cibra_error {cibra::path::sim $adder_spice $mapped adder3 cin {s[2]}}]
    set deck -
    regexp {failed in (\S+) at} [lindex $got 1] -> deck
    list [expr {$got eq [list MEASFAIL "MEASFAIL: measure path_delay__cin_to_s_2__e1 failed in $deck at e 1"]}] \
        [file exists $deck] \
        [::cibra_error {cibra::sta::pathdelay $setlib $mapped adder3 [cibra::sta::sdcdict] cin {s[2]} $low}]
} -result {1 1 {BADNETLIST {BADNETLIST: adder3: no timed path ending in a rise edge from cin to s[2]}}}

test signoff-adderpath-7 {a side input that is no other input, or at a level not 0 or 1, is bad input} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    list [::cibra_error {cibra::path::sim $adder_spice $mapped adder3 cin {s[2]} {} {} {} {cin 1}}] \
        [::cibra_error {cibra::path::sim $adder_spice $mapped adder3 cin {s[2]} {} {} {} {a[0] 2}}] \
        [::cibra_error {cibra::sta::sdc [dict merge [cibra::sta::sdcdict] {case {a[0] x}}]}]
} -result {{BADVALUE {BADVALUE: adder3: side input "cin" at "1" is not an input other than cin at 0 or 1 (inputs: a[2] a[1] a[0] b[2] b[1] b[0] cin)}} {BADVALUE {BADVALUE: adder3: side input "a[0]" at "2" is not an input other than cin at 0 or 1 (inputs: a[2] a[1] a[0] b[2] b[1] b[0] cin)}} {BADVALUE {BADVALUE: SDC case analysis "a[0]" "x" is not a port name and 0 or 1}}}

test signoff-adderpath-8 {the sign-off's adder path figures: path.adder3 rise and fall errors within tol_path pass, just past it fail (cibra::gate)} -setup {
    cibra::figures::reset
} -body {
    set mapped [cibra::yosys::map $setlib [file join $::cases adder3.v] adder3]
    set rows [cibra::study::Adderpath $setlib $mapped $::cases sky130A tt_025C_1v80]
    set tol [cibra::spec::get tol_path]
    set out [lmap r $rows {expr {[string match *_err [lindex $r 0]] ? "[lindex $r 0] [cibra::figures::add {*}$r]" : [continue]}}]
    foreach f {1.001 0.999} {
        cibra::figures::reset
        lappend out [cibra::figures::add path.adder3.rise_err [expr {$f * $tol}] ratio $tol max]
    }
    concat {*}$out
} -cleanup {
    cibra::figures::reset
} -result {path.adder3.rise_err PASS path.adder3.fall_err PASS FAIL PASS}

file delete -force $tmp
test tools-plot-1 {gnuplot on a script it rejects is TOOLFAIL naming the plot, and leaves no script behind; a good one draws its PNG} -body {
    set dir [makeDirectory plot-1]
    set bad [file join $dir bad.png]
    set good [file join $dir good.png]
    set e [cibra_error {cibra::tools::plot $bad "set terminal pngcairo\nset output '$bad'\nplot nosuchfunction(x)\n" "the test plot"}]
    cibra::tools::plot $good "set terminal png size 200,100\nset output '$good'\nplot x\n" "the test plot"
    list [lindex $e 0] [string match "TOOLFAIL: gnuplot failed on the test plot $bad: *" [lindex $e 1]] \
        [glob -nocomplain -directory $dir *.gp.tmp] [expr {[file size $good] > 0}]
} -cleanup {
    removeDirectory plot-1
} -result {TOOLFAIL 1 {} 1}

cleanupTests
