ctle linearity over +-200 mV differential input
.include cells/ctle.sp
.include cells/cal_short.sp
.include cells/bias.sp
.include cells/cml_latch.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* differential input around 1.25 V, 50 Ohm per side
* The bench mirrors the positive source onto the negative one, so a single DC sweep moves both.
vcmin cm 0 1.25
vip sourcep cm dc 0 ac 0.5 sin(0 0.1 1.6e9)
ein sourcen cm sourcep cm -1
rsp sourcep inp 50
rsn sourcen inn 50

xctle inp inn outp outn vbn vdd 0 ctle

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

* DC transfer
dc vip -0.15 0.15 0.0025
let vin_diff = 2 * v(sourcep, cm)
let vout = v(outp) - v(outn)
let slope = deriv(vout) / deriv(vin_diff)
let gain_small = -999
let out_200 = -999
let out_m200 = -999
let slope_200 = -999
meas dc gain_small find slope at=0 > /dev/null
meas dc out_200 find vout at=0.1 > /dev/null
meas dc out_m200 find vout at=-0.1 > /dev/null
meas dc slope_200 find slope at=0.1 > /dev/null
let ratio_dc = (out_200 - out_m200) / (0.4 * gain_small)
let ratio_slope = slope_200 / gain_small
set gain_small = "$&gain_small"
set ratio_dc = "$&ratio_dc"
set ratio_slope = "$&ratio_slope"

* small-signal gain at 1.6 GHz
ac lin 1 1.6e9 1.6e9
let gain_ac = mag(v(outp) - v(outn))
set gain_ac = "$&gain_ac"

* +-200 mV sine at 1.6 GHz
tran 2p 10n 8n
let vout = v(outp) - v(outn)
let swing = (vecmax(vout) - vecmin(vout)) / 2
let ratio_tran = swing / (0.2 * $gain_ac)

if $gain_small = -999 or $ratio_dc < 0
  echo "Error: linearity measure did not run"
else
  echo "gain_dc = $gain_small"
  echo "dc_ratio_200mv = $ratio_dc"
  echo "dc_slope_ratio_200mv = $ratio_slope"
  echo "gain_16 = $gain_ac"
  echo "out_amplitude_16_v = $&swing"
  echo "tran_ratio_200mv_16 = $&ratio_tran"
end
.endc
.end
