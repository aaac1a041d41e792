Latch sizing sweeps with the speculative-latch load, run at ss_lowr
.include cells/bias.sp
.include cells/latch_dac.sp
.include cells/cml_mux.sp

* latch under sizing, same topology as cells/cml_latch.sp
.param units=16 wsample=10 whold=30 wclock=32 vin=1.375
.subckt sizing_latch dp dn ckp ckn qp qn vbn vdd vss
xrp vdd qp sky130_fd_pr__res_generic_po w=2 l={20.8*16/units}
xrn vdd qn sky130_fd_pr__res_generic_po w=2 l={20.8*16/units}
xsp qn dp sample vss sky130_fd_pr__nfet_01v8_lvt w={wsample} l=0.15 ad={0.29*wsample} as={0.29*wsample} pd={2*(wsample+0.29)} ps={2*(wsample+0.29)}
xsn qp dn sample vss sky130_fd_pr__nfet_01v8_lvt w={wsample} l=0.15 ad={0.29*wsample} as={0.29*wsample} pd={2*(wsample+0.29)} ps={2*(wsample+0.29)}
xhp qn qp hold vss sky130_fd_pr__nfet_01v8_lvt w={whold} l=0.15 ad={0.29*whold} as={0.29*whold} pd={2*(whold+0.29)} ps={2*(whold+0.29)}
xhn qp qn hold vss sky130_fd_pr__nfet_01v8_lvt w={whold} l=0.15 ad={0.29*whold} as={0.29*whold} pd={2*(whold+0.29)} ps={2*(whold+0.29)}
vtrack sample sample_clock 0
vhold hold hold_clock 0
xcp sample_clock ckp tail vss sky130_fd_pr__nfet_01v8_lvt w={wclock} l=0.15 ad={0.29*wclock} as={0.29*wclock} pd={2*(wclock+0.29)} ps={2*(wclock+0.29)}
xcn hold_clock ckn tail vss sky130_fd_pr__nfet_01v8_lvt w={wclock} l=0.15 ad={0.29*wclock} as={0.29*wclock} pd={2*(wclock+0.29)} ps={2*(wclock+0.29)}
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m={units} ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_qp qp vss 6f
cw_qn qn vss 6f
cw_sample sample vss 2f
cw_hold hold vss 2f
cw_tail tail vss 3f
.ends sizing_latch

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* input, 170 Ohm per side
vip sourcep 0 dc {vin} ac 0.5
vin sourcen 0 dc {vin} ac -0.5
rip sourcep dp 170
rin sourcen dn 170

* static clock, 0.6 Vppd on vck
vckp ckp vck 0.15
vckn ckn vck -0.15

* test currents into the outputs
iqp 0 qp dc 0 ac 0
iqn 0 qn dc 0 ac 0

xdut dp dn ckp ckn qp qn vbn vdd 0 sizing_latch

* The hold runs need the balanced, metastable point, so Newton starts there.
.nodeset v(qp)=1.55 v(qn)=1.55

* loads as in dfe_core: one mux data input, selected, the DAC with codes at zero and the
* core's wire
vhigh high 0 {vdd}
vrefp refp 0 {vdd-0.2}
xmux qp qn refp refp high 0 yp yn vbn vdd 0 cml_mux
cw_lqp qp 0 3f $ wire estimate, cw_l1p of dfe_core
cw_lqn qn 0 3f $ wire estimate
xdac qp qn qp qn ckp ckn 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 latch_dac

.control
* The loads scale with the tail so that the swing stays at 0.4 V.
* Each point gives the tracking gain, the hold-loop gain A, the output RC,
* the regeneration time constant, the switched share of the tail and the tail margin.
* A comes from the differential output impedance at DC, tracking (2 R) against holding (2 R / (1 - A)).
set points = ( "units=12" "units=16" "units=20" )
set points = ( $points "wsample=6" "wsample=8" "wsample=10" "wsample=12" "wsample=16" )
set points = ( $points "whold=16" "whold=20" "whold=28" "whold=30" "whold=32" "whold=40" )
set points = ( $points "wclock=16" "wclock=24" "wclock=32" "wclock=40" )
foreach point $points
  alterparam units=16
  alterparam wsample=10
  alterparam whold=30
  alterparam wclock=32
  alterparam $point
  reset

  alter vckp dc=0.15
  alter vckn dc=-0.15
  alter vip ac=0.5
  alter vin ac=-0.5
  alter iqp ac=0
  alter iqn ac=0
  op
  let itrack = i(v.xdut.vtrack)
  let ihold = i(v.xdut.vhold)
  let share = 100 * itrack / (itrack + ihold)
  let margin = 1000 * (@m.xdut.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat])
  let tail_ua = 1e6 * (itrack + ihold)
  set share_track = "$&share"
  set margin_track = "$&margin"
  set tail_ua = "$&tail_ua"
  ac dec 40 1e6 1e11
  let out = mag(v(qp) - v(qn))
  meas ac gain find out at=1e6
  set gain = "$&gain"

  alter vip ac=0
  alter vin ac=0
  alter iqp ac=1
  alter iqn ac=-1
  ac dec 40 1e6 1e11
  let z = mag(v(qp) - v(qn))
  meas ac ztrack find z at=1e6
  let corner = ztrack / sqrt(2)
  meas ac ftrack when z=corner
  set ztrack = "$&ztrack"
  set ftrack = "$&ftrack"

  alter vckp dc=-0.15
  alter vckn dc=0.15
  op
  let itrack = i(v.xdut.vtrack)
  let ihold = i(v.xdut.vhold)
  let share = 100 * ihold / (itrack + ihold)
  let margin = 1000 * (@m.xdut.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat])
  let balance = 1000 * abs(v(qp) - v(qn))
  set share_hold = "$&share"
  set margin_hold = "$&margin"
  set balance = "$&balance"
  ac dec 40 1e6 1e11
  let z = mag(v(qp) - v(qn))
  meas ac zhold find z at=1e6
  let corner = zhold / sqrt(2)
  meas ac fhold when z=corner
  let loop_gain = 1 + $ztrack / zhold
  let rc_ps = 1e12 / (2 * pi * $ftrack)
  let tau_ps = 1e12 / (2 * pi * fhold)
  let rc_hold_ps = tau_ps * (loop_gain - 1)
  echo "point $point: gain $gain A $&loop_gain rc_track_ps $&rc_ps rc_hold_ps $&rc_hold_ps tau_ps $&tau_ps tail_ua $tail_ua switched_track_pct $share_track switched_hold_pct $share_hold tail_margin_mv $margin_track $margin_hold hold_balance_mv $balance"
end
.endc
.end
