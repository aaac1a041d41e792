* Receiver lane: pads to deserialised words
.subckt rx_lane padp padn ckp ckn iref por_b cal calb
+ off_ep_0 off_ep_1 off_ep_2 off_ep_3 off_ep_4 off_ep_5
+ off_en_0 off_en_1 off_en_2 off_en_3 off_en_4 off_en_5
+ off_op_0 off_op_1 off_op_2 off_op_3 off_op_4 off_op_5
+ off_on_0 off_on_1 off_on_2 off_on_3 off_on_4 off_on_5
+ h1_0 h1_1 h1_2 h1_3 h1_4
+ d_even_0 d_even_1 d_even_2 d_even_3 d_even_4 d_even_5 d_even_6 d_even_7
+ d_odd_0 d_odd_1 d_odd_2 d_odd_3 d_odd_4 d_odd_5 d_odd_6 d_odd_7
+ clk200 vdd vss

* front end
xpad_p padp vdd vss pad_esd
xpad_n padn vdd vss pad_esd
xterm padp padn vcm term
xctle padp padn cp cn vbn vdd vss ctle
xcal cp cn cal calb vdd vss cal_short

* bias and clock
xbias iref vbn vcm vck vdd vss bias
xck ckp ckn cke_p cke_n cko_p cko_n vbn vck vdd vss ck_buf

* even half, evaluates while the clock is high
xeven cp cn cke_p cke_n od_p od_n ed_p ed_n ep_p ep_n em_p em_n vbn vdd vss dfe_core
xdac_ep ep_p ep_n ep_p ep_n cke_n cke_p off_ep_0 off_ep_1 off_ep_2 off_ep_3 off_ep_4 off_ep_5
+ h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd vss latch_dac
xdac_en em_p em_n em_n em_p cke_n cke_p off_en_0 off_en_1 off_en_2 off_en_3 off_en_4 off_en_5
+ h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd vss latch_dac

* odd half, evaluates while the clock is low
xodd cp cn cko_n cko_p ed_p ed_n od_p od_n op_p op_n om_p om_n vbn vdd vss dfe_core
xdac_op op_p op_n op_p op_n cko_p cko_n off_op_0 off_op_1 off_op_2 off_op_3 off_op_4 off_op_5
+ h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd vss latch_dac
xdac_on om_p om_n om_n om_p cko_p cko_n off_on_0 off_on_1 off_on_2 off_on_3 off_on_4 off_on_5
+ h1_0 h1_1 h1_2 h1_3 h1_4 vbn vdd vss latch_dac

* odd alignment, transparent while the clock is high
xalign od_p od_n cke_p cke_n oa_p oa_n vbn vdd vss cml_latch

* CMOS conversion
* The clock converter takes cko inverted, so ck1600 rises half a UI after the data change.
xc2c_even ed_p ed_n even_cmos vdd vss cml2cmos
xc2c_odd oa_p oa_n odd_cmos vdd vss cml2cmos
xc2c_clock cko_n cko_p ck1600 vdd vss cml2cmos

* deserialisers
xdiv ck1600 por_b ck800 ck400 clk200 vdd vss clkdiv
xdes_even even_cmos ck1600 ck800 ck400 clk200
+ d_even_0 d_even_1 d_even_2 d_even_3 d_even_4 d_even_5 d_even_6 d_even_7 vdd vss deser
xdes_odd odd_cmos ck1600 ck800 ck400 clk200
+ d_odd_0 d_odd_1 d_odd_2 d_odd_3 d_odd_4 d_odd_5 d_odd_6 d_odd_7 vdd vss deser

* lane routes
cw_padp padp vss 10f $ wire estimate, 50 um from pad to termination and CTLE
cw_padn padn vss 10f $ wire estimate
cw_cp cp vss 30f $ wire estimate, 150 um to both halves and the short
cw_cn cn vss 30f $ wire estimate
cw_cke_p cke_p vss 20f $ wire estimate, 100 um clock spine
cw_cke_n cke_n vss 20f $ wire estimate
cw_cko_p cko_p vss 20f $ wire estimate
cw_cko_n cko_n vss 20f $ wire estimate
cw_ed_p ed_p vss 10f $ wire estimate, 50 um to the odd select
cw_ed_n ed_n vss 10f $ wire estimate
cw_od_p od_p vss 10f $ wire estimate
cw_od_n od_n vss 10f $ wire estimate
cw_ck1600 ck1600 vss 15f $ wire estimate, 80 um to both deserialisers
cw_clk200 clk200 vss 10f $ wire estimate
.ends rx_lane
