* cibra_nor2_1: two-input NOR, Y = !(A | B), drawn by the project.
* Sized so its worst-case drive matches cibra_inv_1's (spec/spec.tcl
* nor2_pmos_w): the series PMOS stack (both on: the only pull-up) is two
* 1.83 um devices, whose current at |Vgs| = |Vds| = VDD matches the x1
* inverter's 0.84 um PMOS; the parallel NMOS (one on: the worst pull-down)
* are 0.42 um each, the x1 inverter's.  A drives the PMOS next to the output.
* L = 0.15 um; units are um (the kit's model library sets scale=1u).
.subckt cibra_nor2_1 A B VGND VNB VPB VPWR Y
XMPA Y A mid VPB sky130_fd_pr__pfet_01v8 w=1.83 l=0.15
XMPB mid B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.83 l=0.15
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
