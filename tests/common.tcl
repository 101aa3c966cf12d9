# tests/common.tcl -- sourced by every *.test: loads Cibra, tcltest and the
# float tolerance match.
package require tcltest 2.5
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] lib cibra.tcl]
set ::cases [file join $::cibra::root tests cases]
set ::fixtures [file join $::cibra::root tests fixtures]

# -match tolerance: expected "VALUE REL" or a list of {VALUE ...} with one
# relative tolerance: each actual within REL of its expected (absolute
# 1e-15 floor).  Usage: -match tolerance -result {{1.0 2.0} 0.01}
proc ::tolerance_match {expected actual} {
    lassign $expected values rel
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach e $values a $actual {
        if {![string is double -strict $a]} { return 0 }
        if {abs($a - $e) > max(1e-15, $rel * abs($e))} { return 0 }
    }
    return 1
}
::tcltest::customMatch tolerance ::tolerance_match

# A test's own run folder: runs_into DIR sets CIBRA_RUNS for the test,
# runs_back puts the folder in use before it back (CI's own, or none), so
# the test files after it keep running in, and sharing, one folder.
proc ::runs_into {dir} {
    lappend ::runs_saved [expr {[info exists ::env(CIBRA_RUNS)] ? [list $::env(CIBRA_RUNS)] : {}}]
    set ::env(CIBRA_RUNS) $dir
}
proc ::runs_back {} {
    set saved [lindex $::runs_saved end]
    set ::runs_saved [lrange $::runs_saved 0 end-1]
    if {[llength $saved]} { set ::env(CIBRA_RUNS) [lindex $saved 0] } else { unset -nocomplain ::env(CIBRA_RUNS) }
}
if {![info exists ::runs_saved]} { set ::runs_saved {} }

# Run the cibra command line: returns {exitcode stdout+stderr}.
proc ::cibra_cli {args} {
    set rc [catch {exec tclsh [file join $::cibra::root cibra] {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        regsub {\n?child process exited abnormally$} $out {} out
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
        return [list -1 $out]
    }
    return [list 0 $out]
}

# The error message and ID of a script: {ID message}
proc ::cibra_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return [list OK $msg] }
    return [list [lindex [dict get $opts -errorcode] 1] $msg]
}

# Run the cibra command line with stdout and stderr apart: returns
# {exitcode stdout stderr}, each text without its last newline.
proc ::cibra_cli_split {args} {
    set err [file join [::tcltest::temporaryDirectory] cibra_cli_split.[pid].stderr]
    set rc [catch {exec tclsh [file join $::cibra::root cibra] {*}$args 2>$err} out opts]
    set fh [open $err]; set text [read $fh]; close $fh
    file delete $err
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        regsub {\n?child process exited abnormally$} $out {} out
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $code $out [string trimright $text \n]]
}
