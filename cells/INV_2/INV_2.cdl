* INV_2: Y = !A, static CMOS, two fingers a device.
* Each finger at the template's limits: 0.54 um nfet (gate contact in the channel), 0.77 um pfet.
.SUBCKT INV_2 A VGND VNB VPB VPWR Y
MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS INV_2
