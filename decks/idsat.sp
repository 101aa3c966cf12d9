* Cibra drive deck: the transistors of @CELL@ at @CORNER@, each alone with
* |Vgs| = |Vds| = VDD (an n device's gate and drain at vdd, source and bulk
* at 0; a p device's gate and drain at 0, source and bulk at vdd), once with
* the stress terms (sa, sb) of its card and once without.  Each drain is fed
* through its own 0 V source VM_NAME, whose current is the device's Idsat.
@MODELS@
.temp @TEMP@
VDD vdd 0 @VDD@
@DEVICES@
.end
