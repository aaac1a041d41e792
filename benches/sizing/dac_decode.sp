latch_dac offset decode delay, sign pin stepped through 200 Ohm with the bits clear (code 0 to -32 and back)
.include cells/latch_dac.sp

* supply and vbn reference
vdd vdd 0 {vdd}
vref rtop 0 25.55m
xrref rtop rbot sky130_fd_pr__res_generic_po w=1 l=10
vsense rbot 0 0
fref vdd vbn vsense 1
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* outputs at the latch common mode, clock tracking
vqp qp 0 1.5
vqn qn 0 1.5
vh hh 0 1.5
vckp ckp 0 1.15
vckn ckn 0 0.85

* sign pin with 60 ps edges, as the dac bench drives the codes
vsign sign_src 0 pwl(0 0 1n 0 1.06n {vdd} 3n {vdd} 3.06n 0)
rsign sign_src sign 200
xdac qp qn hh hh ckp ckn 0 0 0 0 0 sign 0 0 0 0 0 vbn vdd 0 latch_dac

.control
tran 1p 5n
let half = v(vdd) / 2
meas tran sign_rise when v(sign)=half rise=1
meas tran gn4_rise when v(xdac.gn4)=half rise=1
meas tran sign_fall when v(sign)=half fall=1
meas tran gn4_fall when v(xdac.gn4)=half fall=1
let decode_rise_ps = (gn4_rise - sign_rise) * 1e12
let decode_fall_ps = (gn4_fall - sign_fall) * 1e12
echo "decode_rise_ps = $&decode_rise_ps"
echo "decode_fall_ps = $&decode_fall_ps"

* current sunk toward a 0, and when it first reaches 90 % of its value at 2.9 ns
let toward_zero = (i(vqn) - i(vqp)) * 1e6
meas tran full_ua find toward_zero at=2.9n
let ninety = 0.9 * full_ua
meas tran settled when toward_zero=ninety rise=1
let settle_ps = (settled - sign_rise) * 1e12
echo "offset_full_ua = $&full_ua"
echo "settle_90_ps = $&settle_ps"
.endc
.end
