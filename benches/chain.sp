chain four stages of shd_buf_x8, line and hdr_rcv_x2 against four kit buf_16 stages on matched lines
.param tstart=2n
.param tramp=50p
.param tpulse=7n
.param cend=0.25p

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

* one ramp, five launches, each chain through its own pair of kit inv_1
vin in 0 pulse(0 {vdd} {tstart} {tramp} {tramp} {tpulse-tramp} {2*tpulse})
vcells vcells 0 {vdd}
vdrv vdrv 0 {vdd}
xds1 in 0 0 vdrv vdrv ds sky130_fd_sc_hd__inv_1
xds2 ds 0 0 vdrv vdrv s0 sky130_fd_sc_hd__inv_1
xdk1 in 0 0 vdrv vdrv dk sky130_fd_sc_hd__inv_1
xdk2 dk 0 0 vdrv vdrv k0 sky130_fd_sc_hd__inv_1

* SHD chain, a supply per stage, ending in a fifth shd_buf_x8 into 0.25 pF
vs1 vs1 0 {vdd}
vs2 vs2 0 {vdd}
vs3 vs3 0 {vdd}
vs4 vs4 0 {vdd}
vend vend 0 {vdd}
xs1 s0 0 vs1 vcells s1 shd_stage
xs2 s1 0 vs2 vcells s2 shd_stage
xs3 s2 0 vs3 vcells s3 shd_stage
xs4 s3 0 vs4 vcells s4 shd_stage
xsend s4 0 0 vend vend send shd_buf_x8
csend send 0 {cend}

* kit chain, a supply per stage; the fifth buf_16 receives the fourth line
vk1 vk1 0 {vdd}
vk2 vk2 0 {vdd}
vk3 vk3 0 {vdd}
vk4 vk4 0 {vdd}
xk1 k0 0 vk1 vcells k1 kit_stage
xk2 k1 0 vk2 vcells k2 kit_stage
xk3 k2 0 vk3 vcells k3 kit_stage
xk4 k3 0 vk4 vcells k4 kit_stage
xkend k4 0 0 vend vend kend sky130_fd_sc_hd__buf_16
ckend kend 0 {cend}

* the truncation error sets the step, with the charge tolerance cut to the cells' small nodes, so
* the step is fine while edges travel and grows to as much as 1 ns between them
.options klu chgtol=1e-16 trtol=2
.tran 5p 72n 0 1n

* only what the post script and vdd_v read
.save v(in) v(s0) v(s1) v(s2) v(s3) v(s4) v(k0) v(k1) v(k2) v(k3) v(k4) v(xs1.line) v(xs2.line) v(xs3.line) v(xs4.line)
+ i(vs1) i(vs2) i(vs3) i(vs4) i(vk1) i(vk2) i(vk3) i(vk4) i(v.xs1.vline) i(v.xs2.vline) i(v.xs3.vline) i(v.xs4.vline)
+ i(v.xk1.vline) i(v.xk2.vline) i(v.xk3.vline) i(v.xk4.vline) v(vcells)
.control
run
* columns for the post script: the stage boundaries, each stage's supply and line current
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chain.txt v(in) v(s0) v(s1) v(s2) v(s3) v(s4) v(k0) v(k1) v(k2) v(k3) v(k4) v(xs1.line) v(xs2.line) v(xs3.line) v(xs4.line) i(vs1) i(vs2) i(vs3) i(vs4) i(vk1) i(vk2) i(vk3) i(vk4) i(v.xs1.vline) i(v.xs2.vline) i(v.xs3.vline) i(v.xs4.vline) i(v.xk1.vline) i(v.xk2.vline) i(v.xk3.vline) i(v.xk4.vline)
let vdd_v = v(vcells)[0]
echo vdd_v = $&vdd_v
.endc
.end
