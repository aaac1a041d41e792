* Clocked offset and h1 current DAC for one speculative latch
.subckt latch_dac qp qn hp hn ckp ckn off_0 off_1 off_2 off_3 off_4 off_5 h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd vss

* h1 cells, sunk from hp
* The step is longer than the 0.5 um tail, so it is less velocity-saturated and gains more current
* from mobility at -40 C, where the sample pair needs more current for the same threshold. The top
* code draws 0.97 to 1.01 of the latch tail at -40 C and 0.94 to 0.96 at 100 C.
xh0t th0 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.75 m=1 ad=0.9 as=0.9 pd=6.78 ps=6.78 $ h1 step: 0.47 unit, 23.7 uA at tt, top code 132 mV at tt, 1.71 V and -40 C
xh0s sh h1_0 th0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ switch: 0.05 V drop, tail VDS 0.31 V at ss_lowr
xh1t th1 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.75 m=2 mult=2 ad=0.9 as=0.9 pd=6.78 ps=6.78 $ 2 cells
xh1s sh h1_1 th1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 cells
xh2t th2 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.75 m=4 mult=4 ad=0.9 as=0.9 pd=6.78 ps=6.78 $ 4 cells
xh2s sh h1_2 th2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 4 cells
xh3t th3 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.75 m=8 mult=8 ad=0.9 as=0.9 pd=6.78 ps=6.78 $ 8 cells
xh3s sh h1_3 th3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 8 cells
xh4t th4 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=0.75 m=16 mult=16 ad=0.9 as=0.9 pd=6.78 ps=6.78 $ 16 cells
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

* offset cells, summed on so
* The pins carry sign and magnitude: rx_ctrl inverts the magnitude bits of a negative code, so
* codes 0 and -1 both leave every cell off and the summed current follows the magnitude.
xo0t to0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ offset step: 7.8 uA at tt, 1.46 mV at ss_lowr
xo0s so off_0 to0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch
xo1t to1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 cells
xo1s so off_1 to1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 cells
xo2t to2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 cells
xo2s so off_2 to2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 4 cells
xo3t to3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 cells
xo3s so off_3 to3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 cells
xo4t to4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 cells
xo4s so off_4 to4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 16 cells

* sign steering, so to the qn side for a code >= 0 and to the qp side below
xsgi off_5_n off_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter, the sign is static
xsgj off_5_n off_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ p twice n
xsgp sp off_5_n so vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 um for 31 units, 15 uA/um, under the unit switch's 19 uA/um
xsgn sn off_5 so vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsgp, so sp and sn see the same drain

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
cw_to0 to0 vss 1f $ wire estimate
cw_to1 to1 vss 1f $ wire estimate
cw_to2 to2 vss 1f $ wire estimate
cw_to3 to3 vss 2f $ wire estimate
cw_to4 to4 vss 2f $ wire estimate
cw_so so vss 4f $ wire estimate, five switches to the sign pair
cw_off_5_n off_5_n vss 1f $ wire estimate
cw_qp qp vss 2f $ wire estimate
cw_qn qn vss 2f $ wire estimate
cw_hp hp vss 2f $ wire estimate
cw_hn hn vss 2f $ wire estimate
.ends latch_dac
