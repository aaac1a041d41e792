* CML latch, transparent while ckp > ckn
.subckt cml_latch dp dn ckp ckn qp qn vbn vdd vss

* loads
xrp vdd qp sky130_fd_pr__res_generic_po w=2 l=20.8 $ 515 Ohm at tt, 0.4 V swing at 780 uA
xrn vdd qn sky130_fd_pr__res_generic_po w=2 l=20.8 $ matches xrp

* sample pair
xsp qn dp sample vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gain 1.4 at ss_lowr, kept low for the DAC range
xsn qp dn sample vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xsp

* hold pair
xhp qn qp hold vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 13 uA/um for gm/Id 11, hold-loop gain 2.2 at ss_lowr
xhn qp qn hold vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches xhp

* clock pair
xcp sample ckp tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 98 % switched by 0.6 Vppd, tail 70 mV above VDSAT at ss_lowr
xcn hold ckn tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xcp

* tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 units, 780 uA at tt

* wires
cw_qp qp vss 6f $ wire estimate
cw_qn qn vss 6f $ wire estimate
cw_sample sample vss 2f $ wire estimate
cw_hold hold vss 2f $ wire estimate
cw_tail tail vss 3f $ wire estimate
.ends cml_latch
