* CMOS 1:8 deserialiser for one data half
.subckt deser_dff d q ck vdd vss
* local clock inverter, minimum
xcin ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcip ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master pass gate, minimum
xmtn d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master inverter, p twice n
xmfn mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfp mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master keeper, minimum, on while ck is high
xmkn1 m ck mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn2 mkn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp1 m ckb mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp2 mkp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave pass gate, minimum
xstn mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave inverter drives q, p twice n
xsfn q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsfp q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* slave keeper, minimum, on while ck is low
xskn1 s ckb skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskn2 skn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskp1 s ck skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskp2 skp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_ckb ckb vss 0.3f $ wire estimate
cw_m m vss 0.5f $ wire estimate
cw_mb mb vss 0.5f $ wire estimate
cw_s s vss 0.5f $ wire estimate
cw_mkn mkn vss 0.3f $ wire estimate
cw_mkp mkp vss 0.3f $ wire estimate
cw_skn skn vss 0.3f $ wire estimate
cw_skp skp vss 0.3f $ wire estimate
.ends deser_dff

.subckt deser d ck1600 ck800 ck400 ck200 q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 vdd vss
* data pin, minimum inverter
xdinn d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdinp d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* A second inverter matches part of the clock driver delay and centres the
* first-stage window on the ck1600 pin edge.
xddlyn d_t d_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xddlyp d_t d_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock pin, small inverter
xckinn ck_1 ck1600 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xckinp ck_1 ck1600 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* clock driver, 11 flops and a 12 fF route
xckdrvn ck ck_1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xckdrvp ck ck_1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* first stage and shift register
xs0 d_t s_0 ck vdd vss deser_dff
xs1 s_0 s_1 ck vdd vss deser_dff
xs2 s_1 s_2 ck vdd vss deser_dff
xs3 s_2 s_3 ck vdd vss deser_dff
xs4 s_3 s_4 ck vdd vss deser_dff
xs5 s_4 s_5 ck vdd vss deser_dff
xs6 s_5 s_6 ck vdd vss deser_dff
xs7 s_6 s_7 ck vdd vss deser_dff

* load enable
* Only ck800 is sampled straight after a divider edge. When r800_b is high, ck400 and
* ck200 have been steady for two cycles, so the divider may take most of a cycle at ss.
* divider pins, minimum inverters
xdec0n ck800_b ck800 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec0p ck800_b ck800 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdec1n ck400_b ck400 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdec1p ck400_b ck400 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr800 ck800_b r800_b ck vdd vss deser_dff
* count 5 decode, nand3 with stacked n tripled
xdecn1 load_d r800_b decx1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdecn2 decx1 ck400_b decx2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdecn3 decx2 ck200 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdecp1 load_d r800_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecp2 load_d ck400_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdecp3 load_d ck200 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* two flops move the enable to count 7
xen1 load_d load_1 ck vdd vss deser_dff
xen2 load_1 load_b ck vdd vss deser_dff

* load clock, high in the low half of count 7
* nor2, stacked p four times n
xldn1 ld_x ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldn2 ld_x load_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldp1 ldpx load_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xldp2 ld_x ck ldpx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ld buffer, 8 flops and an 8 fF route
xldpren ldb ld_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldprep ldb ld_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlddrvn ld ldb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlddrvp ld ldb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output register, q_0 earliest
xo0 s_7 o_0 ld vdd vss deser_dff
xo1 s_6 o_1 ld vdd vss deser_dff
xo2 s_5 o_2 ld vdd vss deser_dff
xo3 s_4 o_3 ld vdd vss deser_dff
xo4 s_3 o_4 ld vdd vss deser_dff
xo5 s_2 o_5 ld vdd vss deser_dff
xo6 s_1 o_6 ld vdd vss deser_dff
xo7 s_0 o_7 ld vdd vss deser_dff
* q drivers, two stages for a 10 fF route to the logic
xqpre0n ob_0 o_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqpre0p ob_0 o_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv0n q_0 ob_0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv0p q_0 ob_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqpre1n ob_1 o_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqpre1p ob_1 o_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv1n q_1 ob_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv1p q_1 ob_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqpre2n ob_2 o_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqpre2p ob_2 o_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv2n q_2 ob_2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv2p q_2 ob_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqpre3n ob_3 o_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqpre3p ob_3 o_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv3n q_3 ob_3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv3p q_3 ob_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqpre4n ob_4 o_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqpre4p ob_4 o_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv4n q_4 ob_4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv4p q_4 ob_4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqpre5n ob_5 o_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqpre5p ob_5 o_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv5n q_5 ob_5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv5p q_5 ob_5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqpre6n ob_6 o_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqpre6p ob_6 o_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv6n q_6 ob_6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv6p q_6 ob_6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqpre7n ob_7 o_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqpre7p ob_7 o_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv7n q_7 ob_7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdrv7p q_7 ob_7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire loads
cw_d_b d_b vss 0.5f $ wire estimate
cw_d_t d_t vss 2f $ wire estimate
cw_ck_1 ck_1 vss 1f $ wire estimate
cw_ck ck vss 12f $ wire estimate
cw_s_0 s_0 vss 2f $ wire estimate
cw_s_1 s_1 vss 2f $ wire estimate
cw_s_2 s_2 vss 2f $ wire estimate
cw_s_3 s_3 vss 2f $ wire estimate
cw_s_4 s_4 vss 2f $ wire estimate
cw_s_5 s_5 vss 2f $ wire estimate
cw_s_6 s_6 vss 2f $ wire estimate
cw_s_7 s_7 vss 2f $ wire estimate
cw_ck800_b ck800_b vss 1f $ wire estimate
cw_ck400_b ck400_b vss 1f $ wire estimate
cw_r800_b r800_b vss 1f $ wire estimate
cw_load_1 load_1 vss 1f $ wire estimate
cw_decx1 decx1 vss 0.3f $ wire estimate
cw_decx2 decx2 vss 0.3f $ wire estimate
cw_load_d load_d vss 1f $ wire estimate
cw_load_b load_b vss 1f $ wire estimate
cw_ldpx ldpx vss 0.3f $ wire estimate
cw_ld_x ld_x vss 1f $ wire estimate
cw_ldb ldb vss 1f $ wire estimate
cw_ld ld vss 8f $ wire estimate
cw_o_0 o_0 vss 1f $ wire estimate
cw_o_1 o_1 vss 1f $ wire estimate
cw_o_2 o_2 vss 1f $ wire estimate
cw_o_3 o_3 vss 1f $ wire estimate
cw_o_4 o_4 vss 1f $ wire estimate
cw_o_5 o_5 vss 1f $ wire estimate
cw_o_6 o_6 vss 1f $ wire estimate
cw_o_7 o_7 vss 1f $ wire estimate
cw_ob_0 ob_0 vss 0.5f $ wire estimate
cw_ob_1 ob_1 vss 0.5f $ wire estimate
cw_ob_2 ob_2 vss 0.5f $ wire estimate
cw_ob_3 ob_3 vss 0.5f $ wire estimate
cw_ob_4 ob_4 vss 0.5f $ wire estimate
cw_ob_5 ob_5 vss 0.5f $ wire estimate
cw_ob_6 ob_6 vss 0.5f $ wire estimate
cw_ob_7 ob_7 vss 0.5f $ wire estimate
cw_q_0 q_0 vss 10f $ wire estimate
cw_q_1 q_1 vss 10f $ wire estimate
cw_q_2 q_2 vss 10f $ wire estimate
cw_q_3 q_3 vss 10f $ wire estimate
cw_q_4 q_4 vss 10f $ wire estimate
cw_q_5 q_5 vss 10f $ wire estimate
cw_q_6 q_6 vss 10f $ wire estimate
cw_q_7 q_7 vss 10f $ wire estimate
.ends deser
