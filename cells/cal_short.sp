* CTLE output short for offset calibration
.subckt cal_short outp outn cal calb vdd vss

* transmission gate
xp outp calb outn vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=28 mult=28 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 140 um, 42 Ohm at 1.38 V and ss
xn outp cal outn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ VGS is only 0.33 V at 1.38 V, so kept small

* wires
cw_outp outp vss 2f $ wire estimate
cw_outn outn vss 2f $ wire estimate
.ends cal_short
