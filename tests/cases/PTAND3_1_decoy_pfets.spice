* PTAND3_1 with MREST and two decoy pfets to abc: one gated by b_n, one from VPB.
.subckt PTAND3_1 A B C VGND VNB VPB VPWR X
X0 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
X2 b_n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 b_n B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
X4 bc B C VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
X5 bc b_n C VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
X6 bc b_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
X7 abc A bc VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
X8 abc a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
X9 abc_n abc VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
X10 abc_n abc VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15
X11 VPWR abc_n abc VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X12 X abc_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
X13 X abc_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15
X14 abc b_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X15 abc abc_n VPB VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends PTAND3_1
