.SUBCKT mv272__MUX2_TG A0 A1 S VGND VNB VPB VPWR X
MNA0 A0_N A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPA0 A0_N A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNA1 A1_N A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPA1 A1_N A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNS S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPS S_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNT0 mux S_N A0_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT0 mux S A0_N VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNT1 mux S A1_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPT1 mux S_N A1_N VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MNX X mux VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
