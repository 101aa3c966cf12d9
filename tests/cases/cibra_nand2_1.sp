* cibra_nand2_1: two-input NAND, Y = !(A & B), drawn by the project.
* Sized so its worst-case drive matches cibra_inv_1's (spec/spec.tcl
* nand2_nmos_w): the series NMOS stack (both on: the only pull-down) is two
* 0.68 um devices, whose current at |Vgs| = |Vds| = VDD matches the x1
* inverter's 0.42 um NMOS; the parallel PMOS (one on: the worst pull-up) are
* 0.84 um each, the x1 inverter's.  A drives the NMOS next to the output.
* L = 0.15 um; units are um (the kit's model library sets scale=1u).
.subckt cibra_nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
XMNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
