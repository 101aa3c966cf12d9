* Cibra path deck: @TOP@ from @FROM_PORT@ to @TO_PORT@ at @CORNER@
* The path OpenSTA times, at transistor level: the netlist's instances, the
* input driven by a ramp whose slew-threshold time is the SDC's
* input_transition (ramp 0-100 = slew x slew_derate / (upper - lower
* threshold)), other inputs tied low, every output loaded with the SDC's
* set_load.  The models are the kit's model lines (kits/KIT.tcl).
@MODELS@
.temp @TEMP@
.include @NETLIST@
VDD vdd 0 @VDD@
VIN @IN@ 0 pulse(0 @VDD@ @T0@ @RAMP@ @RAMP@ @WIDTH@ @PERIOD@)
@TIES@
@INSTANCES@
@LOADS@
.end
