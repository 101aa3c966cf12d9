* cibra_buf_1: a two-stage buffer on ihp-sg13g2, X = A, drawn by the project
* from its x1 inverter (spec/spec.tcl buf_stages): both stages are
* cibra_inv_1's transistors (NMOS 0.15 um, PMOS 0.30 um, L = 0.13 um).
* Units are metres with SPICE suffixes, as the kit's netlists write them.
.subckt cibra_buf_1 A VDD VSS X
XMN1 nx A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP1 nx A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMN2 X nx VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP2 X nx VDD VDD sg13_lv_pmos w=0.30u l=0.13u
.ends
