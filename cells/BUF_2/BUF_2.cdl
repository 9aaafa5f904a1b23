* BUF_2: X = A, two static CMOS stages.
* The first stage is INV_1's pair, and the second two fingers of it.
.SUBCKT BUF_2 A VGND VNB VPB VPWR X
MNA a_n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPA a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MNX1 X a_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MNX2 X a_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPX1 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MPX2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS BUF_2
