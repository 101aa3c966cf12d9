* Cibra Monte Carlo of @CELL@ at @CORNER@ (@PURPOSE@)
* Short chains of the cell side by side (lib/set/montecarlo.tcl), each
* chain's nodes prefixed by its tag: Q0_ and Q1_ the Load1 chains struck at
* INV001 with the input at 0 (Q0_IN at 0 V) and at 1 (Q1_IN at VDD); T1_ a
* Load1 and T3_ a Load3 chain both driven at TIN by VTIN, whose points the
* control script sets (alter @vtin[pwl]) for tpLH/tpHL.  The models'
* section draws the variation when the circuit is parsed: once per
* mc_source after the control script's setseed.
@MODELS@
.temp @TEMP@
@INCLUDES@
VDD vdd 0 @VDD@
VQ0 Q0_IN 0 0
VQ1 Q1_IN 0 @VDD@
VTIN TIN 0 pwl(0 0 1 0)
@INSTANCES@
@STRIKES@
.end
