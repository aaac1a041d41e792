cal_short resistance on the CTLE outputs, and its off capacitance
.include cells/ctle.sp
.include cells/cal_short.sp
.include cells/bias.sp
.include cells/cml_latch.sp
.param calon=1

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* input 40 mV apart around 1.25 V, 50 Ohm per side
vcmin cm 0 1.25
vip sourcep cm dc 0.02 ac 0.5
vin sourcen cm dc -0.02 ac -0.5
rsp sourcep inp 50
rsn sourcen inn 50

xctle inp inn outp outn vbn vdd 0 ctle

* short under test, with a current sense on its positive side
vcal cal 0 {calon*vdd}
vcalb calb 0 {(1-calon)*vdd}
vsense outp shortp 0
xshort shortp outn cal calb vdd 0 cal_short

* four speculative latches, two tracking and two holding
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

* on resistance
op
let ron = (v(outp) - v(outn)) / i(vsense)
let out_cm = (v(outp) + v(outn)) / 2
let residual = (v(outp) - v(outn)) * 1e3
echo "ron_ohm = $&ron"
echo "out_cm_v = $&out_cm"
echo "residual_mv = $&residual"
if ron > 50
  echo "Error: short above 50 Ohm"
end

* off capacitance per side, differential drive
alterparam calon=0
reset
ac lin 1 1.6e9 1.6e9
let coff = imag(i(vsense) / v(outp)) / (2 * pi * 1.6e9) * 1e15
echo "coff_ff = $&coff"
.endc
.end
