bias loop step response with the lane load on vbn
.include cells/bias.sp

* 20 mV supply step, seen by the loop as a 14 mV step in its reference
vdd vdd 0 pulse({vdd} {vdd+0.02} 100n 100p 100p 1 2)
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* lane load on vbn, 250 unit tails and about 0.5 mm of route
vtails tails 0 0.5
xtails tails vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=250 ad=1.45 as=1.45 pd=10.58 ps=10.58
croute vbn 0 100f

* unit tail probe
vunit 0 unit -0.5
xunit unit vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
tran 20p 400n 60n

meas tran iu_before find i(vunit) at=99n
meas tran iu_final find i(vunit) at=399n
meas tran iu_peak max i(vunit) from=100n to=400n
let step_na = (iu_final - iu_before) * 1e9
let overshoot_pct = 100 * (iu_peak - iu_final) / (iu_final - iu_before)
let level90 = iu_before + 0.9 * (iu_final - iu_before)
let level98 = iu_before + 0.98 * (iu_final - iu_before)
meas tran t90 when i(vunit)=$&level90 rise=1 from=100n
meas tran t98 when i(vunit)=$&level98 rise=1 from=100n
let rise90_ns = (t90 - 100n) * 1e9
let settle98_ns = (t98 - 100n) * 1e9
echo "step_na = $&step_na"
echo "overshoot_pct = $&overshoot_pct"
echo "rise90_ns = $&rise90_ns"
echo "settle98_ns = $&settle98_ns"
.endc
.end
