system shd_buf_x8 and hdr_rcv_x2 against the tapered chain into the design load
.param cline=0.25p
.param tpulse=2.5n
.param tstart=1n
.param tramp=50p

* tapered chain of 1, 3.2, 10.5 and 34 kit units, as in shd_stage
.subckt taper_chain A VGND VNB VPB VPWR Y
xn1 c1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1 c1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xn2 c2 c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=3.2
xp2 c2 c1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=3.2
xn3 c3 c2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=10.5
xp3 c3 c2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=10.5
xn4 Y c3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=34
xp4 Y c3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=34
.ends

* four kit inv_1 inputs at each end
.subckt logic_load A VGND VPWR
x1 A VGND VGND VPWR VPWR o1 sky130_fd_sc_hd__inv_1
x2 A VGND VGND VPWR VPWR o2 sky130_fd_sc_hd__inv_1
x3 A VGND VGND VPWR VPWR o3 sky130_fd_sc_hd__inv_1
x4 A VGND VGND VPWR VPWR o4 sky130_fd_sc_hd__inv_1
.ends

* one common ramp; each system has its own supply and its own pair of kit inv_1
vin in 0 pulse(0 {vdd} {tstart} {tramp} {tramp} {tpulse-tramp} {2*tpulse})
vhalf half 0 {vdd/2}

* shd_buf_x8, the line and hdr_rcv_x2
vsys vdd_sys 0 {vdd}
xs1 in 0 0 vdd_sys vdd_sys s1 sky130_fd_sc_hd__inv_1
xs2 s1 0 0 vdd_sys vdd_sys s2 sky130_fd_sc_hd__inv_1
vin_shd s2 a 0
xshd a 0 0 vdd_sys vdd_sys line shd_buf_x8
vload_sys line line_load 0
cl line_load 0 {cline}
vin_hdr line line_hdr 0
xdut line_hdr 0 0 vdd_sys vdd_sys y hdr_rcv_x2
xly y 0 vdd_sys logic_load

* tapered chain into the same line and a copy of the receiver's input
vtap vdd_tap 0 {vdd}
xt1 in 0 0 vdd_tap vdd_tap t1 sky130_fd_sc_hd__inv_1
xt2 t1 0 0 vdd_tap vdd_tap at sky130_fd_sc_hd__inv_1
xtap at 0 0 vdd_tap vdd_tap ytap taper_chain
vload_tap ytap ytap_load 0
cl_tap ytap_load 0 {cline}
* the copy has its own supply, so that only its input counts against the chain
vcopy vdd_copy 0 {vdd}
xcopy ytap 0 0 vdd_copy vdd_copy ycopy hdr_rcv_x2
xltap ytap 0 vdd_tap logic_load

.tran 2p {tstart + 6*tpulse}
.control
run
let h = v(half)[0]
let vv = 2 * h

* second rising and falling edges, each after an edge tpulse earlier
meas tran t_rise when v(in)=$&h rise=2
meas tran t_fall when v(in)=$&h fall=2
meas tran t_next when v(in)=$&h rise=3
meas tran y_rise when v(y)=$&h rise=2
meas tran y_fall when v(y)=$&h fall=2
meas tran tap_rise when v(ytap)=$&h rise=2
meas tran tap_fall when v(ytap)=$&h fall=2

* charge into each input on the rising edge
meas tran q_shd integ i(vin_shd) from=$&t_rise to=$&t_fall
meas tran q_hdr integ i(vin_hdr) from=$&t_rise to=$&t_fall

* energy per cycle from each system's supply, and the line's charge on the rising edge
meas tran q_sys integ i(vsys) from=$&t_rise to=$&t_next
meas tran q_tap integ i(vtap) from=$&t_rise to=$&t_next
meas tran q_load_sys integ i(vload_sys) from=$&t_rise to=$&t_fall
meas tran q_load_tap integ i(vload_tap) from=$&t_rise to=$&t_fall

let delay_rise_ns = (y_rise - t_rise) * 1e9
let delay_fall_ns = (y_fall - t_fall) * 1e9
let chain_rise_ns = (tap_rise - t_rise) * 1e9
let chain_fall_ns = (tap_fall - t_fall) * 1e9
let ratio_rise = delay_rise_ns / chain_rise_ns
let ratio_fall = delay_fall_ns / chain_fall_ns
let cin_a_ff = q_shd / vv * 1e15
let cin_hdr_ff = q_hdr / vv * 1e15
let reference_ratio = 0.92
let e_int_sys_fj = (-q_sys - q_load_sys) * vv * 1e15
let e_int_chain_fj = (-q_tap - q_load_tap) * vv * 1e15
let energy_ratio = e_int_sys_fj / e_int_chain_fj
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo chain_rise_ns = $&chain_rise_ns
echo chain_fall_ns = $&chain_fall_ns
echo ratio_rise = $&ratio_rise
echo ratio_fall = $&ratio_fall
echo reference_ratio = $&reference_ratio
echo cin_a_ff = $&cin_a_ff
echo cin_hdr_ff = $&cin_hdr_ff
echo e_int_sys_fj = $&e_int_sys_fj
echo e_int_chain_fj = $&e_int_chain_fj
echo energy_ratio = $&energy_ratio

* the line for the SHD's delay to this corner's thresholds, which the bench's post script reads
wrdata line.txt v(line)
.endc
.end
