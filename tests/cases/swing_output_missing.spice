* An extracted inverter whose output port Y reaches no element.
.subckt INV_1 A VGND VNB VPB VPWR Y
X0 y_open A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2233 pd=2.12 as=0.2233 ps=2.12 w=0.77 l=0.15
X1 y_open A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1566 pd=1.66 as=0.1566 ps=1.66 w=0.54 l=0.15
Cw0 A VGND 7.717e-17
.ends INV_1
