ck_buf operating point and small-signal gain
.include cells/ck_buf.sp
.include cells/bias.sp

vdd vdd 0 {vdd}
vdd_ck vdd_ck 0 {vdd}
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* bench clock source, small signal only
vclk_p src_p 0 dc 0 ac 0.5
vclk_n src_n 0 dc 0 ac -0.5
rsrc_p src_p drive_p 50
rsrc_n src_n drive_n 50
ccouple_p drive_p ckp 100n
ccouple_n drive_n ckn 100n

xck ckp ckn cke_p cke_n cko_p cko_n vbn vck vdd_ck 0 ck_buf

* latch clock load, 200 fF per side
cload_ep cke_p 0 200f
cload_en cke_n 0 200f
cload_op cko_p 0 200f
cload_on cko_n 0 200f

.control
set num_threads=1
op
let supply_ma = -i(vdd_ck) * 1e3
let term_cm_v = v(xck.term_cm)
let recv_tail_ua = @m.xck.xrecv_tail.msky130_fd_pr__nfet_01v8[id] * 1e6
let even_tail_ua = @m.xck.xeven_tail.msky130_fd_pr__nfet_01v8[id] * 1e6
let recv_tail_margin_v = v(xck.tail_recv) - @m.xck.xrecv_tail.msky130_fd_pr__nfet_01v8[vdsat]
let even_tail_margin_v = v(xck.tail_even) - @m.xck.xeven_tail.msky130_fd_pr__nfet_01v8[vdsat]
let recv_pair_margin_v = v(xck.stage_n) - v(xck.tail_recv) - @m.xck.xrecv_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let even_pair_margin_v = v(xck.even_n) - v(xck.tail_even) - @m.xck.xeven_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gate_cm_v = v(cke_p)
echo "supply_ma = $&supply_ma"
echo "term_cm_v = $&term_cm_v"
echo "recv_tail_ua = $&recv_tail_ua"
echo "even_tail_ua = $&even_tail_ua"
echo "recv_tail_margin_v = $&recv_tail_margin_v"
echo "even_tail_margin_v = $&even_tail_margin_v"
echo "recv_pair_margin_v = $&recv_pair_margin_v"
echo "even_pair_margin_v = $&even_pair_margin_v"
echo "gate_cm_v = $&gate_cm_v"

* input resistance and stage gains at 100 MHz
ac lin 1 100meg 100meg
let input_ohm = real((v(ckp) - v(ckn)) / (-i(vclk_p)))
let receiver_gain = abs((v(xck.stage_p) - v(xck.stage_n)) / (v(ckp) - v(ckn)))
let driver_gain = abs((v(xck.even_p) - v(xck.even_n)) / (v(xck.stage_p) - v(xck.stage_n)))
let chain_gain = abs((v(cke_p) - v(cke_n)) / (v(ckp) - v(ckn)))
echo "input_ohm = $&input_ohm"
echo "receiver_gain = $&receiver_gain"
echo "driver_gain = $&driver_gain"
echo "chain_gain_100meg = $&chain_gain"

* chain gain at the clock frequency
ac lin 1 1.6g 1.6g
let chain_gain = abs((v(cke_p) - v(cke_n)) / (v(ckp) - v(ckn)))
echo "chain_gain_1g6 = $&chain_gain"
.endc
.end
