* TGMUX2_1: X = S ? A1 : A0, two transmission gates and a static output stage
* (Problem Set 2 Solutions, Problem 4 (d)).
* Inner inverters give a0_n, a1_n and s_n, so that every pin reaches gates
* only.  The gate on s_n passes a0_n while S is low and the gate on S passes
* a1_n while S is high, both onto m, and the output inverter gives X = !m.
.SUBCKT TGMUX2_1 A0 A1 S VGND VNB VPB VPWR X
MNA0 a0_n A0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPA0 a0_n A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MNS s_n S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPS s_n S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN0 m s_n a0_n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 m S a0_n VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MN1 m S a1_n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 m s_n a1_n VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNA1 a1_n A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPA1 a1_n A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MNX X m VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPX X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS TGMUX2_1
