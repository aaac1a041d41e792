cml_latch figures with its real loads, speculative and retiming use
.include cells/bias.sp
.include cells/latch_dac.sp
.include cells/cml_latch.sp
.include cells/cml_mux.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* static clock, 0.6 Vppd on vck
vckp ckp vck 0.15
vckn ckn vck -0.15

* speculative latch, input from the CTLE through 170 Ohm per side
vsp ssp 0 dc 1.375 ac 0
vsn ssn 0 dc 1.375 ac 0
rsp ssp sdp 170
rsn ssn sdn 170
isp 0 sqp dc 0 ac 0
isn 0 sqn dc 0 ac 0
xspec sdp sdn ckp ckn sqp sqn vbn vdd 0 cml_latch

* its loads as in dfe_core: one mux data input, selected, the DAC with codes at zero and the
* core's wire
vhigh high 0 {vdd}
vrefp refp 0 {vdd-0.2}
xspecmux sqp sqn refp refp high 0 smp smn vbn vdd 0 cml_mux
xspecdac sqp sqn sqp sqn ckp ckn 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 latch_dac
cw_sqp sqp 0 3f $ wire estimate, cw_l1p of dfe_core
cw_sqn sqn 0 3f $ wire estimate

* retiming latch, input from the mux through its 500 Ohm loads
vrp rsp 0 dc {vdd-0.2} ac 0
vrn rsn 0 dc {vdd-0.2} ac 0
rrp rsp rdp 500
rrn rsn rdn 500
irp 0 rqp dc 0 ac 0
irn 0 rqn dc 0 ac 0
xret rdp rdn ckp ckn rqp rqn vbn vdd 0 cml_latch

* its loads: the other half's mux select, the alignment latch and the core and lane wires
cw_rqp rqp 0 18f $ wire estimate, cw_dp of dfe_core and cw_od_p of rx_lane
cw_rqn rqn 0 18f $ wire estimate
xretmux refp refp refp refp rqp rqn rmp rmn vbn vdd 0 cml_mux
xretalign rqp rqn ckp ckn rap ran vbn vdd 0 cml_latch

* The hold runs need the balanced, metastable point, so Newton starts there.
.nodeset v(sqp)=1.55 v(sqn)=1.55 v(rqp)=1.55 v(rqn)=1.55

.control
* Figures for each use: tracking gain, hold-loop gain A from the DC output impedance
* (2 R tracking against 2 R / (1 - A) holding), output RC, regeneration time constant,
* switched share of the tail in both clock states and the full-switch swing.
foreach index 1 2
  if $index eq 1
    set use = spec
    set inp = vsp
    set inn = vsn
    set ip = isp
    set in = isn
    set qp = sqp
    set qn = sqn
    set dut = xspec
    set source = ssp
  else
    set use = ret
    set inp = vrp
    set inn = vrn
    set ip = irp
    set in = irn
    set qp = rqp
    set qn = rqn
    set dut = xret
    set source = rsp
  end

  alter vckp dc=0.15
  alter vckn dc=-0.15
  alter $inp ac=0.5
  alter $inn ac=-0.5
  op
  let high = v($source) + 0.2
  let low = v($source) - 0.2
  set high = "$&high"
  set low = "$&low"
  let common = v($source)
  set common = "$&common"
  let itrack = @m.{$dut}.xcp.msky130_fd_pr__nfet_01v8_lvt[id]
  let ihold = @m.{$dut}.xcn.msky130_fd_pr__nfet_01v8_lvt[id]
  let share = 100 * itrack / (itrack + ihold)
  let tail_ua = 1e6 * (itrack + ihold)
  set share_track = "$&share"
  set tail_ua = "$&tail_ua"
  ac dec 40 1e6 1e11
  let out = mag(v($qp) - v($qn))
  meas ac gain find out at=1e6
  set gain = "$&gain"

  alter $inp ac=0
  alter $inn ac=0
  alter $ip ac=1
  alter $in ac=-1
  ac dec 40 1e6 1e11
  let z = mag(v($qp) - v($qn))
  meas ac ztrack find z at=1e6
  let corner = ztrack / sqrt(2)
  meas ac ftrack when z=corner
  set ztrack = "$&ztrack"
  set ftrack = "$&ftrack"

  alter vckp dc=-0.15
  alter vckn dc=0.15
  op
  let itrack = @m.{$dut}.xcp.msky130_fd_pr__nfet_01v8_lvt[id]
  let ihold = @m.{$dut}.xcn.msky130_fd_pr__nfet_01v8_lvt[id]
  let share = 100 * ihold / (itrack + ihold)
  let balance = 1000 * abs(v($qp) - v($qn))
  set share_hold = "$&share"
  set balance = "$&balance"
  ac dec 40 1e6 1e11
  let z = mag(v($qp) - v($qn))
  meas ac zhold find z at=1e6
  let corner = zhold / sqrt(2)
  meas ac fhold when z=corner
  let hold_gain = 1 + $ztrack / zhold
  let rc_track_ps = 1e12 / (2 * pi * $ftrack)
  let tau_ps = 1e12 / (2 * pi * fhold)
  let rc_hold_ps = tau_ps * (hold_gain - 1)
  set hold_gain = "$&hold_gain"
  set rc_track_ps = "$&rc_track_ps"
  set tau_ps = "$&tau_ps"
  set rc_hold_ps = "$&rc_hold_ps"
  alter $ip ac=0
  alter $in ac=0

  alter vckp dc=0.15
  alter vckn dc=-0.15
  alter $inp dc=$high
  alter $inn dc=$low
  op
  let swing = v($qp) - v($qn)
  alter $inp dc=$common
  alter $inn dc=$common

  echo {$use}_gain = $gain
  echo {$use}_hold_gain = $hold_gain
  echo {$use}_rc_track_ps = $rc_track_ps
  echo {$use}_rc_hold_ps = $rc_hold_ps
  echo {$use}_tau_ps = $tau_ps
  echo {$use}_switched_track_pct = $share_track
  echo {$use}_switched_hold_pct = $share_hold
  echo {$use}_hold_balance_mv = $balance
  echo {$use}_tail_ua = $tail_ua
  echo {$use}_swing_v = $&swing
end
.endc
.end
