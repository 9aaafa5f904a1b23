* TAP: ptap on VGND and ntap on VPWR, no devices.
.SUBCKT TAP VGND VPWR
.ENDS TAP
