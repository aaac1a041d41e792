differential return loss of pads and termination
.include cells/pad_esd.sp
.include cells/term.sp
.include cells/bias.sp
.include cells/ctle.sp
.include cells/cal_short.sp
.include cells/cml_latch.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* 100 Ohm differential port, AC coupled as on the board
vsp sourcep 0 dc 0 ac 0.5
vsn sourcen 0 dc 0 ac -0.5
rsp sourcep coupledp 50
rsn sourcen coupledn 50
ccp coupledp padp 100n
ccn coupledn padn 100n

* pads, termination and CTLE on one net per side
xpadp padp vdd 0 pad_esd
xpadn padn vdd 0 pad_esd
xterm padp padn vcm term
xctle padp padn outp outn vbn vdd 0 ctle

* route from pad to termination and CTLE
cw_padp padp 0 10f
cw_padn padn 0 10f

* CTLE load, short off, two latches tracking and two holding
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
ac lin 160 10meg 1.6g

* differential impedance at the pads against 100 Ohm
let vdiff = v(padp) - v(padn)
let idiff = (i(vsn) - i(vsp)) / 2
let zdiff = vdiff / idiff
let gamma = (zdiff - 100) / (zdiff + 100)
let rl = -20 * log10(mag(gamma))
let rl_min_db = vecmin(real(rl))
echo "rl_min_db = $&rl_min_db"
.endc
.end
