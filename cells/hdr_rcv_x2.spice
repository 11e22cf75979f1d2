.subckt hdr_rcv_x2 A VGND VNB VPB VPWR Y
xqun qu A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=9
xqup1 qu A ux VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xqup2 ux A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xqdn1 qd A qx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xqdn2 qx A qy VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xqdn3 qy A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
xqdp qd A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=10
xlan s qd lx VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xlbn lx sb VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
xlcn lx qu VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlap s qd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xlbp s sb ly VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
xlcp ly qu VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
xlin sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlip sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xe1n e1 s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xe1p e1 s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xe2n sd e1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xe2p sd e1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xsan Y qd sx VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=3
xsbn sx sd VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=3
xscn sx qu VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=3
xsap Y qd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
xsbp Y sd sy VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=6
xscp sy qu VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3
xkn yb Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xkp yb Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xfn Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
xfp Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1
.ends
