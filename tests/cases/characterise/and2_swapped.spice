* AND2_MT with A and B swapped in its subckt line, as a netlist may order them
.subckt mv272__AND2_MT B A VGND VNB VPB VPWR X
XNA nand A stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPB nand B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNX X nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX X nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends mv272__AND2_MT
