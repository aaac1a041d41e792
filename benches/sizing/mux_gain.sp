cml_mux figures with the retiming latch as load
.include cells/bias.sp
.include cells/cml_latch.sp
.include cells/cml_mux.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* data from the speculative latches and select from the other half, 500 Ohm per side
vap sap 0 dc {vdd-0.2} ac 0.5
van san 0 dc {vdd-0.2} ac -0.5
vbp sbp 0 dc {vdd-0.2}
vbn2 sbn 0 dc {vdd-0.2}
vsp ssp 0 dc {vdd} ac 0
vsn ssn 0 dc {vdd-0.4} ac 0
rap sap ap 500
ran san an 500
rbp sbp bp 500
rbn sbn bn 500
rsp ssp sp 500
rsn ssn sn 500

xmux ap an bp bn sp sn yp yn vbn vdd 0 cml_mux

* load: retiming latch, transparent
vckp ckp vck 0.15
vckn ckn vck -0.15
xret yp yn ckp ckn qp qn vbn vdd 0 cml_latch

.control
op
let ia = @m.xmux.xsa.msky130_fd_pr__nfet_01v8_lvt[id]
let ib = @m.xmux.xsb.msky130_fd_pr__nfet_01v8_lvt[id]
let switched_pct = 100 * ia / (ia + ib)
let tail_ua = 1e6 * (ia + ib)
let shift_v = v(sp) - v(xmux.spl)
let tail_margin_mv = 1000 * (@m.xmux.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xmux.xtail.msky130_fd_pr__nfet_01v8[vdsat])
set switched_pct = "$&switched_pct"
set tail_ua = "$&tail_ua"
set shift_v = "$&shift_v"
set tail_margin_mv = "$&tail_margin_mv"
let high = v(vdd)
let low = v(vdd) - 0.4
set high = "$&high"
set low = "$&low"

* gain and bandwidth from a
ac dec 40 1e6 1e11
let out = mag(v(yp) - v(yn))
meas ac gain find out at=1e6
let corner = gain / sqrt(2)
meas ac bandwidth when out=corner
let rc_ps = 1e12 / (2 * pi * bandwidth)
set gain = "$&gain"
set rc_ps = "$&rc_ps"

* input capacitance of a data and a select input at 1.6 GHz
let cin_data_ff = 1e15 * imag(-i(vap) / v(ap)) / (2 * pi * frequency)
meas ac cdata find cin_data_ff at=1.6e9
set cin_data_ff = "$&cdata"
alter vap ac=0
alter van ac=0
alter vsp ac=0.5
alter vsn ac=-0.5
ac dec 40 1e6 1e11
let cin_select_ff = 1e15 * imag(-i(vsp) / v(sp)) / (2 * pi * frequency)
meas ac cselect find cin_select_ff at=1.6e9
set cin_select_ff = "$&cselect"
alter vsp ac=0
alter vsn ac=0

* data to output delay, a stepping by 0.8 Vppd with 30 ps edges
alter @vap[pulse] = [ $low $high 100p 30p 30p 400p 1n ]
alter @van[pulse] = [ $high $low 100p 30p 30p 400p 1n ]
tran 0.5p 1n
let input = v(sap) - v(san)
let output = v(yp) - v(yn)
meas tran tin when input=0 rise=1
meas tran tout when output=0 rise=1
meas tran tin2 when input=0 fall=1
meas tran tout2 when output=0 fall=1
let delay_ps = 1e12 * max(tout - tin, tout2 - tin2)
let swing = v(yp) - v(yn)
meas tran swing_v find swing at=450p

echo "gain = $gain"
echo "rc_ps = $rc_ps"
echo "delay_ps = $&delay_ps"
echo "switched_pct = $switched_pct"
echo "tail_ua = $tail_ua"
echo "select_shift_v = $shift_v"
echo "tail_margin_mv = $tail_margin_mv"
echo "cin_data_ff = $cin_data_ff"
echo "cin_select_ff = $cin_select_ff"
.endc
.end
