* Clocked offset and h1 current DAC for one speculative latch
.subckt latch_dac qp qn hp hn ckp ckn off_0 off_1 off_2 off_3 off_4 off_5 h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd vss

* h1 cells, sunk from hp
xh0t th0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.5 m=1 ad=0.8 as=0.8 pd=6.08 ps=6.08 $ h1 step: 0.48 unit, 24 uA at tt, top code 152 mV at ff
xh0s sh h1_0 th0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switch: 0.05 V drop, tail VDS 0.30 V at ss_lowr
xh1t th1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.5 m=2 mult=2 ad=0.8 as=0.8 pd=6.08 ps=6.08 $ 2 cells
xh1s sh h1_1 th1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 cells
xh2t th2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.5 m=4 mult=4 ad=0.8 as=0.8 pd=6.08 ps=6.08 $ 4 cells
xh2s sh h1_2 th2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 4 cells
xh3t th3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.5 m=8 mult=8 ad=0.8 as=0.8 pd=6.08 ps=6.08 $ 8 cells
xh3s sh h1_3 th3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 8 cells
xh4t th4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.75 l=0.5 m=16 mult=16 ad=0.8 as=0.8 pd=6.08 ps=6.08 $ 16 cells
xh4s sh h1_4 th4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 16 cells

* h1 clock pair
xhcp hp ckp sh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ up to 890 uA at ff, 99 % switched by 0.6 Vppd
xhcn vdd ckn sh vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ hold phase current to vdd

* h1 pair replica on hn
xhbp hn ckp sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same clock feedthrough into hn as xhcp gives hp
xhbn vdd ckn sb vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matches xhcn

* bleeds, one per summing node
xsh_bleed sh vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2.7 uA keeps sh driven when no h1 bit is set
xsb_bleed sb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xsh_bleed, so hn gets the same current as hp
xsp_bleed sp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xsh_bleed
xsn_bleed sn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches xsp_bleed, so qp gets the same current as qn

* code decode, static CMOS on vdd
* Cell k sinks from sp for a code >= 0 with bit k set, and from sn for a negative code with bit
* k clear, so codes 0 and -1 both leave every cell off and the current follows the magnitude.
xsip off_5_n off_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, p twice n, the codes are static and gn4 follows off_5 in 0.3 ns at ss
xsin off_5_n off_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xi0p off_0_n off_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsip
xi0n off_0_n off_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsin
xi1p off_1_n off_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsip
xi1n off_1_n off_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsin
xi2p off_2_n off_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsip
xi2n off_2_n off_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsin
xi3p off_3_n off_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsip
xi3n off_3_n off_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsin
xi4p off_4_n off_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsip
xi4n off_4_n off_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsin
xp0a gp0_m off_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR2 gp0 = bit 0 and code >= 0, series p at twice the n width
xp0b gp0 off_0_n gp0_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xp0a
xp0c gp0 off_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp0d gp0 off_0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xn0a gn0_m off_5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR2 gn0 = bit 0 clear and code < 0, same sizes as gp0
xn0b gn0 off_0 gn0_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xn0a
xn0c gn0 off_5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xn0d gn0 off_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp1a gp1_m off_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xp0a
xp1b gp1 off_1_n gp1_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xp0b
xp1c gp1 off_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp0c
xp1d gp1 off_1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp0d
xn1a gn1_m off_5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xn0a
xn1b gn1 off_1 gn1_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xn0b
xn1c gn1 off_5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn0c
xn1d gn1 off_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn0d
xp2a gp2_m off_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xp0a
xp2b gp2 off_2_n gp2_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xp0b
xp2c gp2 off_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp0c
xp2d gp2 off_2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp0d
xn2a gn2_m off_5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xn0a
xn2b gn2 off_2 gn2_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xn0b
xn2c gn2 off_5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn0c
xn2d gn2 off_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn0d
xp3a gp3_m off_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xp0a
xp3b gp3 off_3_n gp3_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xp0b
xp3c gp3 off_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp0c
xp3d gp3 off_3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp0d
xn3a gn3_m off_5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xn0a
xn3b gn3 off_3 gn3_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xn0b
xn3c gn3 off_5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn0c
xn3d gn3 off_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn0d
xp4a gp4_m off_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xp0a
xp4b gp4 off_4_n gp4_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xp0b
xp4c gp4 off_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp0c
xp4d gp4 off_4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xp0d
xn4a gn4_m off_5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xn0a
xn4b gn4 off_4 gn4_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xn0b
xn4c gn4 off_5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn0c
xn4d gn4 off_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xn0d

* offset cells, bit k steered to sp (code >= 0) or sn (code < 0)
xo0t to0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ offset step: 7.8 uA at tt, 1.46 mV at ss_lowr
xo0p sp gp0 to0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch to sp, favours a 1
xo0n sn gn0 to0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch to sn, same load on sn as on sp
xo1t to1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 cells
xo1p sp gp1 to1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 cells
xo1n sn gn1 to1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 cells
xo2t to2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 cells
xo2p sp gp2 to2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4 cells
xo2n sn gn2 to2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4 cells
xo3t to3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 cells
xo3p sp gp3 to3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 cells
xo3n sn gn3 to3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 cells
xo4t to4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 cells
xo4p sp gp4 to4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 16 cells
xo4n sn gn4 to4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 16 cells

* offset clock pairs
xpcp qn ckp sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ up to 320 uA at ff, tail VDS 0.32 V at ss_lowr
xpcn vdd ckn sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpcp
xncp qp ckp sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpcp so qp and qn see the same load
xncn vdd ckn sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpcp

* wires
cw_sh sh vss 4f $ wire estimate
cw_sb sb vss 2f $ wire estimate
cw_sp sp vss 3f $ wire estimate
cw_sn sn vss 3f $ wire estimate
cw_th0 th0 vss 1f $ wire estimate
cw_th1 th1 vss 1f $ wire estimate
cw_th2 th2 vss 2f $ wire estimate
cw_th3 th3 vss 2f $ wire estimate
cw_th4 th4 vss 3f $ wire estimate
cw_to0 to0 vss 1f $ wire estimate, tail to both switches
cw_to1 to1 vss 1f $ wire estimate
cw_to2 to2 vss 2f $ wire estimate
cw_to3 to3 vss 2f $ wire estimate
cw_to4 to4 vss 3f $ wire estimate
cw_gp0 gp0 vss 1f $ wire estimate, decode to the switch row
cw_gn0 gn0 vss 1f $ wire estimate
cw_gp1 gp1 vss 1f $ wire estimate
cw_gn1 gn1 vss 1f $ wire estimate
cw_gp2 gp2 vss 1f $ wire estimate
cw_gn2 gn2 vss 1f $ wire estimate
cw_gp3 gp3 vss 2f $ wire estimate
cw_gn3 gn3 vss 2f $ wire estimate
cw_gp4 gp4 vss 2f $ wire estimate
cw_gn4 gn4 vss 2f $ wire estimate
cw_off_5_n off_5_n vss 2f $ wire estimate, to five NOR2s
cw_qp qp vss 2f $ wire estimate
cw_qn qn vss 2f $ wire estimate
cw_hp hp vss 2f $ wire estimate
cw_hn hn vss 2f $ wire estimate
.ends latch_dac
