* Signal pad with ESD diodes to both rails
.subckt pad_esd pad vdd vss

* ESD diodes
* two 0.5 x 40 um fingers, perimeter for the discharge current
xesdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=162
* gate-tied pmos, its drain junction is the diode to vdd
* The kit's pd2nw diode stops ngspice's transient with "timestep too small", so the drain
* junction of an off pmos stands in for it, drawn with the same 40 um2 of p+ on the pad.
xesdp pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=40 as=12 pd=162 ps=44

* pad plate
* tops the pad up to 200 fF at tt with the pad at 1.25 V
xplate pad vss sky130_fd_pr__cap_mim_m3_1 w=7.55 l=7.55
.ends pad_esd
