* Cibra register-to-register path deck: @TOP@, @FROM_REG@ -> @TO_REG@ at @CORNER@
* The path OpenSTA times from a launching register's clock pin to a
* capturing register's D, at transistor level: the netlist's instances, the
* clock port driven by the SDC's clock (edges whose slew-threshold time is
* its clock transition), the launching register's data input by a PWL that
* moves between clock edges, other inputs tied at their levels, every
* output loaded with the SDC's set_load.
@MODELS@
.temp @TEMP@
.include @NETLIST@
VDD vdd 0 @VDD@
VCLK @CLK@ 0 pwl(@CLKWAVE@)
VDATA @DATA@ 0 pwl(@DATAWAVE@)
@TIES@
@INSTANCES@
@LOADS@
.end
