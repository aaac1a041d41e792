* Source-degenerated CTLE, one stage
.subckt ctle inp inn outp outn vbn vdd vss

* loads
xrlp vdd outp sky130_fd_pr__res_generic_po w=1 l=10 m=3 mult=3 $ 170 Ohm, output 0.32 to 0.36 V below vdd
xrln vdd outn sky130_fd_pr__res_generic_po w=1 l=10 m=3 mult=3 $ matches xrlp

* input pair
xinp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=15 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 um, gm*R 2.3 at ss_lowr, lvt lifts the tails 0.1 V
xinn outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=15 mult=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xinp

* split tails
xtailp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=40 mult=40 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 40 units, 2 mA at tt
xtailn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=40 mult=40 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xtailp

* degeneration
xrdeg sp sn sky130_fd_pr__res_generic_po w=1 l=5 $ 255 Ohm, DC gain 0.8
xcdeg sp sn sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF, zero near 240 MHz, 8 to 9 dB at 1.6 GHz

* wires
cw_outp outp vss 15f $ wire estimate
cw_outn outn vss 15f $ wire estimate
cw_sp sp vss 3f $ wire estimate
cw_sn sn vss 3f $ wire estimate
.ends ctle
