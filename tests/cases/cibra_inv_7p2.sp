* cibra_inv_7p2: the unbalanced Chain3's odd-stage inverter: both transistors 1.2 times cibra_inv_6's (the name reads x7.2), as the statement's "an inverter whose transistors are 1.2 times wider, for the unbalanced chain" is to cibra_inv_1.
* NMOS W = 3.024 um, PMOS W = 6.048 um, L = 0.15 um.  A chain cell only (tests/cases/chains.txt), not in the Liberty set.
.subckt cibra_inv_7p2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=3.024 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=6.048 l=0.15
.ends
