hdr_slow hdr_rcv_x2 and kit buf_2 on the slowest edge of shd_buf_x8
.param cline=0.5p
.param cload=0.01p
.param tslew=1.5n
.param tstart=1n
.param tpulse=8n
.param tramp=10u

* the slowest table edge of shd_buf_x8: its largest input slew into its largest table load
vsupply vpwr 0 {vdd}
vin in 0 pwl(0 0 {tstart} 0 {tstart+tslew/0.6} {vdd} {tstart+tpulse} {vdd} {tstart+tpulse+tslew/0.6} 0)
xshd in 0 0 vpwr vpwr line shd_buf_x8
cl line 0 {cline}
xdut line 0 0 vpwr vpwr y hdr_rcv_x2
cy y 0 {cload}

* kit buf_2 on its own copy of the line
xshd_b in 0 0 vpwr vpwr line_b shd_buf_x8
cl_b line_b 0 {cline}
xbuf line_b 0 0 vpwr vpwr y_b sky130_fd_sc_hd__buf_2
cy_b y_b 0 {cload}

* a copy of the receiver on a slow ramp for its thresholds
vslow a_slow 0 pwl(0 0 {tramp} {vdd} {2*tramp} 0)
xslow a_slow 0 0 vpwr vpwr y_slow hdr_rcv_x2
cy_slow y_slow 0 {cload}

.options method=gear
.control
* kept in the constant plot, so that the second run reads them
let h = 0
let lo = 0
let hi = 0
let vm_rise_v = 0
let vm_fall_v = 0

* thresholds; the latch needs a fine step, as in hdr_dc
tran 2n 20u 0 2n
let h = v(vpwr)[0] / 2
let lo = 0.4 * h
let hi = 1.6 * h
meas tran vm_rise find v(a_slow) when v(y_slow)=$&h rise=1
meas tran vm_fall find v(a_slow) when v(y_slow)=$&h fall=1
let vm_rise_v = vm_rise
let vm_fall_v = vm_fall

* one rising and one falling edge of the line
tran 1p 20n
meas tran t_line_rise when v(line)=$&h rise=1
meas tran t_line_fall when v(line)=$&h fall=1
meas tran t_vm_rise when v(line)=$&vm_rise_v rise=1
meas tran t_vm_fall when v(line)=$&vm_fall_v fall=1
meas tran t_y_rise when v(y)=$&h rise=1
meas tran t_y_fall when v(y)=$&h fall=1
meas tran t_b_line_rise when v(line_b)=$&h rise=1
meas tran t_b_line_fall when v(line_b)=$&h fall=1
meas tran t_b_rise when v(y_b)=$&h rise=1
meas tran t_b_fall when v(y_b)=$&h fall=1
meas tran line_slew_rise trig v(line) val=$&lo rise=1 targ v(line) val=$&hi rise=1
meas tran line_slew_fall trig v(line) val=$&hi fall=1 targ v(line) val=$&lo fall=1

let line_slew_rise_ns = line_slew_rise * 1e9
let line_slew_fall_ns = line_slew_fall * 1e9
let from_vm_rise_ns = (t_y_rise - t_vm_rise) * 1e9
let from_vm_fall_ns = (t_y_fall - t_vm_fall) * 1e9
let hdr_rise_ns = (t_y_rise - t_line_rise) * 1e9
let hdr_fall_ns = (t_y_fall - t_line_fall) * 1e9
let buf2_rise_ns = (t_b_rise - t_b_line_rise) * 1e9
let buf2_fall_ns = (t_b_fall - t_b_line_fall) * 1e9
echo line_slew_rise_ns = $&line_slew_rise_ns
echo line_slew_fall_ns = $&line_slew_fall_ns
echo from_vm_rise_ns = $&from_vm_rise_ns
echo from_vm_fall_ns = $&from_vm_fall_ns
echo hdr_rise_ns = $&hdr_rise_ns
echo hdr_fall_ns = $&hdr_fall_ns
echo buf2_rise_ns = $&buf2_rise_ns
echo buf2_fall_ns = $&buf2_fall_ns
.endc
.end
