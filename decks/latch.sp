* Cibra flip-flop strike and latching deck: @CELL@ at @CORNER@ (@PURPOSE@)
* The flip-flop (lib/set/latch.tcl) with its clock pin on node in_clk and
* its data pin on node in_d, each driven by a PWL source the control script
* alters (V_IN_CLK, V_IN_D); Q is node out_q loaded by CL_OUT_Q.  A node N
* inside the flip-flop is xdut.N, as ngspice names it; a strike source
* (decks/strike.sp) reaches it by that name.
@MODELS@
.temp @TEMP@
.include @NETLIST@
VDD vdd 0 @VDD@
V_IN_CLK in_clk 0 dc 0 pwl(0 0 1 0)
V_IN_D in_d 0 dc 0 pwl(0 0 1 0)
CL_OUT_Q out_q 0 @LOAD@
@DUT@
@STRIKES@
.end
