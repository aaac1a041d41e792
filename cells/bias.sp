* Replica bias for the CML tails, termination centre tap and clock bias
.subckt bias iref vbn vcm vck vdd vss

* reference mirror
* 2 tail units take the 100 uA reference
xrefdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1 unit, 50 uA
xsink pbias iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt, VSG about 0.74 V at 50 uA
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1, 50 uA for the OTA
xtail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica OTA
* lvt, 25 uA each at a 0.585 V input level
* The pair bulk goes to vdd, not to ptail. Body effect lifts VSG by about 0.1 V, which keeps
* the pair saturated with its drains near vbn at ss.
xinrep nd rep ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches xinrep
xinref vbn ref ptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* half unit at 25 uA, VGS equals vbn
xloaddiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* matches xloaddiode
xloadout vbn nd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* replica tail and load
* 2 tail units, 101 uA at tt with the drain at 0.585 V
xrep rep vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 12.0 kOhm, 1.215 V at tt
* The load is 1.3 % under 0.675 vdd over 100 uA. At 0.585 V the replica draws about 1 % more per
* unit than a lane tail at 0.5 V, so it carries 101 uA to give the lane tails 50 uA.
xrrep vdd rep sky130_fd_pr__res_generic_po w=1 l=234.8

* replica reference at 0.325 vdd
* The tap is this high to keep the OTA input pair 50 mV out of triode at ff, 100 C and 1.71 V.
* 20.8 kOhm
xrtop vdd ref sky130_fd_pr__res_generic_po w=1 l=406.7
* 10 kOhm
xrbot ref vss sky130_fd_pr__res_generic_po w=1 l=195.8

* centre tap and clock bias
* 11 kOhm, 0.55 V at 50 uA
xrcm vdd vcm sky130_fd_pr__res_generic_po w=1 l=215.3
* 5 kOhm, 0.25 V
xrck vcm vck sky130_fd_pr__res_generic_po w=1 l=97.9
* 20 kOhm, 1.0 V
xrgnd vck vss sky130_fd_pr__res_generic_po w=1 l=391.4

* decoupling
* 10 pF, dominant loop pole with the 3.4 pF of lane tails
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2 mult=2
* 10 pF, 10 Ohm at 1.6 GHz
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2 mult=2
* 5 pF, 20 Ohm at 1.6 GHz
xcvck vck vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire estimates
cw_pbias pbias vss 4f
cw_ptail ptail vss 3f
cw_nd nd vss 3f
cw_rep rep vss 5f
cw_ref ref vss 5f
cw_vbn vbn vss 20f
cw_vcm vcm vss 20f
cw_vck vck vss 20f
.ends bias
