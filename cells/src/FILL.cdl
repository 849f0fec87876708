.SUBCKT mv272__FILL VGND VNB VPB VPWR
.ENDS
