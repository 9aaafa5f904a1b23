* PTAND3_1: X = A & B & C, the x = ABC pass network of Problem Set 2
* Solutions, Problem 4 (e), with a level restorer and a static output.
* The network is Problem 4 (a)'s x = A ? B : 0 nested twice: MPASSB and
* MPASSBP pass C to bc while B is high and MLOWB pulls bc low otherwise, and
* MPASSA passes bc to abc while A is high and MLOWA pulls abc low otherwise.
* The complements come from inner inverters.  MREST lifts a high abc from
* VDD less a threshold to VDD, and two inverters restore X = abc.
* bc has no restorer, so MPASSBP makes its first stage a transmission gate,
* and the pfet sizes keep the cell's leakage within the static-current row
* (doc/studies/ptand3.rst).
.SUBCKT PTAND3_1 A B C VGND VNB VPB VPWR X
MNA a_n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
MNB b_n B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPB b_n B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.55 L=0.15
MPASSB bc B C VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPASSBP bc b_n C VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35
MLOWB bc b_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPASSA abc A bc VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MLOWA abc a_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MNY abc_n abc VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPY abc_n abc VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MREST abc abc_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.35
MNX X abc_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPX X abc_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS PTAND3_1
