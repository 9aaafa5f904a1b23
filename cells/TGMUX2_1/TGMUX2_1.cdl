* TGMUX2_1: X = S ? A1 : A0, two transmission gates and a static output stage
* (Problem Set 2 Solutions, Problem 4 (d)).
* The gate on s_n passes A0 while S is low and the gate on S passes A1 while S
* is high, both onto m.  Two inverters buffer m, so that X is no pass node.
.SUBCKT TGMUX2_1 A0 A1 S VGND VNB VPB VPWR X
MNS s_n S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPS s_n S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN0 m s_n A0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 m S A0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN1 m S A1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 m s_n A1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNM m_n m VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPM m_n m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNX X m_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPX X m_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS TGMUX2_1
