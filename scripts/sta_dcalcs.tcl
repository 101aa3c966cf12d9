# sta_dcalcs.tcl -- body of a delay-calculation run over several arcs:
# report_dcalc of each, slews propagated as STA propagates them, in one
# run.  Filled by cibra::sta::dcalcs.
#   @LIBS@ @NETLIST@ @TOP@ @SDC@ @ARCS@ @DIGITS@   a Tcl word each
foreach lib @LIBS@ {
    cibra_step read_liberty [list read_liberty $lib]
}
cibra_step read_verilog [list read_verilog @NETLIST@]
cibra_step link_design [list cibra_link @TOP@]
cibra_step read_sdc [list read_sdc @SDC@]
set i 0
foreach {from to} @ARCS@ {
    cibra_step dcalc_$i [list report_dcalc -from $from -to $to -digits @DIGITS@]
    incr i
}
