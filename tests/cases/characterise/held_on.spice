* EBUFN_2 with te tied to VPWR and the NOR2 enable gates to VGND, so TE_B reaches no gate of the predrivers and the driver never lets go
.subckt case_HELD A TE_B VGND VNB VPB VPWR Z
XNT te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNUA up A stack_up VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNUT stack_up VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPUA up A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPUT up VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNDA down A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNDT down VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPDT stack_down VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPDA down A stack_down VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPZ0 Z up VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XPZ1 Z up VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNZ0 Z down VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNZ1 Z down VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends case_HELD
