* Cibra Load1 chain: @LENGTH@ stages of @CELL@ at @CORNER@ (@PURPOSE@)
* Nodes: N0 is the chain input; Nk is the output of stage k (k = 1..@LENGTH@);
* NL is the output of one more stage that loads the last node, so every node
* N1..N@LENGTH@ has fanout 1.  The models are the kit's model lines for the
* corner (kits/KIT.tcl); instance w/l are in the kit's length unit.
@MODELS@
.temp @TEMP@
.include @NETLIST@
VDD vdd 0 @VDD@
* Chain input: held at a level, or a ramp for tpLH/tpHL.
@INPUT@
@STAGES@
@STRIKE@
.end
