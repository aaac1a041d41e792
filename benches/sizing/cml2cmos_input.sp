cml2cmos input capacitance and operating point
.include cells/cml2cmos.sp

.param cm=1.0
vdd vdd 0 {vdd}
vdd_c vdd_c 0 {vdd}
vin_p ip 0 dc {cm} ac 1
vin_n in 0 dc {cm}
xc2c ip in out vdd_c 0 cml2cmos
cpin out 0 5f

.control
set num_threads=1
op
let cm_top = v(vdd) - 0.2
set cms = ( 1.0 $&cm_top )
set names = ( cm1v0 cm_top )
foreach k 1 2
  set name = $names[$k]
  alterparam cm = $cms[$k]
  reset
  op
  let supply_ua = -i(vdd_c) * 1e6
  let stage_tail_margin_v = v(xc2c.tail_stage) - @m.xc2c.xtail_stage.msky130_fd_pr__nfet_01v8[vdsat]
  let stage_pair_margin_v = v(xc2c.stage_n) - v(xc2c.tail_stage) - @m.xc2c.xin_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let amp_pair_margin_v = v(xc2c.mirror) - v(xc2c.tail_amp) - @m.xc2c.xamp_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let stage_cm_v = (v(xc2c.stage_p) + v(xc2c.stage_n)) / 2
  echo "supply_ua_$name = $&supply_ua"
  echo "stage_cm_v_$name = $&stage_cm_v"
  echo "stage_tail_margin_v_$name = $&stage_tail_margin_v"
  echo "stage_pair_margin_v_$name = $&stage_pair_margin_v"
  echo "amp_pair_margin_v_$name = $&amp_pair_margin_v"
  ac lin 1 1.6g 1.6g
  let input_ff = imag(-i(vin_p)) / (2 * pi * 1.6e9) * 1e15
  echo "input_ff_$name = $&input_ff"
end
.endc
.end
