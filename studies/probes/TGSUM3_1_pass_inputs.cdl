* TGSUM3_1 with B and C on the gates' diffusions, for the driver study's
* schematic run before drawing (studies/pass_driver.py --schematic).
* P = A ? b_n : B, q = P ? C : c_n and X = !q = A ^ B ^ C.
.SUBCKT TGSUM3_1 A B C VGND VNB VPB VPWR X
MNA a_n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNB b_n B VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPB b_n B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MN1 P a_n B VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 P A B VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN2 P A b_n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP2 P a_n b_n VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNP p_n P VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPP p_n P VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNC c_n C VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPC c_n C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MN3 q p_n c_n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP3 q P c_n VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN4 q P C VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP4 q p_n C VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNX X q VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPX X q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS TGSUM3_1
