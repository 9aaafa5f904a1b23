* A pass-transistor NAND whose B enters on a diffusion.
.SUBCKT PASSNAND A B VGND VNB VPB VPWR Y
MPASS x A B VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MNY Y x VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPY Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS PASSNAND
