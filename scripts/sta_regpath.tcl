# sta_regpath.tcl -- body of a register-to-register run: with a launching
# clock pin and a capturing D pin, the arrival at the pin from the clock
# pin, per edge at D (the SDC holds the side registers' outputs by
# set_case_analysis); without them, the design's worst setup and hold
# slack.  Filled by cibra::regpath::sta.
#   @LIBS@ @NETLIST@ @TOP@ @SDC@   a Tcl word each
#   @FROM_PIN@ @TO_PIN@   the clock pin and the D pin, or {}
foreach lib @LIBS@ {
    cibra_step read_liberty [list read_liberty $lib]
}
cibra_step read_verilog [list read_verilog @NETLIST@]
cibra_step link_design [list cibra_link @TOP@]
cibra_step read_sdc [list read_sdc @SDC@]
set cibra_from @FROM_PIN@
set cibra_to @TO_PIN@
if {$cibra_from ne ""} {
cibra_step paths {
    foreach out {rise fall} {
        set paths [find_timing_paths -from [get_pins $cibra_from] -${out}_to [get_pins $cibra_to] \
            -path_delay max -group_path_count 1]
        foreach p $paths {
            set last [lindex [get_property $p points] end]
            cibra_result path [list $out [get_property $last arrival]]
        }
    }
}
cibra_step report {
    report_checks -from [get_pins $cibra_from] -to [get_pins $cibra_to] -path_delay max -digits 6 -fields {slew cap input_pins}
}
} else {
cibra_step slacks {
    foreach kind {max min} {
        foreach p [find_timing_paths -path_delay $kind -group_path_count 1] {
            cibra_result slack [list $kind [get_property $p slack] \
                [get_full_name [get_property [lindex [get_property $p points] 0] pin]] \
                [get_full_name [get_property [lindex [get_property $p points] end] pin]]]
        }
    }
}
cibra_step report {
    report_checks -path_delay min_max -digits 6
}
}
