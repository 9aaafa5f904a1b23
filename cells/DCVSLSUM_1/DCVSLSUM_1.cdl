* DCVSLSUM_1: S = A ^ B ^ C and S_N = !S, a DCVSL gate of two trees that
* share their nodes, with cross-coupled pfet loads (Problem Set 2 Solutions,
* Problem 6 (b) and (c)).
* x1 and x0 hold A and A_N, y1 conducts to ground when A ^ B and y0 when not.
* q falls when S is 1 and q_n when S is 0, and an inverter on each gives
* S = !q and S_N = !q_n, so that each output's delay follows its own load.
* The B and C levels are transmission gates: a pfet beside each nfet lifts
* every inner node that is not grounded to the full level of the output node
* it hangs from, so that no inner node keeps charge from an earlier edge.
* A and A_N drive three fingers each, which the cross-coupled loads' margin
* (studies/dcvsl_load.py) needs at ss once the cell's wiring is counted.
.SUBCKT DCVSLSUM_1 A A_N B B_N C C_N VGND VNB VPB VPWR S S_N
MA1 x1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MA2 x1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MA3 x1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MAN1 x0 A_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MAN2 x0 A_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MAN3 x0 A_N VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MB1 y1 B_N x1 VNB sky130_fd_pr__nfet_01v8 W=0.47 L=0.15
MPB1 y1 B x1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MB2 y1 B x0 VNB sky130_fd_pr__nfet_01v8 W=0.47 L=0.15
MPB2 y1 B_N x0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MB3 y0 B x1 VNB sky130_fd_pr__nfet_01v8 W=0.47 L=0.15
MPB3 y0 B_N x1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MB4 y0 B_N x0 VNB sky130_fd_pr__nfet_01v8 W=0.47 L=0.15
MPB4 y0 B x0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MC1 q C_N y1 VNB sky130_fd_pr__nfet_01v8 W=0.47 L=0.15
MPC1 q C y1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MC2 q C y0 VNB sky130_fd_pr__nfet_01v8 W=0.47 L=0.15
MPC2 q C_N y0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MC3 q_n C y1 VNB sky130_fd_pr__nfet_01v8 W=0.47 L=0.15
MPC3 q_n C_N y1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MC4 q_n C_N y0 VNB sky130_fd_pr__nfet_01v8 W=0.47 L=0.15
MPC4 q_n C y0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPL q q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPLN q_n q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNS S q VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPS S q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MNSN S_N q_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPSN S_N q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS DCVSLSUM_1
