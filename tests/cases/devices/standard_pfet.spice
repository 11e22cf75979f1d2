.subckt inv_std A VGND VNB VPB VPWR Y
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt inv_hvt A VGND VNB VPB VPWR Y
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
.subckt inv_thick A VGND VNB VPB VPWR Y
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
