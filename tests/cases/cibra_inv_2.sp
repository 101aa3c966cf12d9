* cibra_inv_2: the x2 inverter: twice cibra_inv_1 (the first document's 0.6 um NMOS in its ratio to 0.3 um); PMOS twice NMOS.
* NMOS W = 0.84 um, PMOS W = 1.68 um, L = 0.15 um (spec/spec.tcl inv_nmos_w,
* pmos_ratio, inv_wide_factor).  Units are um: the kit's model library sets
* scale=1u.  Pins as the kit names them; the subcircuit name is the Liberty
* cell name.
.subckt cibra_inv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
