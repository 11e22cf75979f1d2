* test case: a receiver without the inner net qd, which the bench reads
.subckt hdr_rcv_x2 A VGND VNB VPB VPWR Y
bqu qu VGND v = v(VPWR) * (0.5 - 0.5 * tanh((v(A) - 0.35 * v(VPWR)) * 200))
bs s VGND v = v(VPWR) * (0.5 + 0.5 * tanh((v(A) - 0.8 * v(VPWR)) * 200))
by Y VGND v = v(VPWR) * (0.5 + 0.5 * tanh((v(A) - 0.35 * v(VPWR)) * 200))
.ends
