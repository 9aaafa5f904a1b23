* PTAND3_1 with an nfet alone in the first pass stage, MPASSBP removed, for
* the restorer study's static-current run on a schematic:
* python3 studies/restorer.py static --schematic PTAND3_1=studies/probes/PTAND3_1_nfet_pass.cdl
.SUBCKT PTAND3_1 A B C VGND VNB VPB VPWR X
MNA a_n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
MNB b_n B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPB b_n B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
MPASSB bc B C VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MLOWB bc b_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPASSA abc A bc VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MLOWA abc a_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MNY abc_n abc VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPY abc_n abc VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MREST abc abc_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35
MNX X abc_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPX X abc_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS PTAND3_1
