* FILL_1: rails, wells and implants only.
.SUBCKT FILL_1 VGND VNB VPB VPWR
.ENDS FILL_1
