* An inverter with a device line cut short.
.SUBCKT INV_1 A VGND VNB VPB VPWR Y
MN Y A VGND
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS INV_1
