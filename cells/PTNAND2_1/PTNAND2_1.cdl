* PTNAND2_1: Y = !(A & B), an nfet pass network with a one-pfet level restorer
* (Problem Set 2 Solutions, Problem 4 (a) to (c)).
* MPASS passes B to x while A is high, MLOW pulls x low while A is low, and the
* output inverter gives Y = !x.  MREST lifts a high x from VDD less a threshold
* to VDD, so that the output inverter draws no static current.
.SUBCKT PTNAND2_1 A B VGND VNB VPB VPWR Y
MNA a_n A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPASS x A B VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MLOW x a_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MNY Y x VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MPY Y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
MREST x Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS PTNAND2_1
