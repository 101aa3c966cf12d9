* cibra_dff_1: a positive-edge static master-slave D flip-flop, drawn by the
* project (no layout), the topology of the kit's sky130_fd_sc_hd__dfxtp_1:
* CLK buffered twice (ckb, ck), D inverted (db); the master's transmission
* gate (open while CLK is low) onto m, inverted to mb, with its keeper a
* clocked inverter (on while CLK is high); the slave's transmission gate
* (open while CLK is high) onto s, inverted to sb, with its clocked keeper
* (on while CLK is low); Q the inverse of sb.  Q = D after each rising edge
* of CLK.  Every transistor is cibra_inv_1's: NMOS W = 0.42 um, PMOS W =
* 0.84 um, L = 0.15 um (spec/spec.tcl dff_stages).  Units are um: the kit's
* model library sets scale=1u.  Pins as the kit names them; the subcircuit
* name is the Liberty cell name.
.subckt cibra_dff_1 CLK D VGND VNB VPB VPWR Q
* clock buffers: ckb = !CLK, ck = CLK
XN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* data inverter: db = !D
XN3 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 db D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* master transmission gate db -> m, open while CLK is low (ckb high)
XN4 db ckb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 db ck m VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* master inverter: mb = !m
XN5 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* master keeper: m = !mb while CLK is high (ck high, ckb low)
XP6 mk1 mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 m ckb mk1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN6 mk2 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 m ck mk2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave transmission gate mb -> s, open while CLK is high
XN8 mb ck s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 mb ckb s VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* slave inverter: sb = !s
XN9 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* slave keeper: s = !sb while CLK is low (ckb high, ck low)
XP10 sk1 sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP11 s ck sk1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN10 sk2 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11 s ckb sk2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output: Q = !sb
XN12 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP12 Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
