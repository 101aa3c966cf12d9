* Cibra cell deck: @CELL@ at @CORNER@ (@PURPOSE@)
* One deck for every session of a cell: DC operating points (truth table,
* leakage, drive) and transients (the timing sweep, pin capacitance).
* Input pin P is node in_P, driven by V_IN_P: the DC points alter its dc
* value, the transients its pulse.  Output pin Q is node out_Q with its load
* CL_OUT_Q and, through RF_OUT_Q (open, or a short for the drive points), the
* forcing source VF_OUT_Q.  The cell's ground pins are on node gnode (not "gnd",
* which ngspice takes for 0), tied to
* 0 by VGS, whose current is the ground side of the leakage; VDD's is the
* supply side.  gmin is lowered (spec leak_gmin) so that a leakage current
* is the devices' and not gmin's.
@MODELS@
.temp @TEMP@
.option gmin=@GMIN@
.include @NETLIST@
VDD vdd 0 @VDD@
VGS gnode 0 0
@SOURCES@
@DUT@
@OUTPUTS@
.end
