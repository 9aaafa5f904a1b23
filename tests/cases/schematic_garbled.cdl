* An inverter whose nfet line has lost its length.
.SUBCKT INV_1 A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.54
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS INV_1
