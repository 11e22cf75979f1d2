.subckt lineload_x1 A VGND VNB VPB VPWR
xn1 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.7
xn2 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.7
xp1 VPWR A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.7
xp2 VPWR A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.7
.ends
