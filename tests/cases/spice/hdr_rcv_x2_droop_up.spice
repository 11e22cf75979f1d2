* test case: Y rises at 0.35 VDD and sags to 0.7 VDD for A in 0.6 to 0.7 VDD, on both ramps
.subckt hdr_rcv_x2 A VGND VNB VPB VPWR Y
bqu qu VGND v = v(VPWR) * (0.5 - 0.5 * tanh((v(A) - 0.35 * v(VPWR)) * 200))
bqd qd VGND v = v(VPWR) * (0.5 - 0.5 * tanh((v(A) - 0.65 * v(VPWR)) * 200))
bs s VGND v = v(VPWR) * (0.5 + 0.5 * tanh((v(A) - 0.8 * v(VPWR)) * 200))
by Y VGND v = v(VPWR) * (0.5 + 0.5 * tanh((v(A) - 0.35 * v(VPWR)) * 200) - 0.15 * (tanh((v(A) - 0.6 * v(VPWR)) * 200) - tanh((v(A) - 0.7 * v(VPWR)) * 200)))
.ends
