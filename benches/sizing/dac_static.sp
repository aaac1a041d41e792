latch_dac thresholds with the latch held tracking, first sizing estimate
.include cells/cml_latch.sp
.include cells/latch_dac.sp

* supply and vbn reference
vdd vdd 0 {vdd}
vref rtop 0 25.55m
xrref rtop rbot sky130_fd_pr__res_generic_po w=1 l=10
vsense rbot 0 0
fref vdd vbn vsense 1
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clock held tracking at 0.6 Vppd, input swept around the CTLE common mode
vckp ckp 0 1.15
vckn ckn 0 0.85
vid vid 0 0
vcm cm 0 1.375
edp dp cm vid 0 0.5
edn dn cm vid 0 -0.5

* codes
vo0 off_0 0 0
vo1 off_1 0 0
vo2 off_2 0 0
vo3 off_3 0 0
vo4 off_4 0 0
vo5 off_5 0 0
vh0 h1_0 0 0
vh1 h1_1 0 0
vh2 h1_2 0 0
vh3 h1_3 0 0
vh4 h1_4 0 0

* +h1 latch wiring
xlatch dp dn ckp ckn qp qn vbn vdd 0 cml_latch
xdac qp qn qp qn ckp ckn off_0 off_1 off_2 off_3 off_4 off_5 h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd 0 latch_dac

.control
op
let high = v(vdd)
set hi = "$&high"

* gain at code 0
dc vid -10m 10m 1m
let track_gain = (v(qp)[20] - v(qn)[20] - v(qp)[0] + v(qn)[0]) / 20m
echo "track_gain = $&track_gain"

* h1 step and top code
alter vh0 dc = $hi
dc vid -0.05 0.2 0.5m
meas dc h1_step when v(qp)=v(qn)
let h1_step_mv = h1_step * 1e3
echo "h1_step_mv = $&h1_step_mv"
alter vh1 dc = $hi
alter vh2 dc = $hi
alter vh3 dc = $hi
alter vh4 dc = $hi
dc vid -0.05 0.45 0.5m
meas dc h1_top when v(qp)=v(qn)
let h1_top_mv = h1_top * 1e3
echo "h1_top_mv = $&h1_top_mv"
alter vh0 dc = 0
alter vh1 dc = 0
alter vh2 dc = 0
alter vh3 dc = 0
alter vh4 dc = 0

* offset step and ends
alter vo0 dc = $hi
dc vid -0.05 0.05 0.1m
meas dc offset_step when v(qp)=v(qn)
let offset_step_mv = offset_step * 1e3
echo "offset_step_mv = $&offset_step_mv"
alter vo1 dc = $hi
alter vo2 dc = $hi
alter vo3 dc = $hi
alter vo4 dc = $hi
dc vid -0.15 0.05 0.5m
meas dc offset_max when v(qp)=v(qn)
let offset_max_mv = offset_max * 1e3
echo "offset_max_mv = $&offset_max_mv"
alter vo0 dc = 0
alter vo1 dc = 0
alter vo2 dc = 0
alter vo3 dc = 0
alter vo4 dc = 0
alter vo5 dc = $hi
dc vid -0.05 0.15 0.5m
meas dc offset_min when v(qp)=v(qn)
let offset_min_mv = offset_min * 1e3
echo "offset_min_mv = $&offset_min_mv"
.endc
.end
