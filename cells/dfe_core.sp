* One half of the loop-unrolled DFE, as drawn: two speculative latches, mux, retiming latch
.subckt dfe_core inp inn ckp ckn selp seln dp dn l1p l1n l2p l2n vbn vdd vss

* The devices are those of cml_latch and cml_mux, written out flat because this block is
* drawn and its layout is compared with this file. Its wires come from the extraction.

* speculative latch 1
* Clocks are swapped so that both speculative latches hold while ckp > ckn.
xl1_rp vdd l1p sky130_fd_pr__res_generic_po w=2 l=20.8 $ as cml_latch: 515 Ohm at tt, 0.4 V swing at 780 uA
xl1_rn vdd l1n sky130_fd_pr__res_generic_po w=2 l=20.8 $ matches xl1_rp
xl1_sp l1n inp l1_sample vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as cml_latch: gain 1.4 at ss_lowr
xl1_sn l1p inn l1_sample vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xl1_sp
xl1_hp l1n l1p l1_hold vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as cml_latch: hold-loop gain 2.2 at ss_lowr
xl1_hn l1p l1n l1_hold vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches xl1_hp
xl1_cp l1_sample ckn l1_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as cml_latch: 98 % switched by 0.6 Vppd
xl1_cn l1_hold ckp l1_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xl1_cp
xl1_tail l1_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 units, 780 uA at tt

* speculative latch 2, drawn as latch 1
xl2_rp vdd l2p sky130_fd_pr__res_generic_po w=2 l=20.8 $ as xl1_rp
xl2_rn vdd l2n sky130_fd_pr__res_generic_po w=2 l=20.8 $ as xl1_rn
xl2_sp l2n inp l2_sample vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xl1_sp
xl2_sn l2p inn l2_sample vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xl1_sn
xl2_hp l2n l2p l2_hold vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xl1_hp
xl2_hn l2p l2n l2_hold vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xl1_hn
xl2_cp l2_sample ckn l2_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as xl1_cp
xl2_cn l2_hold ckp l2_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as xl1_cn
xl2_tail l2_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xl1_tail

* mux, selp > seln passes latch 1
xm_rp vdd mp sky130_fd_pr__res_generic_po w=2 l=20.2 $ as cml_mux: 500 Ohm at tt, 0.4 V swing at 800 uA
xm_rn vdd mn sky130_fd_pr__res_generic_po w=2 l=20.2 $ matches xm_rp
xm_ap mn l1p m_asrc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as cml_mux: gain 1.47 at ss_lowr
xm_an mp l1n m_asrc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xm_ap
xm_bp mn l2p m_bsrc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ latch 2 sees the same load as latch 1
xm_bn mp l2n m_bsrc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xm_bp

* mux select level shift, as cml_mux
xm_shp selp m_spl sky130_fd_pr__res_generic_po w=0.5 l=64 $ 7.2 kOhm at tt, 0.37 V shift at one unit current
xm_shn seln m_snl sky130_fd_pr__res_generic_po w=0.5 l=64 $ matches xm_shp
xm_csp selp m_spl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about ten times the select gate
xm_csn seln m_snl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xm_csp
xm_isp m_spl vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit, 50 uA
xm_isn m_snl vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xm_isp

* mux select pair and tail
xm_sa m_asrc m_spl m_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as cml_mux: 99 % switched by 0.8 Vppd
xm_sb m_bsrc m_snl m_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xm_sa
xm_tail m_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 16 units, 800 uA at tt

* retiming latch, transparent while ckp > ckn
xr_rp vdd dp sky130_fd_pr__res_generic_po w=2 l=20.8 $ as xl1_rp
xr_rn vdd dn sky130_fd_pr__res_generic_po w=2 l=20.8 $ as xl1_rn
xr_sp dn mp r_sample vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xl1_sp
xr_sn dp mn r_sample vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xl1_sn
xr_hp dn dp r_hold vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xl1_hp
xr_hn dp dn r_hold vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ as xl1_hn
xr_cp r_sample ckp r_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as xl1_cp
xr_cn r_hold ckn r_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as xl1_cn
xr_tail r_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xl1_tail
.ends dfe_core
