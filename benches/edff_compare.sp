edff_compare clock-to-Q and setup of edff_x1 against kit dfxtp_1 in one run
* both flops take one clock ramp; each has its own D, moved by its own setup search. The
* setup is the least time from D at 50 % to CLK at 50 % at which the clock-to-Q delay is at
* most 10 % over its value with D 2 ns early, as in the kit's Liberty
.param t_slew=0.05n
.param cload=5f
.param t_first=1n
.param t_second=5n
.param x_edff=2n
.param x_kit=2n
* 1 for a rising D at the second edge, 0 for a falling one; the first edge loads the other level
.param d_rise=1

vsupply vpwr 0 {vdd}
vclk clk 0 pwl(0 0 {t_first-t_slew/1.2} 0 {t_first+t_slew/1.2} {vdd} {t_first+2n} {vdd} {t_first+2n+t_slew/0.6} 0
+ {t_second-t_slew/1.2} 0 {t_second+t_slew/1.2} {vdd})
vclks clks 0 0
vd_edff d_edff 0 pwl(0 {(1-d_rise)*vdd} {t_second-x_edff-t_slew/1.2} {(1-d_rise)*vdd} {t_second-x_edff+t_slew/1.2} {d_rise*vdd})
vd_kit d_kit 0 pwl(0 {(1-d_rise)*vdd} {t_second-x_kit-t_slew/1.2} {(1-d_rise)*vdd} {t_second-x_kit+t_slew/1.2} {d_rise*vdd})

xedff clk clks d_edff err q_edff 0 0 vpwr vpwr edff_x1
xkit clk d_kit 0 0 vpwr vpwr q_kit sky130_fd_sc_hd__dfxtp_1
cerr err 0 {cload}
cq_edff q_edff 0 {cload}
cq_kit q_kit 0 {cload}

.csparam t_second={t_second}
.control
* loop state lives in the const plot, where a later let finds and updates it
setplot const
let half = 0
let stop = t_second + 3n
let td = t_second - 2.5n
let edge = 0
let count = 0
let lo_edff = 0
let hi_edff = 0
let lo_kit = 0
let hi_kit = 0
let ref_edff = 0
let ref_kit = 0
let x_edff = 0
let x_kit = 0
let ok_edff = 0
let ok_kit = 0
let dq_edff = 0
let dq_kit = 0
let fin = 0

foreach rise 1 0
  alterparam d_rise = $rise
  let count = 0
  let lo_edff = -0.2n
  let hi_edff = 1n
  let lo_kit = -0.2n
  let hi_kit = 1n
  while count lt 12
    if count eq 0
      let x_edff = 2n
      let x_kit = 2n
    else
      let x_edff = (lo_edff + hi_edff) / 2
      let x_kit = (lo_kit + hi_kit) / 2
    end
    alterparam x_edff = $&x_edff
    alterparam x_kit = $&x_kit
    reset
    tran 2p $&stop
    let half = v(vpwr)[0] / 2
    * a flop that missed the edge leaves Q at its old level and counts as late
    let ok_edff = 0
    let ok_kit = 0
    let fin = v(q_edff)[length(v(q_edff)) - 1]
    if ($rise eq 1 and fin gt half) or ($rise eq 0 and fin lt half)
      meas tran dq_edff trig v(clk) val=$&half rise=2 targ v(q_edff) val=$&half cross=1 td=$&td
      let ok_edff = 1
    end
    let fin = v(q_kit)[length(v(q_kit)) - 1]
    if ($rise eq 1 and fin gt half) or ($rise eq 0 and fin lt half)
      meas tran dq_kit trig v(clk) val=$&half rise=2 targ v(q_kit) val=$&half cross=1 td=$&td
      let ok_kit = 1
    end
    if count eq 0
      let ref_edff = dq_edff
      let ref_kit = dq_kit
    else
      if ok_edff and (dq_edff le 1.1 * ref_edff)
        let hi_edff = x_edff
      else
        let lo_edff = x_edff
      end
      if ok_kit and (dq_kit le 1.1 * ref_kit)
        let hi_kit = x_kit
      else
        let lo_kit = x_kit
      end
    end
    let count = count + 1
  end
  let edff_clk_q_ns = ref_edff * 1e9
  let kit_clk_q_ns = ref_kit * 1e9
  let edff_setup_ns = hi_edff * 1e9
  let kit_setup_ns = hi_kit * 1e9
  let clk_q_ratio = ref_edff / ref_kit
  let setup_ratio = hi_edff / hi_kit
  if $rise eq 1
    echo clk_q_ratio_rise = $&clk_q_ratio
    echo setup_ratio_rise = $&setup_ratio
    echo edff_clk_q_rise_ns = $&edff_clk_q_ns
    echo kit_clk_q_rise_ns = $&kit_clk_q_ns
    echo edff_setup_rise_ns = $&edff_setup_ns
    echo kit_setup_rise_ns = $&kit_setup_ns
  else
    echo clk_q_ratio_fall = $&clk_q_ratio
    echo setup_ratio_fall = $&setup_ratio
    echo edff_clk_q_fall_ns = $&edff_clk_q_ns
    echo kit_clk_q_fall_ns = $&kit_clk_q_ns
    echo edff_setup_fall_ns = $&edff_setup_ns
    echo kit_setup_fall_ns = $&kit_setup_ns
  end
end
.endc
.end
