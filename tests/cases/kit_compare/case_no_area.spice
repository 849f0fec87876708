* inverter whose p diffusion on Y has no area, as ad is 0
.subckt case_no_area A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0 pd=0 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 1e-16
Cw1 VGND Y 2.3e-16
Cw2 VPWR Y 3.37e-16
.ends case_no_area
