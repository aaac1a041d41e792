ctle boost at 1.6 GHz over DC
.include cells/ctle.sp
.include cells/cal_short.sp
.include cells/bias.sp
.include cells/cml_latch.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* differential input around 1.25 V, 50 Ohm per side
vcmin cm 0 1.25
vip sourcep cm dc 0 ac 0.5
vin sourcen cm dc 0 ac -0.5
rsp sourcep inp 50
rsn sourcen inn 50

xctle inp inn outp outn vbn vdd 0 ctle

* calibration short, off
xshort outp outn 0 vdd vdd 0 cal_short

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
ac dec 100 1e6 10e9
let gain = db(v(outp)-v(outn))

* Keep the measure lines out of the log, so the figures below are the only name = value lines.
let gain_dc = -999
let gain_16 = -999
meas ac gain_dc find gain at=1e6 > /dev/null
meas ac gain_16 find gain at=1.6e9 > /dev/null
if gain_dc = -999 or gain_16 = -999
  echo "Error: boost measure did not run"
else
  let boost = gain_16 - gain_dc
  echo "boost_db = $&boost"
  echo "gain_dc_db = $&gain_dc"
end
.endc
.end
