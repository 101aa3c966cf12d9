* Cibra chain @LABEL@: stages 1..@STAGES@ at @CORNER@ (@PURPOSE@)
* Nodes (lib/chain.tcl): INV000 is the chain input, INVk the output of stage
* k, INVk_Fj the outputs of node k's extra loads, LOAD the output of the
* stage that loads the last node.  VDRV drives INV000: held at the chain's
* input level, a ramp for tpLH/tpHL, or a window's recorded waveform; the
* control script sets its points (alter @vdrv[pwl]).  Instance w/l are in
* the kit's length unit.
@MODELS@
.temp @TEMP@
@INCLUDES@
VDD vdd 0 @VDD@
VDRV INV000 0 pwl(0 @VIN@ 1 @VIN@)
@INSTANCES@
@STRIKES@
.end
