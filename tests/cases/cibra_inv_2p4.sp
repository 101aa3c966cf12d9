* cibra_inv_2p4: the unbalanced Chain2's odd-stage inverter: both transistors 1.2 times cibra_inv_2's (the name reads x2.4), as the statement's "an inverter whose transistors are 1.2 times wider, for the unbalanced chain" is to cibra_inv_1.
* NMOS W = 1.008 um, PMOS W = 2.016 um, L = 0.15 um.  A chain cell only (tests/cases/chains.txt), not in the Liberty set.
.subckt cibra_inv_2p4 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.008 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.016 l=0.15
.ends
