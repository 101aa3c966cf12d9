* cibra_inv_1p2: the unbalanced chain's inverter: both transistors 1.2 times cibra_inv_1's (the name reads x1.2).
* NMOS W = 0.504 um, PMOS W = 1.008 um, L = 0.15 um (spec/spec.tcl inv_nmos_w,
* pmos_ratio, inv_wide_factor).  Units are um: the kit's model library sets
* scale=1u.  Pins as the kit names them; the subcircuit name is the Liberty
* cell name.
.subckt cibra_inv_1p2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.504 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.008 l=0.15
.ends
