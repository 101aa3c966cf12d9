* cibra_inv_1p2: the unbalanced chain's 1.2x inverter on ihp-sg13g2, drawn by the project: both transistors 1.2 times cibra_inv_1's.
* NMOS W = 0.18 um, PMOS W = 0.36 um, L = 0.13 um (spec/spec.tcl sg13g2_inv_nmos_w,
* pmos_ratio, inv_wide_factor, sg13g2_nmos_l).  Units are metres with SPICE
* suffixes, as the kit's netlists write them.  Pins as the kit names them
* (no well pins: the bulks are on VDD and VSS); the subcircuit name is the
* Liberty cell name.
.subckt cibra_inv_1p2 A VDD VSS Y
XMN Y A VSS VSS sg13_lv_nmos w=0.18u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.36u l=0.13u
.ends
