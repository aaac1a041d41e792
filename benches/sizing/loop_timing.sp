Loop timing of one dfe_core from a 25 mV input at the minimum clock swing
.include cells/bias.sp
.include cells/latch_dac.sp
.include cells/cml_latch.sp
.include cells/cml_mux.sp
.include cells/dfe_core.sp
.include cells/cml2cmos.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* clock, 0.6 Vppd on vck through 200 Ohm per side, 30 ps edges, rising at 1 ns + k 625 ps
vckp ckps vck PULSE(-0.15 0.15 985p 30p 30p 282.5p 625p)
vckn ckns vck PULSE(0.15 -0.15 985p 30p 30p 282.5p 625p)
rckp ckps ckp 200
rckn ckns ckn 200

* input, +-25 mV in the pattern 1100 at 3.2 Gb/s, so that every decision of this
* half flips and its latch tracks the new bit for half a UI only
vip ips 0 PULSE({1.375-0.0125} {1.375+0.0125} 828.75p 30p 30p 595p 1250p)
vin ins 0 PULSE({1.375+0.0125} {1.375-0.0125} 828.75p 30p 30p 595p 1250p)
rip ips inp 170
rin ins inn 170

* core with the previous bit held at 1, so the +h1 latch is selected
vselp selp 0 {vdd}
vseln seln 0 {vdd-0.4}
xcore inp inn ckp ckn selp seln dp dn l1p l1n l2p l2n vbn vdd 0 dfe_core

* loads: DACs at code zero, the other half's mux select and the converter
xdac1 l1p l1n l1p l1n ckn ckp 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 latch_dac
xdac2 l2p l2n l2n l2p ckn ckp 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 latch_dac
vother other 0 {vdd-0.2}
xother other other other other dp dn op on vbn vdd 0 cml_mux
xconv dp dn dout vdd 0 cml2cmos

.control
tran 0.5p 7n 0 1p
let clock = v(ckp) - v(ckn)
let latch = v(l1p) - v(l1n)
let mux = v(xcore.mp) - v(xcore.mn)
let decision = v(dp) - v(dn)

* Decisions at the 6th and 7th rising edges, one falling and one rising.
* Each time is taken where a stage output reaches 250 mV toward the new bit, the
* level the next stage needs to switch fully. The mux gets there before its input
* does because of its gain, so its delay can come out negative.
let ck2q = -1
let muxd = -1
let loopd = -1
foreach edge 6 7
  meas tran t0 when clock=0 rise=$edge
  let settled = t0 + 300e-12
  set from = "$&t0"
  set settled = "$&settled"
  meas tran final find latch at=$settled
  if final lt 0
    meas tran tl when latch=-0.25 fall=1 td=$from
    meas tran tm when mux=-0.25 fall=1 td=$from
    meas tran td when decision=-0.25 fall=1 td=$from
  else
    meas tran tl when latch=0.25 rise=1 td=$from
    meas tran tm when mux=0.25 rise=1 td=$from
    meas tran td when decision=0.25 rise=1 td=$from
  end
  let ck2q = max(ck2q, tl - t0)
  let muxd = max(muxd, tm - tl)
  let loopd = max(loopd, td - t0)
end
let spec_ck2q_ps = 1e12 * ck2q
let mux_delay_ps = 1e12 * muxd
let retime_delay_ps = 1e12 * (loopd - ck2q - muxd)
let loop_delay_ps = 1e12 * loopd
let setup_slack_ps = 312.5 - loop_delay_ps
meas tran clock_vppd pp clock from=3n to=7n
echo "spec_ck2q_ps = $&spec_ck2q_ps"
echo "mux_delay_ps = $&mux_delay_ps"
echo "retime_delay_ps = $&retime_delay_ps"
echo "loop_delay_ps = $&loop_delay_ps"
echo "setup_slack_ps = $&setup_slack_ps"
.endc
.end
