* CML to CMOS converter
.subckt cml2cmos ip in out vdd vss

* reference
xref_load vdd reference sky130_fd_pr__res_generic_po w=0.4 l=300 $ 42 kOhm, 25 uA at tt
xref_diode reference reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low density keeps the tails 69 mV above VDSAT at ss_lowr

* input stage
* The shared resistor carries the whole tail current and drops the output common mode to about
* vdd - 0.6 V. That leaves the next pair its headroom, while this pair stays saturated from a
* 1.0 V clock up to data at vdd - 0.2 V.
xshift vdd load_top sky130_fd_pr__res_generic_po w=1 l=42.9 $ 2.2 kOhm
xload_p load_top stage_p sky130_fd_pr__res_generic_po w=0.5 l=23.0 $ 2.5 kOhm, 0.4 V swing
xload_n load_top stage_n sky130_fd_pr__res_generic_po w=0.5 l=23.0 $ matches xload_p
xin_p stage_n ip tail_stage vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gain 1.9 at ss_lowr, 4 fF input
xin_n stage_p in tail_stage vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xin_p
xtail_stage tail_stage reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 reference units, 180 uA at tt

* differential to single ended
xmirror_in mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VSG 1.0 V at 90 uA, drains near 0.8 V
xmirror_out amp_out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmirror_in
xamp_p mirror stage_p tail_amp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the input pair
xamp_n amp_out stage_n tail_amp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xamp_p
xtail_amp tail_amp reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 180 uA sets the slew of amp_out

* output inverters
* amp_out swings from about 0.3 V to vdd, so the first inverter trips high. The inverters set the
* clock duty cycle. They are sized for fast edges, because at ss and -40 C the rising edge of
* ck1600 is the slow one and slow edges turn that into several points of duty cycle.
xinv1_p buffer_mid amp_out vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.99 as=0.99 pd=7.38 ps=7.38 $ 4 times n, trips high on amp_out
xinv1_n buffer_mid amp_out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, edge rate into xinv2
xinv2_p out buffer_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ 2.3 times n, centres the ck1600 duty cycle over the corners
xinv2_n out buffer_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls down about 35 fF on ck1600

* wires
cw_reference reference vss 3f $ wire estimate
cw_load_top load_top vss 2f $ wire estimate
cw_stage_p stage_p vss 3f $ wire estimate
cw_stage_n stage_n vss 3f $ wire estimate
cw_tail_stage tail_stage vss 2f $ wire estimate
cw_mirror mirror vss 2f $ wire estimate
cw_amp_out amp_out vss 3f $ wire estimate
cw_tail_amp tail_amp vss 2f $ wire estimate
cw_buffer_mid buffer_mid vss 2f $ wire estimate
cw_out out vss 10f $ wire estimate, to the deserialiser pin
.ends cml2cmos
