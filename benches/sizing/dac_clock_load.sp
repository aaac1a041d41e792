clock input capacitance of latch_dac and cml_latch at 1.6 GHz
.include cells/cml_latch.sp
.include cells/latch_dac.sp

* supply and vbn reference
vdd vdd 0 {vdd}
vref rtop 0 25.55m
xrref rtop rbot sky130_fd_pr__res_generic_po w=1 l=10
vsense rbot 0 0
fref vdd vbn vsense 1
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* top h1 code and offset +31; no offset code draws on both offset clock pairs
vhigh high 0 {vdd}
vdac_p dac_ckp 0 dc 1.0 ac 1
vdac_n dac_ckn 0 1.0
xdac dq dq dq dq dac_ckp dac_ckn high high high high high 0 high high high high high vbn vdd 0 latch_dac
vdq dq 0 1.5

* latch for comparison
vlatch_p latch_ckp 0 dc 1.0 ac 1
vlatch_n latch_ckn 0 1.0
vin din 0 1.375
xlatch din din latch_ckp latch_ckn lq lq vbn vdd 0 cml_latch

.control
* clock crossing, then tracking
op
ac lin 1 1.6g 1.6g
let dac_crossing_ff = -imag(i(vdac_p)) / (2 * pi * 1.6g) * 1e15
echo "dac_crossing_ff = $&dac_crossing_ff"
let latch_crossing_ff = -imag(i(vlatch_p)) / (2 * pi * 1.6g) * 1e15
echo "latch_crossing_ff = $&latch_crossing_ff"
alter vdac_p dc = 1.15
alter vdac_n dc = 0.85
alter vlatch_p dc = 1.15
alter vlatch_n dc = 0.85
op
ac lin 1 1.6g 1.6g
let dac_tracking_ff = -imag(i(vdac_p)) / (2 * pi * 1.6g) * 1e15
echo "dac_tracking_ff = $&dac_tracking_ff"
let latch_tracking_ff = -imag(i(vlatch_p)) / (2 * pi * 1.6g) * 1e15
echo "latch_tracking_ff = $&latch_tracking_ff"
.endc
.end
