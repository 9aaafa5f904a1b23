* A small extracted cell: labelled nodes x, a_n and net_carry, and nets that no label named.
.subckt SWING_CASE A B VGND VNB VPB VPWR Y
X0 VGND A a_n VNB sky130_fd_pr__nfet_01v8 ad=0.09405 pd=0.905 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 VPWR A a_n VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 B A x VNB sky130_fd_pr__nfet_01v8 ad=0.1566 pd=1.66 as=0.0783 ps=0.83 w=0.54 l=0.15
X3 x a_n net_1_23_n0_45 VNB sky130_fd_pr__nfet_01v8 ad=0.0783 pd=0.83 as=0.09405 ps=0.905 w=0.54 l=0.15
X4 net_1_23_n0_45 a_n VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0783 pd=0.83 as=0.09405 ps=0.905 w=0.54 l=0.15
X5 VGND x Y VNB sky130_fd_pr__nfet_01v8 ad=0.1566 pd=1.66 as=0.1566 ps=1.66 w=0.54 l=0.15
X6 VPWR x Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2233 pd=2.12 as=0.2233 ps=2.12 w=0.77 l=0.15
Cw0 A x 4.514e-17
Cw1 Y net_carry 1.1e-17
Cw2 VPWR well_n0_5_2_1 9.232e-17
Cw3 VGND a_120_n34# 2.1e-17
Cw4 VGND untied_substrate 1.3e-17
Cw5 vnb_ vpb_ 8.151e-17
Rfloat0 net_carry 0 1e15
Rfloat1 vnb_ 0 1e15
Rfloat2 vpb_ 0 1e15
.ends SWING_CASE
