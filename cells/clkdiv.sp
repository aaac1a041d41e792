* Synchronous divide by 2, 4 and 8 from power-on reset
.subckt clkdiv_dff d q ck reset reset_b vdd vss
* local clock inverter, minimum
xcin ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcip ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master pass gate, minimum
xmtn d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master nor, stacked p tripled
xmfn1 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfn2 mb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfp1 mx reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmfp2 mb m mx vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* master keeper, minimum, on while ck is high
xmkn1 m ck mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn2 mkn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp1 m ckb mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp2 mkp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave pass gate, minimum
xstn mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave nand drives q and an output driver, stacked n tripled
xsfn1 q s sx vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsfn2 sx reset_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsfp1 q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsfp2 q reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper, minimum, on while ck is low
xskn1 s ckb skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskn2 skn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskp1 s ck skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskp2 skp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw_ckb ckb vss 0.3f $ wire estimate
cw_m m vss 0.5f $ wire estimate
cw_mb mb vss 0.5f $ wire estimate
cw_s s vss 0.5f $ wire estimate
cw_mx mx vss 0.3f $ wire estimate
cw_sx sx vss 0.3f $ wire estimate
cw_mkn mkn vss 0.3f $ wire estimate
cw_mkp mkp vss 0.3f $ wire estimate
cw_skn skn vss 0.3f $ wire estimate
cw_skp skp vss 0.3f $ wire estimate
.ends clkdiv_dff

.subckt clkdiv ck por_b ck800 ck400 ck200 vdd vss
* clock pin, small inverter
xckinn ck_1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xckinp ck_1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* clock driver, 7 flops and an 8 fF route
xckdrvn ckp ck_1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xckdrvp ckp ck_1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* power-on reset, both polarities
xrinn reset por_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinp reset por_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrvn reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrvp reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* divide by 2
xt0 nt_0 t_0 ckp reset reset_b vdd vss clkdiv_dff
* toggle inverter, minimum
xtinvn nt_0 t_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtinvp nt_0 t_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* divide by 4, two-stage twisted ring
xf0 nf_1 f_0 ckp reset reset_b vdd vss clkdiv_dff
xf1 f_0 f_1 ckp reset reset_b vdd vss clkdiv_dff
* ring inverter, minimum
xfinvn nf_1 f_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfinvp nf_1 f_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* divide by 8, four-stage twisted ring
xe0 e0_d e_0 ckp reset reset_b vdd vss clkdiv_dff
xe1 e_0 e_1 ckp reset reset_b vdd vss clkdiv_dff
xe2 e_1 e_2 ckp reset reset_b vdd vss clkdiv_dff
xe3 e_2 e_3 ckp reset reset_b vdd vss clkdiv_dff
* ring feedback, e_3 nor (e_2 and not e_1)
* The second term clears any state outside the ring's eight within a few cycles.
* aoi21 with stacks sized as a minimum inverter
xe1invn ne_1 e_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1invp ne_1 e_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbn1 e0_d e_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfbn2 e0_d e_2 fbx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbn3 fbx ne_1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfbp1 fby e_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfbp2 e0_d e_2 fby vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfbp3 e0_d ne_1 fby vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output drivers for 20 to 30 fF routes, low in reset
xo0n ck800 t_0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xo0p ck800 t_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xo1n ck400 f_1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xo1p ck400 f_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xo2n ck200 e_3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xo2p ck200 e_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* wire loads
cw_ck_1 ck_1 vss 1f $ wire estimate
cw_ckp ckp vss 8f $ wire estimate
cw_reset reset vss 2f $ wire estimate
cw_reset_b reset_b vss 8f $ wire estimate
cw_t_0 t_0 vss 1f $ wire estimate
cw_nt_0 nt_0 vss 1f $ wire estimate
cw_f_0 f_0 vss 1f $ wire estimate
cw_f_1 f_1 vss 1f $ wire estimate
cw_nf_1 nf_1 vss 1f $ wire estimate
cw_e_0 e_0 vss 1f $ wire estimate
cw_e_1 e_1 vss 1f $ wire estimate
cw_e_2 e_2 vss 1f $ wire estimate
cw_e_3 e_3 vss 1f $ wire estimate
cw_ne_1 ne_1 vss 1f $ wire estimate
cw_e0_d e0_d vss 1f $ wire estimate
cw_fbx fbx vss 0.3f $ wire estimate
cw_fby fby vss 0.3f $ wire estimate
cw_ck800 ck800 vss 20f $ wire estimate
cw_ck400 ck400 vss 20f $ wire estimate
cw_ck200 ck200 vss 30f $ wire estimate
.ends clkdiv
