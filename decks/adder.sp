* Cibra adder deck: @TOP@ at @CORNER@ (@PURPOSE@)
* A netlist of the project's cells (lib/set/adder.tcl): the cells'
* subcircuits and the netlist's are included, each once, and the netlist is
* instance XADD, its supply pins tied to vdd and 0.  Input port P is node P
* driven by V_P, a dc source (DC sessions) or a PWL one (transient
* sessions) whose level the control script alters; output port Q is
* node Q.  A node N inside the netlist is xadd.N, as ngspice names it; a
* strike source (decks/strike.sp) may reach it by that name.
@MODELS@
.temp @TEMP@
@INCLUDES@
VDD vdd 0 @VDD@
@SOURCES@
@DUT@
@STRIKES@
.end
