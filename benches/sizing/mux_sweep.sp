Mux sizing sweeps, select pair width and select level shift, run at ss_lowr
.include cells/bias.sp
.include cells/cml_latch.sp

* mux under sizing, same topology as cells/cml_mux.sp
.param wdata=12 wselect=16 lshift=64
.subckt sizing_mux ap an bp bn sp sn yp yn vbn vdd vss
xrp vdd yp sky130_fd_pr__res_generic_po w=2 l=20.2
xrn vdd yn sky130_fd_pr__res_generic_po w=2 l=20.2
xap yn ap asrc vss sky130_fd_pr__nfet_01v8_lvt w={wdata} l=0.15 ad={0.29*wdata} as={0.29*wdata} pd={2*(wdata+0.29)} ps={2*(wdata+0.29)}
xan yp an asrc vss sky130_fd_pr__nfet_01v8_lvt w={wdata} l=0.15 ad={0.29*wdata} as={0.29*wdata} pd={2*(wdata+0.29)} ps={2*(wdata+0.29)}
xbp yn bp bsrc vss sky130_fd_pr__nfet_01v8_lvt w={wdata} l=0.15 ad={0.29*wdata} as={0.29*wdata} pd={2*(wdata+0.29)} ps={2*(wdata+0.29)}
xbn yp bn bsrc vss sky130_fd_pr__nfet_01v8_lvt w={wdata} l=0.15 ad={0.29*wdata} as={0.29*wdata} pd={2*(wdata+0.29)} ps={2*(wdata+0.29)}
xshp sp spl sky130_fd_pr__res_generic_po w=0.5 l={lshift}
xshn sn snl sky130_fd_pr__res_generic_po w=0.5 l={lshift}
xcsp sp spl sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn sn snl sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xisp spl vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xisn snl vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmeasa asrc asrc_select 0
vmeasb bsrc bsrc_select 0
xsa asrc_select spl tail vss sky130_fd_pr__nfet_01v8_lvt w={wselect} l=0.15 ad={0.29*wselect} as={0.29*wselect} pd={2*(wselect+0.29)} ps={2*(wselect+0.29)}
xsb bsrc_select snl tail vss sky130_fd_pr__nfet_01v8_lvt w={wselect} l=0.15 ad={0.29*wselect} as={0.29*wselect} pd={2*(wselect+0.29)} ps={2*(wselect+0.29)}
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_yp yp vss 6f
cw_yn yn vss 6f
cw_asrc asrc vss 2f
cw_bsrc bsrc vss 2f
cw_spl spl vss 4f
cw_snl snl vss 4f
cw_tail tail vss 3f
.ends sizing_mux

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* data at the latch output common mode, a driven, select at full swing
vap ap 0 dc {vdd-0.2} ac 0.5
van an 0 dc {vdd-0.2} ac -0.5
vbp bp 0 {vdd-0.2}
vbn2 bn 0 {vdd-0.2}
vsp sp 0 {vdd}
vsn sn 0 {vdd-0.4}
xmux ap an bp bn sp sn yp yn vbn vdd 0 sizing_mux

* load: retiming latch, transparent
vckp ckp vck 0.15
vckn ckn vck -0.15
xret yp yn ckp ckn qp qn vbn vdd 0 cml_latch

.control
* lshift=0.1 leaves the select at the data common mode, as with no shift at all.
set points = ( "lshift=0.1" "lshift=32" "lshift=48" "lshift=64" "lshift=96" )
set points = ( $points "wselect=8" "wselect=12" "wselect=16" "wselect=24" )
set points = ( $points "wdata=8" "wdata=12" "wdata=16" )
foreach point $points
  alterparam wdata=12
  alterparam wselect=16
  alterparam lshift=64
  alterparam $point
  reset
  op
  let ia = i(v.xmux.vmeasa)
  let ib = i(v.xmux.vmeasb)
  let switched = 100 * ia / (ia + ib)
  let shift = v(sp) - v(xmux.spl)
  let margin = 1000 * (@m.xmux.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xmux.xtail.msky130_fd_pr__nfet_01v8[vdsat])
  set switched = "$&switched"
  set shift = "$&shift"
  set margin = "$&margin"
  ac dec 20 1e6 1e7
  let out = mag(v(yp) - v(yn))
  meas ac gain find out at=1e6
  echo "point $point: gain $&gain switched_pct $switched shift_v $shift tail_margin_mv $margin"
end
.endc
.end
