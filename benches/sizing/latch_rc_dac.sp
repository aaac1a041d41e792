Speculative latch output RC with no DAC, with latch_dac and with the cascoded DAC
.include cells/bias.sp
.include cells/latch_dac.sp
.include cells/cml_latch.sp
.include cells/cml_mux.sp

* latch_dac with output cascodes, the third output RC attempt, not used (doc/failures/cml.rst)
.subckt latch_dac_cascode qp qn hp hn ckp ckn off_0 off_1 off_2 off_3 off_4 off_5 h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd vss

* h1 cells, sunk from hp
xh0t th0 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ h1 step: 0.48 unit, 24 uA at tt, top code 147 mV at ff through ck_buf
xh0s sh h1_0 th0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switch: 0.05 V drop, tail VDS 0.30 V at ss_lowr
xh1t th1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 cells
xh1s sh h1_1 th1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 cells
xh2t th2 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 cells
xh2s sh h1_2 th2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 4 cells
xh3t th3 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 8 cells
xh3s sh h1_3 th3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 8 cells
xh4t th4 vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 16 cells
xh4s sh h1_4 th4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 16 cells

* h1 clock pair
xhcp hk ckp sh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ up to 890 uA at ff, 99 % switched by 0.6 Vppd
xhcn vdd ckn sh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ hold phase current to vdd

* h1 pair replica on hn
xhbp hbk ckp sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same load and feedthrough on hn as on hp
xhbn vdd ckn sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xhcn

* output cascodes
* Gates on vdd. Only these small drains reach the latch outputs, which keeps the wide clock
* pairs' junctions and their clock feedthrough off the latch's output RC.
xhkp hp vdd hk vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ h1 current, saturated down to hp = 1.2 V at ss_lowr
xhkb hn vdd hbk vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xhkp on hn
xpkp qn vdd pk vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ offset current, up to 320 uA at ff
xnkp qp vdd nk vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xpkp

* cascode keep-alive
* One step of current through each h1 cascode in both clock phases. Without it hk and hbk
* swing from cut-off to conduction at code 1, and the charge that follows the hold edge made
* the first h1 step 13 mV at tt. It is common mode, equal on hp and hn.
xhk_keep hk vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one h1 step, 27 uA at tt
xhbk_keep hbk vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xhk_keep

* bleeds, one per summing node
xsh_bleed sh vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2.7 uA keeps sh driven when no h1 bit is set
xsb_bleed sb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xsh_bleed, so hn gets the same current as hp
xsp_bleed sp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xsh_bleed
xsn_bleed sn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xsp_bleed, so qp gets the same current as qn

* offset cells, bits 0 to 4 sunk from qn
xo0t to0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ offset step: 7.8 uA at tt, 1.46 mV at ss_lowr
xo0s sp off_0 to0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xo1t to1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 cells
xo1s sp off_1 to1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 cells
xo2t to2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 cells
xo2s sp off_2 to2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4 cells
xo3t to3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 cells
xo3s sp off_3 to3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 cells
xo4t to4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 cells
xo4s sp off_4 to4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 16 cells

* sign cell, weight -32 sunk from qp
xo5t to5 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 cells
xo5s sn off_5 to5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 32 cells

* offset clock pairs
xpcp pk ckp sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ up to 320 uA at ff, tail VDS 0.32 V at ss_lowr
xpcn vdd ckn sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpcp
xncp nk ckp sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpcp so qp and qn see the same load
xncn vdd ckn sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpcp

* wires
cw_sh sh vss 4f $ wire estimate
cw_sb sb vss 2f $ wire estimate
cw_sp sp vss 3f $ wire estimate
cw_sn sn vss 3f $ wire estimate
cw_hk hk vss 2f $ wire estimate
cw_hbk hbk vss 2f $ wire estimate
cw_pk pk vss 1f $ wire estimate
cw_nk nk vss 1f $ wire estimate
cw_th0 th0 vss 1f $ wire estimate
cw_th1 th1 vss 1f $ wire estimate
cw_th2 th2 vss 2f $ wire estimate
cw_th3 th3 vss 2f $ wire estimate
cw_th4 th4 vss 3f $ wire estimate
cw_to0 to0 vss 1f $ wire estimate
cw_to1 to1 vss 1f $ wire estimate
cw_to2 to2 vss 1f $ wire estimate
cw_to3 to3 vss 2f $ wire estimate
cw_to4 to4 vss 2f $ wire estimate
cw_to5 to5 vss 3f $ wire estimate
cw_qp qp vss 2f $ wire estimate
cw_qn qn vss 2f $ wire estimate
cw_hp hp vss 2f $ wire estimate
cw_hn hn vss 2f $ wire estimate
.ends latch_dac_cascode

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* static clock, 0.6 Vppd on vck
vckp ckp vck 0.15
vckn ckn vck -0.15

* three speculative latches, input from the CTLE through 170 Ohm per side
vsp ssp 0 1.375
vsn ssn 0 1.375
rap ssp adp 170
ran ssn adn 170
rbp ssp bdp 170
rbn ssn bdn 170
rcp ssp cdp 170
rcn ssn cdn 170
xa adp adn ckp ckn aqp aqn vbn vdd 0 cml_latch
xb bdp bdn ckp ckn bqp bqn vbn vdd 0 cml_latch
xc cdp cdn ckp ckn cqp cqn vbn vdd 0 cml_latch
iap 0 aqp dc 0 ac 0
ian 0 aqn dc 0 ac 0
ibp 0 bqp dc 0 ac 0
ibn 0 bqn dc 0 ac 0
icp 0 cqp dc 0 ac 0
icn 0 cqn dc 0 ac 0

* loads as in dfe_core: one mux data input, selected, and the core's wire
vhigh high 0 {vdd}
vrefp refp 0 {vdd-0.2}
xamux aqp aqn refp refp high 0 amp amn vbn vdd 0 cml_mux
xbmux bqp bqn refp refp high 0 bmp bmn vbn vdd 0 cml_mux
xcmux cqp cqn refp refp high 0 cmp cmn vbn vdd 0 cml_mux
cw_aqp aqp 0 3f $ wire estimate, cw_l1p of dfe_core
cw_aqn aqn 0 3f $ wire estimate
cw_bqp bqp 0 3f $ wire estimate
cw_bqn bqn 0 3f $ wire estimate
cw_cqp cqp 0 3f $ wire estimate
cw_cqn cqn 0 3f $ wire estimate

* the DACs, codes at zero
xbdac bqp bqn bqp bqn ckp ckn 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 latch_dac
xcdac cqp cqn cqp cqn ckp ckn 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 latch_dac_cascode

* The hold runs need the balanced, metastable point, so Newton starts there.
.nodeset v(aqp)=1.55 v(aqn)=1.55 v(bqp)=1.55 v(bqn)=1.55 v(cqp)=1.55 v(cqn)=1.55

.control
* Output RC as in latch_gain.sp: A from the DC output impedance tracking (2 R) against
* holding (2 R / (1 - A)), tau from the holding corner, RC = tau (A - 1).
foreach index 1 2 3
  if $index eq 1
    set dut = a
    set use = no_dac
  end
  if $index eq 2
    set dut = b
    set use = dac
  end
  if $index eq 3
    set dut = c
    set use = cascode_dac
  end
  alter vckp dc=0.15
  alter vckn dc=-0.15
  alter i{$dut}p ac=1
  alter i{$dut}n ac=-1
  ac dec 40 1e6 1e11
  let z = mag(v({$dut}qp) - v({$dut}qn))
  meas ac ztrack find z at=1e6
  set ztrack = "$&ztrack"
  alter vckp dc=-0.15
  alter vckn dc=0.15
  ac dec 40 1e6 1e11
  let z = mag(v({$dut}qp) - v({$dut}qn))
  meas ac zhold find z at=1e6
  let corner = zhold / sqrt(2)
  meas ac fhold when z=corner
  let hold_gain = 1 + $ztrack / zhold
  let tau_ps = 1e12 / (2 * pi * fhold)
  let rc_ps = tau_ps * (hold_gain - 1)
  echo "{$use}_hold_gain = $&hold_gain"
  echo "{$use}_rc_ps = $&rc_ps"
  alter i{$dut}p ac=0
  alter i{$dut}n ac=0
end
.endc
.end
