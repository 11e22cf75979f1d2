.subckt edff_x1 CLK CLKS D ERR Q VGND VNB VPB VPWR
xk1n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk1p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xk2n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xk2p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xw1n skb CLKS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xw1p skb CLKS VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xw2n sk skb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xw2p sk skb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xm1n mx D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm2n mb ckb mx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm1p my D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xm2p mb ck my VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xm5n m mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm5p m mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xm3n mfx m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm4n mb ck mfx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xm3p mfy m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xm4p mb ckb mfy VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xs1n sx mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs2n sl ck sx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs1p sy mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xs2p sl ckb sy VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xs5n slb sl VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs5p slb sl VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xs3n sfx slb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs4n sl ckb sfx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs3p sfy slb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xs4p sl ck sfy VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xqn Q slb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xqp Q slb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xh1n hx D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xh2n hb sk hx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xh1p hy D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xh2p hb skb hy VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xh5n h hb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xh5p h hb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xh3n hfx h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xh4n hb skb hfx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xh3p hfy h VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xh4p hb sk hfy VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xx1n e sl ex VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xx2n ex hb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xx3n e slb ey VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xx4n ey h VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xx1p ep sl VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xx2p ep hb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xx3p e slb ep VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xx4p e h ep VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
xen ERR e VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xep ERR e VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
