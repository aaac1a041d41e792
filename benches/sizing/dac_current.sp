latch_dac currents and headroom against code, clock held at 0.6 Vppd unless noted
.include cells/latch_dac.sp

* supply and vbn reference
vdd vdd 0 {vdd}
vref rtop 0 25.55m
xrref rtop rbot sky130_fd_pr__res_generic_po w=1 l=10
vsense rbot 0 0
fref vdd vbn vsense 1
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* outputs at the latch common mode, clock tracking
vqp qp 0 1.5
vqn qn 0 1.5
vhp hp 0 1.5
vhn hn 0 1.5
vckp ckp 0 1.15
vckn ckn 0 0.85

* codes
vo0 off_0 0 0
vo1 off_1 0 0
vo2 off_2 0 0
vo3 off_3 0 0
vo4 off_4 0 0
vo5 off_5 0 0
vh0 h1_0 0 0
vh1 h1_1 0 0
vh2 h1_2 0 0
vh3 h1_3 0 0
vh4 h1_4 0 0

xdac qp qn hp hn ckp ckn off_0 off_1 off_2 off_3 off_4 off_5 h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd 0 latch_dac

.control
op
let high = v(vdd)
set hi = "$&high"
let unit_ua = i(vsense) * 1e6
echo "unit_ua = $&unit_ua"
let h1_bleed_ua = -i(vhp) * 1e6
echo "h1_bleed_ua = $&h1_bleed_ua"
set bleed = "$&h1_bleed_ua"
let hn_bleed_ua = -i(vhn) * 1e6
echo "hn_bleed_ua = $&hn_bleed_ua"

* h1 step and full scale, bleed taken off
alter vh0 dc = $hi
op
let h1_step_ua = -i(vhp) * 1e6 - $bleed
echo "h1_step_ua = $&h1_step_ua"
set step = "$&h1_step_ua"
alter vh1 dc = $hi
alter vh2 dc = $hi
alter vh3 dc = $hi
alter vh4 dc = $hi
op
let h1_full_ua = -i(vhp) * 1e6 - $bleed
echo "h1_full_ua = $&h1_full_ua"
let h1_full_steps = h1_full_ua / $step
echo "h1_full_steps = $&h1_full_steps"
let h1_tail_vds = v(xdac.th4)
echo "h1_tail_vds = $&h1_tail_vds"
let h1_switch_drop = v(xdac.sh) - v(xdac.th4)
echo "h1_switch_drop = $&h1_switch_drop"

* VDS - VDSAT at full scale with the clock at 0.6 Vppd and at 0.9 Vppd, about the least that
* ck_buf delivers, and with hp at 1.5 V and at 1.2 V, about the lowest it reaches at the
* threshold of the top code
foreach clock 6 9
  if $clock eq 6
    alter vckp dc = 1.15
    alter vckn dc = 0.85
  else
    alter vckp dc = 1.225
    alter vckn dc = 0.775
  end
  foreach level 15 12
    let volts = $level / 10
    alter vhp dc = volts
    op
    let tail_mv = 1000 * (@m.xdac.xh4t.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xh4t.msky130_fd_pr__nfet_01v8[vdsat])
    let pair_mv = 1000 * (@m.xdac.xhcp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xhcp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "h1_tail_margin_mv_{$clock}vppd_{$level}v = $&tail_mv"
    echo "h1_pair_margin_mv_{$clock}vppd_{$level}v = $&pair_mv"
  end
end
alter vckp dc = 1.15
alter vckn dc = 0.85
alter vhp dc = 1.5

* hold phase
alter vckp dc = 0.85
alter vckn dc = 1.15
op
let h1_hold_ua = -i(vhp) * 1e6
echo "h1_hold_ua = $&h1_hold_ua"
alter vckp dc = 1.15
alter vckn dc = 0.85
alter vh0 dc = 0
alter vh1 dc = 0
alter vh2 dc = 0
alter vh3 dc = 0
alter vh4 dc = 0

* offset step and ends, current sunk from qn counted positive
alter vo0 dc = $hi
op
let offset_step_ua = (i(vqp) - i(vqn)) * 1e6
echo "offset_step_ua = $&offset_step_ua"
alter vo1 dc = $hi
alter vo2 dc = $hi
alter vo3 dc = $hi
alter vo4 dc = $hi
op
let offset_max_ua = (i(vqp) - i(vqn)) * 1e6
echo "offset_max_ua = $&offset_max_ua"
let offset_tail_vds = v(xdac.to4)
echo "offset_tail_vds = $&offset_tail_vds"
let offset_tail_margin_mv = 1000 * (@m.xdac.xo4t.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xo4t.msky130_fd_pr__nfet_01v8[vdsat])
echo "offset_tail_margin_mv = $&offset_tail_margin_mv"
let offset_switch_drop = v(xdac.so) - v(xdac.to4)
echo "offset_switch_drop = $&offset_switch_drop"
let offset_sign_drop = v(xdac.sp) - v(xdac.so)
echo "offset_sign_drop = $&offset_sign_drop"

* code -32 is the sign with every magnitude pin set
alter vo5 dc = $hi
op
let offset_min_ua = (i(vqp) - i(vqn)) * 1e6
echo "offset_min_ua = $&offset_min_ua"
let offset_min_tail_margin_mv = 1000 * (@m.xdac.xo4t.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xo4t.msky130_fd_pr__nfet_01v8[vdsat])
echo "offset_min_tail_margin_mv = $&offset_min_tail_margin_mv"

* code -1: the sign alone, no cell on
alter vo0 dc = 0
alter vo1 dc = 0
alter vo2 dc = 0
alter vo3 dc = 0
alter vo4 dc = 0
op
let offset_minus_one_ua = (i(vqp) - i(vqn)) * 1e6
echo "offset_minus_one_ua = $&offset_minus_one_ua"
.endc
.end
