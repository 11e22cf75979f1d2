edff_detect ERR of edff_x1 for data edges before, inside and after the shadow window
* clock period, CLK high time and shadow window; CLKS is CLK delayed by the window
.param t_cycle=10n
.param t_high=5n
.param t_window=2n
* the early edge comes before CLK rises, the next cycle's data after CLKS falls
.param t_early=1n
.param t_next=1n
.param t_edge=20p
.param cload=5f

* CLK rises at 1, 2, 3, 4 and 5 periods; the first edge loads D = 0 into both
vsupply vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} {t_cycle-t_edge/2} {t_edge} {t_edge} {t_high-t_edge} {t_cycle})
vclks clks 0 pulse(0 {vdd} {t_cycle+t_window-t_edge/2} {t_edge} {t_edge} {t_high-t_edge} {t_cycle})

* one data edge per period, each centred on its time:
* early (rise) t_early before the edge at 2 periods, window start (fall) W/2 after the edge at 3,
* window end (rise) Th + W/2 after the edge at 4, next data (fall) t_next after CLKS falls in 5
.param d_early={2*t_cycle-t_early}
.param d_start={3*t_cycle+t_window/2}
.param d_end={4*t_cycle+t_high+t_window/2}
.param d_next={5*t_cycle+t_high+t_window+t_next}
vd d 0 pwl(0 0 {d_early-t_edge/2} 0 {d_early+t_edge/2} {vdd} {d_start-t_edge/2} {vdd} {d_start+t_edge/2} 0
+ {d_end-t_edge/2} 0 {d_end+t_edge/2} {vdd} {d_next-t_edge/2} {vdd} {d_next+t_edge/2} 0)

xdut clk clks d err q 0 0 vpwr vpwr edff_x1
cerr err 0 {cload}
cq q 0 {cload}

.csparam t_cycle={t_cycle}
.control
let stop = 6 * t_cycle
tran 5p $&stop
let half = v(vpwr)[0] / 2

* ERR and Q 0.3 ns before the next CLK edge, when ERR is read
let at_early = 3 * t_cycle - 0.3n
let at_start = 4 * t_cycle - 0.3n
let at_end = 5 * t_cycle - 0.3n
let at_next = 6 * t_cycle - 0.3n
meas tran err_early_v find v(err) at=$&at_early
meas tran err_window_start_v find v(err) at=$&at_start
meas tran err_window_end_v find v(err) at=$&at_end
meas tran err_next_data_v find v(err) at=$&at_next
meas tran q_early_v find v(q) at=$&at_early
meas tran q_window_start_v find v(q) at=$&at_start
meas tran q_window_end_v find v(q) at=$&at_end
meas tran q_next_data_v find v(q) at=$&at_next
let err_early = err_early_v gt half
let err_window_start = err_window_start_v gt half
let err_window_end = err_window_end_v gt half
let err_next_data = err_next_data_v gt half
let q_early = q_early_v gt half
let q_window_start = q_window_start_v gt half
let q_window_end = q_window_end_v gt half
let q_next_data = q_next_data_v gt half
echo err_early = $&err_early
echo err_window_start = $&err_window_start
echo err_window_end = $&err_window_end
echo err_next_data = $&err_next_data
echo q_early = $&q_early
echo q_window_start = $&q_window_start
echo q_window_end = $&q_window_end
echo q_next_data = $&q_next_data
.endc
.end
