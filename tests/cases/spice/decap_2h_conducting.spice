* decap_2h with the drain of xn1 on VPWR, so the nfet conducts from rail to rail
.subckt decap_2h VGND VNB VPB VPWR
xn1 VPWR VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=1.93
xn2 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=1.93
xp1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.89 l=1.93
xp2 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.89 l=1.93
.ends
