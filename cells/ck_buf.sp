* Clock receiver and latch clock buffers
.subckt ck_buf ckp ckn cke_p cke_n cko_p cko_n vbn vck vdd vss

* input termination
xterm_p ckp term_cm sky130_fd_pr__res_generic_po w=2 l=2.02 $ 50 Ohm at tt
xterm_n ckn term_cm sky130_fd_pr__res_generic_po w=2 l=2.02 $ matches xterm_p

* centre tap at 0.72 vdd
xtap_top vdd term_cm sky130_fd_pr__res_generic_po w=0.5 l=103.2 $ 11.2 kOhm
xtap_bottom term_cm vss sky130_fd_pr__res_generic_po w=0.5 l=265.3 $ 28.8 kOhm, 45 uA in the divider
xtap_decap term_cm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 100 Ohm at 1.6 GHz

* receiver
xrecv_load_p vdd stage_p sky130_fd_pr__res_generic_po w=1 l=19.59 $ 1 kOhm, 0.6 V swing at 600 uA
xrecv_load_n vdd stage_n sky130_fd_pr__res_generic_po w=1 l=19.59 $ matches xrecv_load_p
xrecv_p stage_n ckp tail_recv vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gain 2.0 at ss_lowr
xrecv_n stage_p ckn tail_recv vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xrecv_p
xrecv_tail tail_recv vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 12 units, 600 uA

* even driver
xeven_load_p vdd even_p sky130_fd_pr__res_generic_po w=4 l=31.83 $ 390 Ohm, 0.7 V swing at 1.8 mA
xeven_load_n vdd even_n sky130_fd_pr__res_generic_po w=4 l=31.83 $ matches xeven_load_p
xeven_p even_n stage_p tail_even vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gain 1.8 at ss_lowr
xeven_n even_p stage_n tail_even vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xeven_p
xeven_tail tail_even vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=36 mult=36 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 36 units, 1.8 mA

* odd driver
xodd_load_p vdd odd_p sky130_fd_pr__res_generic_po w=4 l=31.83 $ as xeven_load_p
xodd_load_n vdd odd_n sky130_fd_pr__res_generic_po w=4 l=31.83 $ as xeven_load_n
xodd_p odd_n stage_p tail_odd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xeven_p
xodd_n odd_p stage_n tail_odd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xeven_n
xodd_tail tail_odd vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=36 mult=36 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xeven_tail

* coupling onto vck
* The met3 bottom plate (c1) goes on the driver side, where its parasitic only loads a 390 Ohm node.
xcouple_ep cke_p even_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF against about 0.3 pF of latch clocks
xcouple_en cke_n even_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ matches xcouple_ep
xcouple_op cko_p odd_p sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ matches xcouple_ep
xcouple_on cko_n odd_n sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ matches xcouple_ep
xbias_ep cke_p vck sky130_fd_pr__res_generic_po w=0.4 l=71.4 $ 10 kOhm, corner near 9 MHz
xbias_en cke_n vck sky130_fd_pr__res_generic_po w=0.4 l=71.4 $ matches xbias_ep
xbias_op cko_p vck sky130_fd_pr__res_generic_po w=0.4 l=71.4 $ matches xbias_ep
xbias_on cko_n vck sky130_fd_pr__res_generic_po w=0.4 l=71.4 $ matches xbias_ep

* wires
cw_term_cm term_cm vss 4f $ wire estimate
cw_tail_recv tail_recv vss 3f $ wire estimate
cw_stage_p stage_p vss 6f $ wire estimate, to both driver pairs
cw_stage_n stage_n vss 6f $ wire estimate
cw_tail_even tail_even vss 3f $ wire estimate
cw_tail_odd tail_odd vss 3f $ wire estimate
cw_even_p even_p vss 20f $ wire estimate, MIM bottom plate included
cw_even_n even_n vss 20f $ wire estimate
cw_odd_p odd_p vss 20f $ wire estimate
cw_odd_n odd_n vss 20f $ wire estimate
cw_cke_p cke_p vss 5f $ wire estimate, to the pin
cw_cke_n cke_n vss 5f $ wire estimate
cw_cko_p cko_p vss 5f $ wire estimate
cw_cko_n cko_n vss 5f $ wire estimate
.ends ck_buf
