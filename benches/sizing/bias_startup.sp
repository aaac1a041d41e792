bias start-up on a supply ramp with the lane load on vbn
.include cells/bias.sp

* 1 us supply ramp from zero
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* lane load on vbn, 250 unit tails and about 0.5 mm of route
vtails tails 0 pwl(0 0 1u 0.5)
xtails tails vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=250 ad=1.45 as=1.45 pd=10.58 ps=10.58
croute vbn 0 100f

* unit tail probe
vunit 0 unit pwl(0 0 1u -0.5)
xunit unit vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
tran 1n 3u uic

meas tran iu_end find i(vunit) at=2.99u
meas tran vcm_end find v(vcm) at=2.99u
let level98 = 0.98 * iu_end
meas tran t_settle when i(vunit)=$&level98 cross=last
let iu_ua = iu_end * 1e6
let t98_us = t_settle * 1e6
echo "iu_ua = $&iu_ua"
echo "t98_us = $&t98_us"
.endc
.end
