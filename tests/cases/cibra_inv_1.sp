* cibra_inv_1: the x1 inverter, drawn by the project (no layout): the first document's 0.3 um NMOS taken to the kit's minimum nfet_01v8 width, 0.42 um (0.3 um does not exist in sky130_fd_pr); PMOS twice NMOS.
* NMOS W = 0.42 um, PMOS W = 0.84 um, L = 0.15 um (spec/spec.tcl inv_nmos_w,
* pmos_ratio, inv_wide_factor).  Units are um: the kit's model library sets
* scale=1u.  Pins as the kit names them; the subcircuit name is the Liberty
* cell name.
.subckt cibra_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
