* five wiring capacitances that sum to 0.125 + 0.04 + 0.31 + 0.002 + 0.065 = 0.542 fF,
* one of them on a continuation line, beside a device whose areas are no capacitance
.subckt case_wiring A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.4 pd=2.5 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 1.25e-16
Cw1 A VGND 4.0e-17
Cw2 Y VPWR
+ 3.1e-16
Cw3 VNB Y 2e-18
Cw4 a_27_47 VPB 6.5e-17
.ends case_wiring
