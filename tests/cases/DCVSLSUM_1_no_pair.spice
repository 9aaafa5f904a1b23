* DCVSLSUM_1 with its loads gated by VGND, as pseudo-NMOS loads: no cross-coupled pair.
.subckt DCVSLSUM_1 A A_N B B_N C C_N S S_N VGND VNB VPB VPWR
X0 VGND A a_63_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1566 pd=1.66 as=0.0783 ps=0.83 w=0.54 l=0.15
X1 a_241_47# A_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0783 pd=0.83 as=0.1566 ps=1.66 w=0.54 l=0.15
X2 a_63_47# B_N a_419_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1566 pd=1.66 as=0.0783 ps=0.83 w=0.54 l=0.15
X3 a_419_47# B a_241_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0783 pd=0.83 as=0.1566 ps=1.66 w=0.54 l=0.15
X4 a_597_47# B a_63_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1566 pd=1.66 as=0.0783 ps=0.83 w=0.54 l=0.15
X5 a_241_47# B_N a_597_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0783 pd=0.83 as=0.1566 ps=1.66 w=0.54 l=0.15
X6 a_775_297# C_N a_419_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1566 pd=1.66 as=0.0783 ps=0.83 w=0.54 l=0.15
X7 a_597_47# C a_775_297# VNB sky130_fd_pr__nfet_01v8 ad=0.0783 pd=0.83 as=0.1566 ps=1.66 w=0.54 l=0.15
X8 q_n C a_419_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1566 pd=1.66 as=0.0783 ps=0.83 w=0.54 l=0.15
X9 a_597_47# C_N q_n VNB sky130_fd_pr__nfet_01v8 ad=0.0783 pd=0.83 as=0.1566 ps=1.66 w=0.54 l=0.15
X10 VPWR VGND a_775_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.15
X11 a_775_297# VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.15
X12 VPWR VGND q_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.174 pd=1.78 as=0.087 ps=0.89 w=0.6 l=0.15
X13 q_n VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.15
X14 S a_775_297# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1566 pd=1.66 as=0.1566 ps=1.66 w=0.54 l=0.15
X15 S a_775_297# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2233 pd=2.12 as=0.2233 ps=2.12 w=0.77 l=0.15
X16 S_N q_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1566 pd=1.66 as=0.1566 ps=1.66 w=0.54 l=0.15
X17 S_N q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2233 pd=2.12 as=0.2233 ps=2.12 w=0.77 l=0.15
Cw0 a_775_297# q_n 2.1e-16
Cw1 a_775_297# VGND 3.4e-16
Cw2 q_n VGND 3.2e-16
Cw3 S VGND 1.9e-16
Cw4 S_N VGND 1.9e-16
.ends DCVSLSUM_1
