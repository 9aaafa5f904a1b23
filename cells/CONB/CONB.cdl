* CONB: HI = 1 and LO = 0 through devices, a tie cell.
* Each device's gate holds the other's drain, so the pair settles with HI
* high and LO low.  MN is INV_1's pull-down.
.SUBCKT CONB VGND VNB VPB VPWR HI LO
MN LO HI VGND VNB sky130_fd_pr__nfet_01v8 W=0.54 L=0.15
MP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.77 L=0.15
.ENDS CONB
