clkdiv: reset, divide ratios and output delay from the clock pin
.include cells/clkdiv.sp
.include cells/deser.sp

vdd_div vdd_div 0 {vdd}
vdd_load vdd_load 0 {vdd}

* 1.6 GHz clock, 30 ps edges, 50 Ohm
vck ck_src 0 pulse(0 {vdd} 200p 30p 30p 282.5p 625p)
rck ck_src ck1600 50

* power-on reset released at 3 ns
vpor por_src 0 pwl(0 0 3n 0 3.1n {vdd})
rpor por_src por_b 50

xdiv ck1600 por_b ck800 ck400 ck200 vdd_div 0 clkdiv

* both deserialisers as the real load, data held low
xev 0 ck1600 ck800 ck400 ck200 qe_0 qe_1 qe_2 qe_3 qe_4 qe_5 qe_6 qe_7 vdd_load 0 deser
xod 0 ck1600 ck800 ck400 ck200 qo_0 qo_1 qo_2 qo_3 qo_4 qo_5 qo_6 qo_7 vdd_load 0 deser

* clock root of the logic, a kit-device dummy of a small clock buffer input
xlckn lck ck200 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlckp lck ck200 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options klu
.control
tran 5p 16n

* outputs held low in reset
meas tran reset_high max v(ck800) from=1n to=3n
meas tran reset_high_400 max v(ck400) from=1n to=3n
meas tran reset_high_200 max v(ck200) from=1n to=3n
if reset_high_400 gt reset_high
  let reset_high = reset_high_400
end
if reset_high_200 gt reset_high
  let reset_high = reset_high_200
end

* periods in units of the clock
meas tran p800_a when v(ck800)=0.9 rise=2
meas tran p800_b when v(ck800)=0.9 rise=3
meas tran p400_a when v(ck400)=0.9 rise=1
meas tran p400_b when v(ck400)=0.9 rise=2
meas tran p200_a when v(ck200)=0.9 fall=1
meas tran p200_b when v(ck200)=0.9 fall=2
let ratio_800 = (p800_b - p800_a) / 625p
let ratio_400 = (p400_b - p400_a) / 625p
let ratio_200 = (p200_b - p200_a) / 625p

* each output edge after the clock pin edge that launched it
let ck_first = 215p
let delay_min = 1
let delay_max = 0
foreach edge rise fall
  meas tran t_800 when v(ck800)=0.9 $edge=3
  meas tran t_400 when v(ck400)=0.9 $edge=2
  meas tran t_200 when v(ck200)=0.9 $edge=1
  let times = vector(3)
  let times[0] = t_800
  let times[1] = t_400
  let times[2] = t_200
  let k = 0
  while k lt 3
    let delay = times[k] - (ck_first + floor((times[k] - ck_first) / 625p) * 625p)
    if delay lt delay_min
      let delay_min = delay
    end
    if delay gt delay_max
      let delay_max = delay
    end
    let k = k + 1
  end
end

* ck200 falls with ck400 and ck800
meas tran t_fall_800 when v(ck800)=0.9 fall=4
meas tran t_fall_200 when v(ck200)=0.9 fall=1
let fall_skew = t_fall_200 - t_fall_800

meas tran i_div avg i(vdd_div) from=5.84n to=15.84n

let delay_min_ps = delay_min * 1e12
let delay_max_ps = delay_max * 1e12
let fall_skew_ps = fall_skew * 1e12
let i_div_ua = -i_div * 1e6
echo "reset_high_v = $&reset_high"
echo "ratio_800 = $&ratio_800"
echo "ratio_400 = $&ratio_400"
echo "ratio_200 = $&ratio_200"
echo "delay_min_ps = $&delay_min_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "fall_skew_ps = $&fall_skew_ps"
echo "i_div_ua = $&i_div_ua"
.endc
.end
