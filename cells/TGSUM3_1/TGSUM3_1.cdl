* TGSUM3_1: X = A ^ B ^ C, two transmission-gate multiplexers in series
* (Problem Set 2 Solutions, Problem 6 (a)).
* The first gives m1 = A ? b_buf : b_n from B's inverters, and p = !m1 = A ^ B.
* The second gives m2 = p ? c_buf : c_n from C's inverters, and X = !m2 = p ^ C.
* Every pin reaches gates only, and p is a restored node.
.SUBCKT TGSUM3_1 A B C VGND VNB VPB VPWR X
MNB b_n B VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPB b_n B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MNA a_n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN1 m1 a_n b_n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 m1 A b_n VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN2 m1 A b_buf VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP2 m1 a_n b_buf VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNBB b_buf b_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPBB b_buf b_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MNP p m1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPP p m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MNC c_n C VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPC c_n C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MNS p_n p VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPS p_n p VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN3 m2 p_n c_n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP3 m2 p c_n VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN4 m2 p c_buf VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP4 m2 p_n c_buf VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNCC c_buf c_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPCC c_buf c_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MNX X m2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPX X m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS TGSUM3_1
