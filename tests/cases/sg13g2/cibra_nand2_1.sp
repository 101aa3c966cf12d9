* cibra_nand2_1: two-input NAND on ihp-sg13g2, Y = !(A & B), drawn by the
* project.  Sized so its worst-case drive matches cibra_inv_1's (spec/spec.tcl
* sg13g2_nand2_nmos_w): the series NMOS stack is two 0.41 um devices, whose
* current at |Vgs| = |Vds| = VDD matches the x1 inverter's 0.15 um NMOS; the
* parallel PMOS (one on: the worst pull-up) are 0.30 um each, the x1
* inverter's.  A drives the NMOS next to the output.  L = 0.13 um; units
* are metres with SPICE suffixes.
.subckt cibra_nand2_1 A B VDD VSS Y
XMNA Y A mid VSS sg13_lv_nmos w=0.41u l=0.13u
XMNB mid B VSS VSS sg13_lv_nmos w=0.41u l=0.13u
XMPA Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends
