* PTNAND2_1 whose restorer line has a width without its equals sign.
.subckt PTNAND2_1 A B VGND VNB VPB VPWR Y
X0 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 x A B VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
X3 x a_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
X4 Y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
X5 Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15
X6 x Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends PTNAND2_1
