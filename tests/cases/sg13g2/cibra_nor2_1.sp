* cibra_nor2_1: two-input NOR on ihp-sg13g2, Y = !(A | B), drawn by the
* project.  Sized so its worst-case drive matches cibra_inv_1's (spec/spec.tcl
* sg13g2_nor2_pmos_w): the series PMOS stack is two 0.65 um devices, whose
* current at |Vgs| = |Vds| = VDD matches the x1 inverter's 0.30 um PMOS; the
* parallel NMOS (one on: the worst pull-down) are 0.15 um each, the x1
* inverter's.  B drives the PMOS next to the output.  L = 0.13 um; units
* are metres with SPICE suffixes.
.subckt cibra_nor2_1 A B VDD VSS Y
XMNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA mid A VDD VDD sg13_lv_pmos w=0.65u l=0.13u
XMPB Y B mid VDD sg13_lv_pmos w=0.65u l=0.13u
.ends
