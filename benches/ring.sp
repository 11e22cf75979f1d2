ring five stages of shd_buf_x8, line and hdr_rcv_x2 and five kit buf_16 stages, each ring closed through a kit nand2
.param ten=2n
.param tramp=50p
.param cout=10f

* one stage: shd_buf_x8 into 16 lineload_x1 and hdr_rcv_x2, about 0.25 pF with the receiver's pin
.subckt shd_stage A VGND VPWR VCELLS Y
xshd A VGND VGND VPWR VPWR drv shd_buf_x8
vline drv line 0
xl1 line VGND VGND VCELLS VCELLS lineload_x1
xl2 line VGND VGND VCELLS VCELLS lineload_x1
xl3 line VGND VGND VCELLS VCELLS lineload_x1
xl4 line VGND VGND VCELLS VCELLS lineload_x1
xl5 line VGND VGND VCELLS VCELLS lineload_x1
xl6 line VGND VGND VCELLS VCELLS lineload_x1
xl7 line VGND VGND VCELLS VCELLS lineload_x1
xl8 line VGND VGND VCELLS VCELLS lineload_x1
xl9 line VGND VGND VCELLS VCELLS lineload_x1
xl10 line VGND VGND VCELLS VCELLS lineload_x1
xl11 line VGND VGND VCELLS VCELLS lineload_x1
xl12 line VGND VGND VCELLS VCELLS lineload_x1
xl13 line VGND VGND VCELLS VCELLS lineload_x1
xl14 line VGND VGND VCELLS VCELLS lineload_x1
xl15 line VGND VGND VCELLS VCELLS lineload_x1
xl16 line VGND VGND VCELLS VCELLS lineload_x1
xhdr line VGND VGND VPWR VPWR Y hdr_rcv_x2
.ends

* one stage: buf_16 into 17 lineload_x1, which with the next buf_16's pin match the shd_stage line
.subckt kit_stage A VGND VPWR VCELLS Y
xbuf A VGND VGND VPWR VPWR drv sky130_fd_sc_hd__buf_16
vline drv Y 0
xl1 Y VGND VGND VCELLS VCELLS lineload_x1
xl2 Y VGND VGND VCELLS VCELLS lineload_x1
xl3 Y VGND VGND VCELLS VCELLS lineload_x1
xl4 Y VGND VGND VCELLS VCELLS lineload_x1
xl5 Y VGND VGND VCELLS VCELLS lineload_x1
xl6 Y VGND VGND VCELLS VCELLS lineload_x1
xl7 Y VGND VGND VCELLS VCELLS lineload_x1
xl8 Y VGND VGND VCELLS VCELLS lineload_x1
xl9 Y VGND VGND VCELLS VCELLS lineload_x1
xl10 Y VGND VGND VCELLS VCELLS lineload_x1
xl11 Y VGND VGND VCELLS VCELLS lineload_x1
xl12 Y VGND VGND VCELLS VCELLS lineload_x1
xl13 Y VGND VGND VCELLS VCELLS lineload_x1
xl14 Y VGND VGND VCELLS VCELLS lineload_x1
xl15 Y VGND VGND VCELLS VCELLS lineload_x1
xl16 Y VGND VGND VCELLS VCELLS lineload_x1
xl17 Y VGND VGND VCELLS VCELLS lineload_x1
.ends

* the last kit stage: one lineload_x1 more, because its receiver is the nand2's B and not a buf_16
.subckt kit_last A VGND VPWR VCELLS Y
xbuf A VGND VGND VPWR VPWR drv sky130_fd_sc_hd__buf_16
vline drv Y 0
xl1 Y VGND VGND VCELLS VCELLS lineload_x1
xl2 Y VGND VGND VCELLS VCELLS lineload_x1
xl3 Y VGND VGND VCELLS VCELLS lineload_x1
xl4 Y VGND VGND VCELLS VCELLS lineload_x1
xl5 Y VGND VGND VCELLS VCELLS lineload_x1
xl6 Y VGND VGND VCELLS VCELLS lineload_x1
xl7 Y VGND VGND VCELLS VCELLS lineload_x1
xl8 Y VGND VGND VCELLS VCELLS lineload_x1
xl9 Y VGND VGND VCELLS VCELLS lineload_x1
xl10 Y VGND VGND VCELLS VCELLS lineload_x1
xl11 Y VGND VGND VCELLS VCELLS lineload_x1
xl12 Y VGND VGND VCELLS VCELLS lineload_x1
xl13 Y VGND VGND VCELLS VCELLS lineload_x1
xl14 Y VGND VGND VCELLS VCELLS lineload_x1
xl15 Y VGND VGND VCELLS VCELLS lineload_x1
xl16 Y VGND VGND VCELLS VCELLS lineload_x1
xl17 Y VGND VGND VCELLS VCELLS lineload_x1
xl18 Y VGND VGND VCELLS VCELLS lineload_x1
.ends

* both rings start from a cold operating point with their enables low
ven en 0 pwl(0 0 {ten} 0 {ten+tramp} {vdd})
ven_kit en_kit 0 pwl(0 0 {ten} 0 {ten+tramp} {vdd})
vcells vcells 0 {vdd}

* SHD ring and its output buffer
vring vring 0 {vdd}
xnand en r5 0 0 vring vring r0 sky130_fd_sc_hd__nand2_1
xr1 r0 0 vring vcells r1 shd_stage
xr2 r1 0 vring vcells r2 shd_stage
xr3 r2 0 vring vcells r3 shd_stage
xr4 r3 0 vring vcells r4 shd_stage
xr5 r4 0 vring vcells r5 shd_stage
xout r0 0 0 vring vring ring sky130_fd_sc_hd__buf_2
cring ring 0 {cout}

* kit ring and its output buffer
vkit vkit 0 {vdd}
xnand_kit en_kit k5 0 0 vkit vkit k0 sky130_fd_sc_hd__nand2_1
xk1 k0 0 vkit vcells k1 kit_stage
xk2 k1 0 vkit vcells k2 kit_stage
xk3 k2 0 vkit vcells k3 kit_stage
xk4 k3 0 vkit vcells k4 kit_stage
xk5 k4 0 vkit vcells k5 kit_last
xout_kit k0 0 0 vkit vkit ring_kit sky130_fd_sc_hd__buf_2
cring_kit ring_kit 0 {cout}

* the rings switch throughout the run, so a fixed 20 ps ceiling takes fewer steps than the truncation
* error would; it gives a period 0.41 % longer than a 5 ps ceiling at tt and 27 C. 34 ns holds two
* whole cycles of the slowest ring, at ss and -40 C
.options klu bypass=1
.tran 5p 34n 0 20p

* only what the post script reads
.save v(ring) v(ring_kit) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5)
+ v(xr1.xshd.b1) v(xr1.xshd.b2) v(xr2.xshd.b1) v(xr2.xshd.b2) v(xr3.xshd.b1) v(xr3.xshd.b2)
+ v(xr4.xshd.b1) v(xr4.xshd.b2) v(xr5.xshd.b1) v(xr5.xshd.b2)
.control
run
* columns for the post script: both outputs, every stage boundary and the final gates of each SHD
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ring.txt v(ring) v(ring_kit) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(xr1.xshd.b1) v(xr1.xshd.b2) v(xr2.xshd.b1) v(xr2.xshd.b2) v(xr3.xshd.b1) v(xr3.xshd.b2) v(xr4.xshd.b1) v(xr4.xshd.b2) v(xr5.xshd.b1) v(xr5.xshd.b2)
.endc
.end
