ctle sizing: degeneration resistor and capacitor for boost at 1.6 GHz
.include cells/bias.sp
.include cells/cml_latch.sp
.include cells/cal_short.sp
.param rlength=6 cside=20

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* input around 1.25 V, 50 Ohm per side
vcmin cm 0 1.25
vip sourcep cm dc 0 ac 0.5
vin sourcen cm dc 0 ac -0.5
rsp sourcep inp 50
rsn sourcen inn 50

* stage under test, 60 um pair
xrlp vdd outp sky130_fd_pr__res_generic_po w=1 l=10 m=3
xrln vdd outn sky130_fd_pr__res_generic_po w=1 l=10 m=3
xm1 outn inp sp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 outp inn sn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1 sp vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
xt2 sn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrs sp sn sky130_fd_pr__res_generic_po w=1 l={rlength}
xcs sp sn sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
cw_outp outp 0 15f
cw_outn outn 0 15f
cw_sp sp 0 3f
cw_sn sn 0 3f

* load: four latches, two tracking and two holding
vcke ckhigh 0 1.3
vckl cklow 0 0.7
rckhigh ckhigh ckh 50
rcklow cklow ckl 50
xle1 outp outn ckh ckl qe1p qe1n vbn vdd 0 cml_latch
xle2 outp outn ckh ckl qe2p qe2n vbn vdd 0 cml_latch
xlo1 outp outn ckl ckh qo1p qo1n vbn vdd 0 cml_latch
xlo2 outp outn ckl ckh qo2p qo2n vbn vdd 0 cml_latch
xshort outp outn 0 vdd vdd 0 cal_short

.control
set num_threads=1
foreach rl 4 5 6 7
  foreach cw 20 28 32 36 40
    alterparam rlength=$rl
    alterparam cside=$cw
    reset
    ac dec 100 1e6 10e9
    let g = db(v(outp)-v(outn))
    meas ac gain_dc find g at=1e6 > /dev/null
    meas ac gain_16 find g at=1.6e9 > /dev/null
    let boost = gain_16 - gain_dc
    let peak = (g >= vecmax(g)) * real(frequency) / 1e9
    let fpeak = vecmax(peak)
    echo "rs_l_um = $rl  cs_side_um = $cw  gain_dc_db = $&gain_dc  gain_16_db = $&gain_16  boost_db = $&boost  fpeak_ghz = $&fpeak"
    destroy all
  end
end
.endc
.end
