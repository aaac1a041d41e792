* CML 2:1 mux, sp > sn selects a
.subckt cml_mux ap an bp bn sp sn yp yn vbn vdd vss

* loads
xrp vdd yp sky130_fd_pr__res_generic_po w=2 l=20.2 $ 500 Ohm at tt, 0.4 V swing at 800 uA
xrn vdd yn sky130_fd_pr__res_generic_po w=2 l=20.2 $ matches xrp

* data pairs
xap yn ap asrc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gain 1.47 at ss_lowr
xan yp an asrc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xap
xbp yn bp bsrc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ b sees the same load as a
xbn yp bn bsrc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xbp

* select level shift
* The select arrives at the data common mode, where the lower pair would sit in deep
* triode and switch only 88 % of the tail. One unit current through a poly resistor
* moves it down by I*R, which the bias holds near 0.37 V at every corner, and the
* MIM cap across the resistor carries the edges.
xshp sp spl sky130_fd_pr__res_generic_po w=0.5 l=64 $ 7.2 kOhm at tt, 0.37 V shift
xshn sn snl sky130_fd_pr__res_generic_po w=0.5 l=64 $ matches xshp
xcsp sp spl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about ten times the select gate
xcsn sn snl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcsp
xisp spl vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit, 50 uA
xisn snl vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xisp

* select pair
xsa asrc spl tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 99 % switched by 0.8 Vppd, tail keeps 0.4 V at ss_lowr
xsb bsrc snl tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsa

* tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 units, 800 uA at tt

* wires
cw_yp yp vss 6f $ wire estimate
cw_yn yn vss 6f $ wire estimate
cw_asrc asrc vss 2f $ wire estimate
cw_bsrc bsrc vss 2f $ wire estimate
cw_spl spl vss 4f $ wire estimate, with the MIM bottom plate
cw_snl snl vss 4f $ wire estimate, with the MIM bottom plate
cw_tail tail vss 3f $ wire estimate
.ends cml_mux
