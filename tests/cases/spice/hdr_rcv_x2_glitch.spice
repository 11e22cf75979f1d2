* test case: a receiver whose Y is high for A in 0.3 to 0.5 VDD and above 0.7 VDD, so that Y
* changes three times on each slow ramp; qu, qd and s follow A at fixed levels
.subckt hdr_rcv_x2 A VGND VNB VPB VPWR Y
bqu qu VGND v = v(VPWR) * (0.5 - 0.5 * tanh((v(A) - 0.35 * v(VPWR)) * 200))
bqd qd VGND v = v(VPWR) * (0.5 - 0.5 * tanh((v(A) - 0.65 * v(VPWR)) * 200))
bs s VGND v = v(VPWR) * (0.5 + 0.5 * tanh((v(A) - 0.8 * v(VPWR)) * 200))
by Y VGND v = v(VPWR) * (1 + tanh((v(A) - 0.3 * v(VPWR)) * 200) - tanh((v(A) - 0.5 * v(VPWR)) * 200) + tanh((v(A) - 0.7 * v(VPWR)) * 200)) / 2
.ends
