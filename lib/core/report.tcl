# report.tcl -- the one error reporter, with stable message IDs.
#
# Every error Cibra raises goes through [cibra::report::raise ID message].
# The message reads "ID: message"; errorCode is {CIBRA ID kind} where kind
# is the exit code the command line gives it: 1 a figure out of tolerance,
# 2 bad input (an unknown kit among them), 3 a tool or run that failed.

namespace eval cibra::report {
    namespace export raise warn progress exitcode
    # ID -> exit code; IDs are stable: tests check them.
    variable kinds {
        USAGE 2  BADFLAG 2  BADVALUE 2  NOFILE 2  NOCELL 2  BADCORNER 2
        NOKIT 2  BADNETLIST 2  BADLIB 2  BADSPEC 2  BADTEMP 2  BADLAYOUT 2
        LOWSUPPLY 2
        RUNFAIL 3  MEASFAIL 3  MEASMISSING 3  DUPMEAS 3  NOCONV 3  BRACKET 3
        TOOLFAIL 3  STAWARN 3  NOTOOL 3  FITSCORED 3  UNMAPPED 2  NOTMONOTONE 3
        TOLERANCE 1  FIGURE 1  KFIT 1  INTERNAL 3
    }
}

# Raise an error with a stable ID.
proc cibra::report::raise {id message} {
    variable kinds
    if {![dict exists $kinds $id]} {
        return -code error -errorcode [list CIBRA INTERNAL 3] \
            "INTERNAL: unknown report ID \"$id\" for: $message"
    }
    return -code error -errorcode [list CIBRA $id [dict get $kinds $id]] \
        "$id: $message"
}

# Exit code for an errorCode raised through this reporter (3 for anything else).
proc cibra::report::exitcode {errorcode} {
    if {[lindex $errorcode 0] eq "CIBRA" && [llength $errorcode] == 3} {
        return [lindex $errorcode 2]
    }
    return 3
}

proc cibra::report::warn {id message} {
    puts stderr "warning $id: $message"
}

# Progress line for long work, on stderr: "progress TAG done/total", then
# "  WHAT" (what this step does) where given.
proc cibra::report::progress {tag done total {what {}}} {
    puts stderr [format "progress %s %d/%d" $tag $done $total]
    if {$what ne ""} { puts stderr "  $what" }
    flush stderr
}
