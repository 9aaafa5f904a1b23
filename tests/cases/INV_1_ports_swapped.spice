* INV_1 with its first two ports exchanged.
.subckt INV_1 VGND A VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
.ends INV_1
