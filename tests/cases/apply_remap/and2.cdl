.SUBCKT mv272__AND2 A B VGND VNB VPB VPWR X
* NAND2
MNA nand A stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNB stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPA nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MPB  nand B	VPWR VPB   sky130_fd_pr__pfet_01v8_hvt  w=0.42 l=0.15

* output inverter
MNX X nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPX X nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS mv272__AND2
