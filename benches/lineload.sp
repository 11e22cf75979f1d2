lineload small-signal capacitance of A and its charge on the edges of shd_buf_x8
.param bias=0
.param tstart=1n
.param tramp=50p
.param tpulse=5n
.param tslow=40n

* small-signal cell on its own supply
vdd_ac vdd_ac 0 {vdd}
vbias abias 0 dc {bias} ac 1
xac abias 0 0 vdd_ac vdd_ac lineload_x1

* a line of 18 cells, about the design load, driven by shd_buf_x8 through two kit inv_1
vin in 0 pulse(0 {vdd} {tstart} {tramp} {tramp} {tpulse-tramp} {2*tpulse})
vdrv vdd_drv 0 {vdd}
x1 in 0 0 vdd_drv vdd_drv n1 sky130_fd_sc_hd__inv_1
x2 n1 0 0 vdd_drv vdd_drv a sky130_fd_sc_hd__inv_1
xshd a 0 0 vdd_drv vdd_drv y shd_buf_x8
vline y line 0
vcells vdd_cells 0 {vdd}
xl1 line 0 0 vdd_cells vdd_cells lineload_x1
xl2 line 0 0 vdd_cells vdd_cells lineload_x1
xl3 line 0 0 vdd_cells vdd_cells lineload_x1
xl4 line 0 0 vdd_cells vdd_cells lineload_x1
xl5 line 0 0 vdd_cells vdd_cells lineload_x1
xl6 line 0 0 vdd_cells vdd_cells lineload_x1
xl7 line 0 0 vdd_cells vdd_cells lineload_x1
xl8 line 0 0 vdd_cells vdd_cells lineload_x1
xl9 line 0 0 vdd_cells vdd_cells lineload_x1
xl10 line 0 0 vdd_cells vdd_cells lineload_x1
xl11 line 0 0 vdd_cells vdd_cells lineload_x1
xl12 line 0 0 vdd_cells vdd_cells lineload_x1
xl13 line 0 0 vdd_cells vdd_cells lineload_x1
xl14 line 0 0 vdd_cells vdd_cells lineload_x1
xl15 line 0 0 vdd_cells vdd_cells lineload_x1
xl16 line 0 0 vdd_cells vdd_cells lineload_x1
xl17 line 0 0 vdd_cells vdd_cells lineload_x1
xl18 line 0 0 vdd_cells vdd_cells lineload_x1

* one cell on a slow ramp, whose charge is the quasi-static one
vslow slow 0 pwl(0 0 {tstart} 0 {tstart+tslow} {vdd})
vsline slow sline 0
xs1 sline 0 0 vdd_cells vdd_cells lineload_x1

.control
* vectors live in the plot of their analysis, so levels are carried in variables
op
let vv = v(vdd_ac)
let leak = abs(i(vdd_ac)) * 1e9
set vv = "$&vv"
set leak_low = "$&leak"

* small-signal at 10, 50 and 90 % of VDD
let level = 0.1 * $vv
alterparam bias = $&level
reset
ac lin 1 1e6 1e6
let cap_10_ff = -imag(i(vbias)) / (2 * pi * real(frequency)) * 1e15
echo cap_10_ff = $&cap_10_ff
let level = 0.5 * $vv
alterparam bias = $&level
reset
ac lin 1 1e6 1e6
let cap_50_ff = -imag(i(vbias)) / (2 * pi * real(frequency)) * 1e15
echo cap_50_ff = $&cap_50_ff
let level = 0.9 * $vv
alterparam bias = $&level
reset
ac lin 1 1e6 1e6
let cap_90_ff = -imag(i(vbias)) / (2 * pi * real(frequency)) * 1e15
echo cap_90_ff = $&cap_90_ff

* leakage with A at either rail
alterparam bias = $vv
reset
op
let leak_na = abs(i(vdd_ac)) * 1e9
if $leak_low > leak_na
  let leak_na = $leak_low
end
echo leak_na = $&leak_na

* charge of one cell while the line swings from 10 to 90 % of VDD, past the end of the slow ramp
alterparam bias = 0
reset
tran 2p 43n 0 20p
let cells = 18
let lo = 0.1 * $vv
let hi = 0.9 * $vv
meas tran t_rlo when v(line)=$&lo rise=1
meas tran t_rhi when v(line)=$&hi rise=1
meas tran t_flo when v(line)=$&lo fall=1
meas tran t_fhi when v(line)=$&hi fall=1
meas tran t_slo when v(sline)=$&lo rise=1
meas tran t_shi when v(sline)=$&hi rise=1
meas tran q_rise integ i(vline) from=$&t_rlo to=$&t_rhi
meas tran q_fall integ i(vline) from=$&t_fhi to=$&t_flo
meas tran q_slow integ i(vsline) from=$&t_slo to=$&t_shi
let swing = hi - lo
let charge_rise_ff = q_rise / swing / cells * 1e15
let charge_fall_ff = -q_fall / swing / cells * 1e15
let charge_slow_ff = q_slow / swing * 1e15
let charge_ratio_rise = charge_rise_ff / charge_slow_ff
let charge_ratio_fall = charge_fall_ff / charge_slow_ff
let line_rise_ns = (t_rhi - t_rlo) * 1e9
let line_fall_ns = (t_flo - t_fhi) * 1e9
echo charge_rise_ff = $&charge_rise_ff
echo charge_fall_ff = $&charge_fall_ff
echo charge_slow_ff = $&charge_slow_ff
echo charge_ratio_rise = $&charge_ratio_rise
echo charge_ratio_fall = $&charge_ratio_fall
echo line_rise_ns = $&line_rise_ns
echo line_fall_ns = $&line_fall_ns
.endc
.end
