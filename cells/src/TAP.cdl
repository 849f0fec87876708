.SUBCKT mv272__TAP VGND VPWR
.ENDS
