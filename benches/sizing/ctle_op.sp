ctle operating point, headroom and gain
.include cells/ctle.sp
.include cells/cal_short.sp
.include cells/bias.sp
.include cells/cml_latch.sp
.param vdiff=0

vdd vdd 0 {vdd}
vctle vdd vddctle 0

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* differential input around 1.25 V, 50 Ohm per side
vcmin cm 0 1.25
vip sourcep cm dc {vdiff/2} ac 0.5
vin sourcen cm dc {-vdiff/2} ac -0.5
rsp sourcep inp 50
rsn sourcen inn 50

xctle inp inn outp outn vbn vddctle 0 ctle

* load
xshort outp outn 0 vdd vdd 0 cal_short
vckhigh ckhigh 0 1.3
vcklow cklow 0 0.7
rckhigh ckhigh ckh 50
rcklow cklow ckl 50
xeven1 outp outn ckh ckl qe1p qe1n vbn vdd 0 cml_latch
xeven2 outp outn ckh ckl qe2p qe2n vbn vdd 0 cml_latch
xodd1 outp outn ckl ckh qo1p qo1n vbn vdd 0 cml_latch
xodd2 outp outn ckl ckh qo2p qo2n vbn vdd 0 cml_latch

.control
set num_threads=1

* headroom at balance
op
let margin_inp = @m.xctle.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xctle.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_inn = @m.xctle.xinn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xctle.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_tailp = @m.xctle.xtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xctle.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_tailn = @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[vds] - @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[vdsat]
let out_cm = (v(outp) + v(outn)) / 2
let source_v = v(xctle.sp)
let current_ma = i(vctle) * 1e3
let vbn_v = v(vbn)
echo "vds_margin_inp_v = $&margin_inp"
echo "vds_margin_inn_v = $&margin_inn"
echo "vds_margin_tailp_v = $&margin_tailp"
echo "vds_margin_tailn_v = $&margin_tailn"
echo "out_cm_v = $&out_cm"
echo "source_v = $&source_v"
echo "vbn_v = $&vbn_v"
echo "current_ma = $&current_ma"
let margin_min = min(min(margin_inp, margin_inn), min(margin_tailp, margin_tailn))
if margin_min < 0.05
  echo "Error: VDS - VDSAT below 50 mV"
end

* headroom with +200 mV at the input
alterparam vdiff=0.2
reset
op
let low_inp = @m.xctle.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xctle.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let low_tailn = @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[vds] - @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[vdsat]
echo "vds_margin_inp_200mv_v = $&low_inp"
echo "vds_margin_tailn_200mv_v = $&low_tailn"
if min(low_inp, low_tailn) < 0.05
  echo "Error: VDS - VDSAT below 50 mV with 200 mV input"
end
alterparam vdiff=0
reset

* gain
ac dec 100 1e6 30e9
let gain = db(v(outp)-v(outn))
let gain_dc = -999
let gain_16 = -999
let f3db = -999
meas ac gain_dc find gain at=1e6 > /dev/null
meas ac gain_16 find gain at=1.6e9 > /dev/null
let peak = (gain >= vecmax(gain)) * real(frequency) / 1e9
let fpeak = vecmax(peak)
let gain_peak = vecmax(gain)
let drop = gain_peak - 3
meas ac f3db when gain=$&drop fall=1 > /dev/null
let boost = gain_16 - gain_dc
let cin = imag((v(sourcep) - v(inp)) / 50 / v(inp)) / (2 * pi * real(frequency)) * 1e15
let cin_ff = -999
meas ac cin_ff find cin at=1.6e9 > /dev/null
let f3db_ghz = f3db / 1e9
if gain_dc = -999 or gain_16 = -999 or f3db = -999 or cin_ff = -999
  echo "Error: gain measure did not run"
else
  echo "gain_dc_db = $&gain_dc"
  echo "gain_16_db = $&gain_16"
  echo "boost_db = $&boost"
  echo "gain_peak_db = $&gain_peak"
  echo "fpeak_ghz = $&fpeak"
  echo "f3db_ghz = $&f3db_ghz"
  echo "cin_ff = $&cin_ff"
end
.endc
.end
