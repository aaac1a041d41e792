cml2cmos clock input over common mode and swing
.include cells/cml2cmos.sp

.param cm=1.0 amp=0.15
vdd vdd 0 {vdd}
vdd_c vdd_c 0 {vdd}

* 1.6 GHz clock from the ck_buf driver impedance, starting at its crossing
vclk_p src_p 0 pwl(0 {cm} 15p {cm+amp} 297.5p {cm+amp} 327.5p {cm-amp} 610p {cm-amp} 640p {cm+amp}) r=15p
vclk_n src_n 0 pwl(0 {cm} 15p {cm-amp} 297.5p {cm-amp} 327.5p {cm+amp} 610p {cm+amp} 640p {cm-amp}) r=15p
rsrc_p src_p ip 390
rsrc_n src_n in 390

xc2c ip in out vdd_c 0 cml2cmos

* ck1600 pin inverters and clock drivers of the divider and both deserialisers, and the lane route
croute out 0 15f
xdiv_pin_n div_pin out 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xdiv_pin_p div_pin out vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xdiv_drive_n div_clock div_pin 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdiv_drive_p div_clock div_pin vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xeven_pin_n even_pin out 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xeven_pin_p even_pin out vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xeven_drive_n even_clock even_pin 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xeven_drive_p even_clock even_pin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xodd_pin_n odd_pin out 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xodd_pin_p odd_pin out vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xodd_drive_n odd_clock odd_pin 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xodd_drive_p odd_clock odd_pin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_div_clock div_clock 0 8f
cw_even_clock even_clock 0 12f
cw_odd_clock odd_clock 0 12f

.control
set num_threads=1

* cases: 1.0 V at 0.6 and 0.8 Vppd, then 1.3 V and vdd - 0.2 V at 0.6 Vppd
op
let cm_top = v(vdd) - 0.2
set cms = ( 1.0 1.0 1.3 $&cm_top )
set amps = ( 0.15 0.2 0.15 0.15 )
set names = ( cm1v0 cm1v0_0v8 cm1v3 cm_top )
foreach k 1 2 3 4
  set name = $names[$k]
  alterparam cm = $cms[$k]
  alterparam amp = $amps[$k]
  reset
  tran 2p 8n
  let data = v(ip) - v(in)
  let cmos = v(out) - v(vdd) / 2
  let rise_sum = 0
  let fall_sum = 0
  let high_sum = 0
  let n = 0
  while n < 6
    let edge = n + 5
    let t_in = -1
    let t_up = -1
    let t_in_f = -1
    let t_down = -1
    meas tran t_in when data=0 rise=$&edge
    meas tran t_up when cmos=0 rise=1 td=$&t_in
    meas tran t_in_f when data=0 fall=1 td=$&t_in
    meas tran t_down when cmos=0 fall=1 td=$&t_in_f
    if t_in < 0 or t_in_f < 0 or t_up < 0 or t_down < 0
      echo "output edge missing"
      quit 1
    end
    let rise_sum = rise_sum + t_up - t_in
    let fall_sum = fall_sum + t_down - t_in_f
    let high_sum = high_sum + t_down - t_up
    let n = n + 1
  end
  let delay_rise_ps = rise_sum / 6 * 1e12
  let delay_fall_ps = fall_sum / 6 * 1e12
  let duty_pct = high_sum / 6 / 625p * 100
  let input_cm = (v(ip) + v(in)) / 2
  meas tran cm_avg avg input_cm from=3n to=8n
  meas tran i_avg avg i(vdd_c) from=3n to=8n
  let supply_ua = -i_avg * 1e6
  echo "input_cm_v_$name = $&cm_avg"
  echo "delay_rise_ps_$name = $&delay_rise_ps"
  echo "delay_fall_ps_$name = $&delay_fall_ps"
  echo "duty_pct_$name = $&duty_pct"
  echo "supply_ua_$name = $&supply_ua"
end
.endc
.end
