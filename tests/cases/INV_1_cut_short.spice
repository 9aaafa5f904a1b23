* INV_1 cut off before its .ends.
.subckt INV_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15
