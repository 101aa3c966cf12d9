* cibra_inv_6: the x6 inverter on ihp-sg13g2, drawn by the project: six times cibra_inv_1's widths.
* NMOS W = 0.90 um, PMOS W = 1.80 um, L = 0.13 um (spec/spec.tcl sg13g2_inv_nmos_w,
* pmos_ratio, inv_wide_factor, sg13g2_nmos_l).  Units are metres with SPICE
* suffixes, as the kit's netlists write them.  Pins as the kit names them
* (no well pins: the bulks are on VDD and VSS); the subcircuit name is the
* Liberty cell name.
.subckt cibra_inv_6 A VDD VSS Y
XMN Y A VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.80u l=0.13u
.ends
