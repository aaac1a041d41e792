ctle sizing: input pair width for high-frequency gain
.include cells/bias.sp
.include cells/cml_latch.sp
.include cells/cal_short.sp
.param fingers=15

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

* stage under test, sources tied so gain is gm*R
xrlp vdd outp sky130_fd_pr__res_generic_po w=1 l=10 m=3
xrln vdd outn sky130_fd_pr__res_generic_po w=1 l=10 m=3
xm1 outn inp s 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m={fingers} ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 outp inn s 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m={fingers} ad=1.16 as=1.16 pd=8.58 ps=8.58
xt s vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=80 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_outp outp 0 15f
cw_outn outn 0 15f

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
foreach n 5 10 15 20 25 30
  alterparam fingers=$n
  reset
  op
  let vov = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
  let gm = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e3
  let width = 4 * $n
  set width = "$&width"
  set gm = "$&gm"
  set vov = "$&vov"
  set cm = "$&v(outp)"
  ac dec 20 1e6 10e9
  let g = mag(v(outp)-v(outn))
  meas ac gain_hf find g at=1e6 > /dev/null
  meas ac f3db when g=gain_hf/sqrt(2) fall=1 > /dev/null
  let f3db = f3db / 1e9
  echo "width_um = $width  gm_ms = $gm  vov = $vov  out_cm = $cm  gain_hf = $&gain_hf  f3db_ghz = $&f3db"
  destroy all
end
.endc
.end
