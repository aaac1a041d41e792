ck_buf clock path with the lane loads
.include cells/ck_buf.sp
.include cells/bias.sp
.include cells/cml_latch.sp
.include cells/cml_mux.sp
.include cells/dfe_core.sp
.include cells/latch_dac.sp
.include cells/cml2cmos.sp

* supplies, ck_buf and the clock converter on their own sources
vdd vdd 0 {vdd}
vdd_ck vdd_ck 0 {vdd}
vdd_cmos vdd_cmos 0 {vdd}
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* bench clock, 800 mVppd into 100 Ohm, 30 ps edges, starting at its crossing
vclk_p src_p 0 pwl(0 0 15p 0.4 297.5p 0.4 327.5p -0.4 610p -0.4 640p 0.4) r=15p
vclk_n src_n 0 pwl(0 0 15p -0.4 297.5p -0.4 327.5p 0.4 610p 0.4 640p -0.4) r=15p
rsrc_p src_p drive_p 50
rsrc_n src_n drive_n 50
ccouple_p drive_p ckp 100n
ccouple_n drive_n ckn 100n

xck ckp ckn cke_p cke_n cko_p cko_n vbn vck vdd_ck 0 ck_buf

* lane clock spine, as estimated in rx_lane
cspine_ep cke_p 0 20f
cspine_en cke_n 0 20f
cspine_op cko_p 0 20f
cspine_on cko_n 0 20f

* data side held near the CTLE output common mode
vdata_p dat_p 0 1.39
vdata_n dat_n 0 1.36

* even half with its DACs and the odd alignment latch
xeven dat_p dat_n cke_p cke_n od_p od_n ed_p ed_n ep_p ep_n em_p em_n vbn vdd 0 dfe_core
xdac_ep ep_p ep_n ep_p ep_n cke_n cke_p 0 0 0 0 0 0 0 0 0 0 vdd vbn vdd 0 latch_dac
xdac_en em_p em_n em_n em_p cke_n cke_p 0 0 0 0 0 0 0 0 0 0 vdd vbn vdd 0 latch_dac
xalign od_p od_n cke_p cke_n oa_p oa_n vbn vdd 0 cml_latch

* odd half with its DACs
xodd dat_p dat_n cko_n cko_p ed_p ed_n od_p od_n op_p op_n om_p om_n vbn vdd 0 dfe_core
xdac_op op_p op_n op_p op_n cko_p cko_n 0 0 0 0 0 0 0 0 0 0 vdd vbn vdd 0 latch_dac
xdac_on om_p om_n om_n om_p cko_p cko_n 0 0 0 0 0 0 0 0 0 0 vdd vbn vdd 0 latch_dac

* clock converter as in the lane
* Its load is the ck1600 pin inverter and clock driver of clkdiv and of both deser, with the
* lane route. Each driver carries its route but not its flops.
xc2c cko_n cko_p ck1600 vdd_cmos 0 cml2cmos
cspine_1600 ck1600 0 15f
xdiv_pin_n div_pin ck1600 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xdiv_pin_p div_pin ck1600 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xdiv_drive_n div_clock div_pin 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdiv_drive_p div_clock div_pin vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xeven_pin_n even_pin ck1600 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xeven_pin_p even_pin ck1600 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xeven_drive_n even_clock even_pin 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xeven_drive_p even_clock even_pin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xodd_pin_n odd_pin ck1600 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xodd_pin_p odd_pin ck1600 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xodd_drive_n odd_clock odd_pin 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xodd_drive_p odd_clock odd_pin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_div_pin div_pin 0 1f
cw_even_pin even_pin 0 1f
cw_odd_pin odd_pin 0 1f
cw_div_clock div_clock 0 8f
cw_even_clock even_clock 0 12f
cw_odd_clock odd_clock 0 12f

.control
set num_threads=1
tran 2p 10n

let src = v(src_p) - v(src_n)
let gate_e = v(cke_p) - v(cke_n)
let gate_o = v(cko_p) - v(cko_n)
let cm_e = (v(cke_p) + v(cke_n)) / 2
let cm_o = (v(cko_p) + v(cko_n)) / 2
let half = v(vdd) / 2
let cmos = v(ck1600) - half

* cke delay, duty and swing over six periods from 5 ns
let rise_sum = 0
let fall_sum = 0
let high_sum = 0
let n = 0
while n < 6
  let edge = n + 9
  let t_src = -1
  let t_gate = -1
  let t_src_f = -1
  let t_gate_f = -1
  meas tran t_src when src=0 rise=$&edge
  meas tran t_gate when gate_e=0 rise=1 td=$&t_src
  meas tran t_src_f when src=0 fall=1 td=$&t_src
  meas tran t_gate_f when gate_e=0 fall=1 td=$&t_src_f
  if t_src < 0 or t_src_f < 0 or t_gate < 0 or t_gate_f < 0
    echo "cke crossing missing"
    quit 1
  end
  let rise_sum = rise_sum + t_gate - t_src
  let fall_sum = fall_sum + t_gate_f - t_src_f
  let high_sum = high_sum + t_gate_f - t_gate
  let n = n + 1
end
let delay_rise_ps = rise_sum / 6 * 1e12
let delay_fall_ps = fall_sum / 6 * 1e12
let duty_pct = high_sum / 6 / 625p * 100
meas tran top max gate_e from=5n to=10n
meas tran bottom min gate_e from=5n to=10n
let swing_vppd = top - bottom
echo "cke_delay_rise_ps = $&delay_rise_ps"
echo "cke_delay_fall_ps = $&delay_fall_ps"
echo "cke_duty_pct = $&duty_pct"
echo "cke_swing_vppd = $&swing_vppd"

* cko, the same
let rise_sum = 0
let fall_sum = 0
let high_sum = 0
let n = 0
while n < 6
  let edge = n + 9
  let t_src = -1
  let t_gate = -1
  let t_src_f = -1
  let t_gate_f = -1
  meas tran t_src when src=0 rise=$&edge
  meas tran t_gate when gate_o=0 rise=1 td=$&t_src
  meas tran t_src_f when src=0 fall=1 td=$&t_src
  meas tran t_gate_f when gate_o=0 fall=1 td=$&t_src_f
  if t_src < 0 or t_src_f < 0 or t_gate < 0 or t_gate_f < 0
    echo "cko crossing missing"
    quit 1
  end
  let rise_sum = rise_sum + t_gate - t_src
  let fall_sum = fall_sum + t_gate_f - t_src_f
  let high_sum = high_sum + t_gate_f - t_gate
  let n = n + 1
end
let delay_rise_ps = rise_sum / 6 * 1e12
let delay_fall_ps = fall_sum / 6 * 1e12
let duty_pct = high_sum / 6 / 625p * 100
meas tran top max gate_o from=5n to=10n
meas tran bottom min gate_o from=5n to=10n
let swing_vppd = top - bottom
echo "cko_delay_rise_ps = $&delay_rise_ps"
echo "cko_delay_fall_ps = $&delay_fall_ps"
echo "cko_duty_pct = $&duty_pct"
echo "cko_swing_vppd = $&swing_vppd"

* common mode and mean differential at the gates
meas tran cm_even avg cm_e from=5n to=10n
meas tran cm_odd avg cm_o from=5n to=10n
meas tran mean_even avg gate_e from=5n to=10n
meas tran mean_odd avg gate_o from=5n to=10n
let cke_mean_mv = mean_even * 1e3
let cko_mean_mv = mean_odd * 1e3
echo "cke_cm_v = $&cm_even"
echo "cko_cm_v = $&cm_odd"
echo "cke_mean_mv = $&cke_mean_mv"
echo "cko_mean_mv = $&cko_mean_mv"

* ck1600 is cko inverted, so its rising edge follows a falling bench crossing
let rise_sum = 0
let high_sum = 0
let n = 0
while n < 6
  let edge = n + 9
  let t_src = -1
  let t_up = -1
  let t_down = -1
  meas tran t_src when src=0 fall=$&edge
  meas tran t_up when cmos=0 rise=1 td=$&t_src
  meas tran t_down when cmos=0 fall=1 td=$&t_up
  if t_src < 0 or t_up < 0 or t_down < 0
    echo "ck1600 edge missing"
    quit 1
  end
  let rise_sum = rise_sum + t_up - t_src
  let high_sum = high_sum + t_down - t_up
  let n = n + 1
end
let ck1600_delay_ps = rise_sum / 6 * 1e12
let ck1600_duty_pct = high_sum / 6 / 625p * 100
echo "ck1600_delay_ps = $&ck1600_delay_ps"
echo "ck1600_duty_pct = $&ck1600_duty_pct"

* supply currents
meas tran i_ck avg i(vdd_ck) from=5n to=10n
meas tran i_cmos avg i(vdd_cmos) from=5n to=10n
let ck_buf_ma = -i_ck * 1e3
let cml2cmos_ua = -i_cmos * 1e6
echo "ck_buf_ma = $&ck_buf_ma"
echo "cml2cmos_ua = $&cml2cmos_ua"

.endc
.end
