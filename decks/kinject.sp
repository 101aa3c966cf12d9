* Cibra k injection @LABEL@ at @CORNER@ (@PURPOSE@): @COUNT@ segments
* Each segment pJ (lib/set/kinject.tcl) is the stage under test of a chain,
* its input node driven by a pulse source (decks/kinject_pulse.sp), its
* output node loaded as in the chain by the next stage and its extra loads,
* and that stage's node loaded the same way.  Node and instance names are
* the chain's (lib/set/chain.tcl) behind the segment's prefix pJ_.
* Instance w/l are in the kit's length unit.
@MODELS@
.temp @TEMP@
@INCLUDES@
VDD vdd 0 @VDD@
@SEGMENTS@
.end
