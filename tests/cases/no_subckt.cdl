* A schematic whose subcircuit is named otherwise.
.SUBCKT INV_2 A VGND VNB VPB VPWR Y
.ENDS INV_2
