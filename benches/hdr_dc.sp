hdr_dc thresholds and hysteresis of hdr_rcv_x2 on one slow ramp up and down
.param tramp=10u
.param cload=0.01p
xdut a vgnd vgnd vpwr vpwr y hdr_rcv_x2
vsupply vpwr 0 {vdd}
vground vgnd 0 0
va a 0 pwl(0 0 {tramp} {vdd} {2*tramp} 0)
cload y 0 {cload}

* the arming latch is bistable inside the band, so a coarse step can land it in the wrong state;
* the step is held at 2 ns, which keeps the ramp within 0.4 mV of VDD per step
.options method=gear
.tran 2n {2*tramp} 0 2n
.control
run
let h = v(vpwr)[0] / 2
let vv = 2 * h
let t_top = time[length(time) - 1] / 2

* thresholds from the crossings of Y, and the switching points of QU and QD at their own outputs
meas tran vm_rise find v(a) when v(y)=$&h rise=1
meas tran vm_fall find v(a) when v(y)=$&h fall=1
meas tran qu_point find v(a) when v(xdut.qu)=$&h fall=1
meas tran qd_point find v(a) when v(xdut.qd)=$&h rise=1
meas tran arm_set find v(a) when v(xdut.s)=$&h rise=1
meas tran arm_reset find v(a) when v(xdut.s)=$&h fall=1
let vm_rise_frac = vm_rise / vv
let vm_fall_frac = vm_fall / vv
let hysteresis_v = vm_fall - vm_rise
let qu_point_frac = qu_point / vv
let qd_point_frac = qd_point / vv
let arm_set_margin_v = arm_set - vm_fall
let arm_reset_margin_v = vm_rise - arm_reset
echo vm_rise_v = $&vm_rise
echo vm_fall_v = $&vm_fall
echo vm_rise_frac = $&vm_rise_frac
echo vm_fall_frac = $&vm_fall_frac
echo hysteresis_v = $&hysteresis_v
echo qu_point_frac = $&qu_point_frac
echo qd_point_frac = $&qd_point_frac
echo arm_set_margin_v = $&arm_set_margin_v
echo arm_reset_margin_v = $&arm_reset_margin_v

* changes of Y through VDD/2 on each ramp, counted on every time point
let above = v(y) gt h
let n = length(above)
let change = abs(above[1,n-1] - above[0,n-2])
let up = time[1,n-1] le t_top
let changes_up = mean(change * up) * (n - 1)
let changes_down = mean(change * (1 - up)) * (n - 1)
echo y_changes_up = $&changes_up
echo y_changes_down = $&changes_down

* how far Y leaves its rail after its change on each ramp, from 90 % of its swing on
let y_high = 0.9 * vv
let y_low = 0.1 * vv
meas tran t_high when v(y)=$&y_high rise=1
meas tran t_low when v(y)=$&y_low fall=1 td=$&t_top
let t_end = 2 * t_top
meas tran y_min_up min v(y) from=$&t_high to=$&t_top
meas tran y_max_down max v(y) from=$&t_low to=$&t_end
let droop_up = (vv - y_min_up) / vv
let droop_down = y_max_down / vv
let y_droop_frac = droop_up
if droop_down > droop_up
  let y_droop_frac = droop_down
end
echo y_droop_frac = $&y_droop_frac
.endc
.end
