deser and clkdiv: PRBS7 words on both halves, timing and supply current
.include cells/clkdiv.sp
.include cells/deser.sp

* one supply per block for the current
vdd_div vdd_div 0 {vdd}
vdd_even vdd_even 0 {vdd}
vdd_odd vdd_odd 0 {vdd}
vdd_load vdd_load 0 {vdd}

* 1.6 GHz clock, 30 ps edges, 50 Ohm
vck ck_src 0 pulse(0 {vdd} 200p 30p 30p 282.5p 625p)
rck ck_src ck1600 50

* power-on reset released at 3 ns
vpor por_src 0 pwl(0 0 3n 0 3.1n {vdd})
rpor por_src por_b 50

* PRBS7 at 3.2 Gb/s split into even and odd halves, 30 ps edges, 50 Ohm.
* Data edges fall midway between clock rises.
vd_even d_even_src 0 pwl(
+ 0 0 1762.5p 0 1792.5p {vdd} 2387.5p {vdd} 2417.5p 0 3637.5p 0 3667.5p {vdd}
+ 4262.5p {vdd} 4292.5p 0 5512.5p 0 5542.5p {vdd} 6762.5p {vdd} 6792.5p 0 7387.5p 0 7417.5p {vdd}
+ 8637.5p {vdd} 8667.5p 0 9262.5p 0 9292.5p {vdd} 9887.5p {vdd} 9917.5p 0 10512.5p 0 10542.5p {vdd}
+ 11762.5p {vdd} 11792.5p 0 12387.5p 0 12417.5p {vdd} 14887.5p {vdd} 14917.5p 0 15512.5p 0 15542.5p {vdd}
+ 16762.5p {vdd} 16792.5p 0 18637.5p 0 18667.5p {vdd} 19887.5p {vdd} 19917.5p 0 20512.5p 0 20542.5p {vdd}
+ 21137.5p {vdd} 21167.5p 0 22387.5p 0 22417.5p {vdd} 23012.5p {vdd} 23042.5p 0 23637.5p 0 23667.5p {vdd}
+ 25512.5p {vdd} 25542.5p 0 26137.5p 0 26167.5p {vdd} 28012.5p {vdd} 28042.5p 0 29262.5p 0 29292.5p {vdd}
+ 30512.5p {vdd} 30542.5p 0 31762.5p 0 31792.5p {vdd} 32387.5p {vdd} 32417.5p 0 33012.5p 0 33042.5p {vdd}
+ 33637.5p {vdd} 33667.5p 0 34262.5p 0 34292.5p {vdd} 34887.5p {vdd} 34917.5p 0 35512.5p 0 35542.5p {vdd}
+ 39887.5p {vdd} 39917.5p 0 43637.5p 0 43667.5p {vdd} 44262.5p {vdd} 44292.5p 0 47387.5p 0 47417.5p {vdd}
+ 48637.5p {vdd} 48667.5p 0 51137.5p 0 51167.5p {vdd} 51762.5p {vdd} 51792.5p 0 52387.5p 0 52417.5p {vdd}
+ 53012.5p {vdd} 53042.5p 0 54887.5p 0 54917.5p {vdd} 57387.5p {vdd} 57417.5p 0 58637.5p 0 58667.5p {vdd}
+ 59262.5p {vdd} 59292.5p 0
+ )
rd_even d_even_src d_even 50
vd_odd d_odd_src 0 pwl(
+ 0 0 3637.5p 0 3667.5p {vdd} 4262.5p {vdd} 4292.5p 0 7387.5p 0 7417.5p {vdd}
+ 8637.5p {vdd} 8667.5p 0 11137.5p 0 11167.5p {vdd} 11762.5p {vdd} 11792.5p 0 12387.5p 0 12417.5p {vdd}
+ 13012.5p {vdd} 13042.5p 0 14887.5p 0 14917.5p {vdd} 17387.5p {vdd} 17417.5p 0 18637.5p 0 18667.5p {vdd}
+ 19262.5p {vdd} 19292.5p 0 21137.5p 0 21167.5p {vdd} 21762.5p {vdd} 21792.5p 0 22387.5p 0 22417.5p {vdd}
+ 23637.5p {vdd} 23667.5p 0 24887.5p 0 24917.5p {vdd} 26762.5p {vdd} 26792.5p 0 27387.5p 0 27417.5p {vdd}
+ 28012.5p {vdd} 28042.5p 0 28637.5p 0 28667.5p {vdd} 29262.5p {vdd} 29292.5p 0 30512.5p 0 30542.5p {vdd}
+ 33637.5p {vdd} 33667.5p 0 34262.5p 0 34292.5p {vdd} 34887.5p {vdd} 34917.5p 0 37387.5p 0 37417.5p {vdd}
+ 39262.5p {vdd} 39292.5p 0 41137.5p 0 41167.5p {vdd} 41762.5p {vdd} 41792.5p 0 43012.5p 0 43042.5p {vdd}
+ 43637.5p {vdd} 43667.5p 0 44887.5p 0 44917.5p {vdd} 46137.5p {vdd} 46167.5p 0 46762.5p 0 46792.5p {vdd}
+ 48012.5p {vdd} 48042.5p 0 48637.5p 0 48667.5p {vdd} 49262.5p {vdd} 49292.5p 0 49887.5p 0 49917.5p {vdd}
+ 51137.5p {vdd} 51167.5p 0 51762.5p 0 51792.5p {vdd} 54262.5p {vdd} 54292.5p 0 54887.5p 0 54917.5p {vdd}
+ 56137.5p {vdd} 56167.5p 0 58012.5p 0 58042.5p {vdd} 59262.5p {vdd} 59292.5p 0
+ )
rd_odd d_odd_src d_odd 50

xdiv ck1600 por_b ck800 ck400 ck200 vdd_div 0 clkdiv
xev d_even ck1600 ck800 ck400 ck200 qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 vdd_even 0 deser
xod d_odd ck1600 ck800 ck400 ck200 qo0 qo1 qo2 qo3 qo4 qo5 qo6 qo7 vdd_odd 0 deser

* logic loads, kit-device dummies of a flop data pin and a clock buffer input
xlqe0n lqe0 qe0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqe0p lqe0 qe0 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqe1n lqe1 qe1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqe1p lqe1 qe1 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqe2n lqe2 qe2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqe2p lqe2 qe2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqe3n lqe3 qe3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqe3p lqe3 qe3 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqe4n lqe4 qe4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqe4p lqe4 qe4 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqe5n lqe5 qe5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqe5p lqe5 qe5 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqe6n lqe6 qe6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqe6p lqe6 qe6 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqe7n lqe7 qe7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqe7p lqe7 qe7 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqo0n lqo0 qo0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqo0p lqo0 qo0 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqo1n lqo1 qo1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqo1p lqo1 qo1 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqo2n lqo2 qo2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqo2p lqo2 qo2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqo3n lqo3 qo3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqo3p lqo3 qo3 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqo4n lqo4 qo4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqo4p lqo4 qo4 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqo5n lqo5 qo5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqo5p lqo5 qo5 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqo6n lqo6 qo6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqo6p lqo6 qo6 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlqo7n lqo7 qo7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlqo7p lqo7 qo7 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlckn lck ck200 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlckp lck ck200 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options klu
.control
tran 5p 56n
meas tran vsup find v(vdd_div) at=1n

* rising ck200 edges
let nrise = 10
let rise = vector(nrise)
let k = 0
while k lt nrise
  let edge = k + 1
  meas tran t_edge when v(ck200)=0.9 rise=$&edge
  let rise[k] = t_edge
  let k = k + 1
end

* bits sent to each half, earliest first
compose sent_e values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
compose sent_o values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0

* Words are read at rising ck200 edges from the second on. The first word read sets the
* framing, which must come out the same on both halves.
let errors = 0
let compared_bits = 0
let setup_min = 1
let hold_min = 1
let offsets = vector(2)
let h = 0
foreach half e o
  let sent = sent_$half
  let word = vector(8)
  let last = vector(8)
  let offset = -1
  let n = 1
  while n lt nrise - 1
    let t_sample = rise[n]
    let k = 0
    while k lt 8
      meas tran level find v(q$half$&k) at=$&t_sample
      if (level gt 0.1 * vsup) & (level lt 0.9 * vsup)
        let errors = errors + 1
      end
      let word[k] = level gt 0.5 * vsup
      let k = k + 1
    end

    if n eq 1
      let j = 0
      while (offset lt 0) & (j lt length(sent) - 8)
        let match = 0
        let k = 0
        while k lt 8
          let match = match + (word[k] eq sent[j + k])
          let k = k + 1
        end
        if match eq 8
          let offset = j
        end
        let j = j + 1
      end
      if offset lt 0
        let errors = errors + 8
        let offset = 0
      end
    else
      let offset = offset + 8
      let k = 0
      while k lt 8
        let errors = errors + (word[k] ne sent[offset + k])
        let compared_bits = compared_bits + 1
        if word[k] ne last[k]
          let t_from = rise[n - 1] + 1e-10
          meas tran t_change when v(q$half$&k)=0.9 cross=1 from=$&t_from
          if t_sample - t_change lt setup_min
            let setup_min = t_sample - t_change
          end
          if t_change - rise[n - 1] lt hold_min
            let hold_min = t_change - rise[n - 1]
          end
        end
        let k = k + 1
      end
    end
    let last = word
    let n = n + 1
  end
  let offsets[h] = offset
  let h = h + 1
end
let frame_skew = offsets[1] - offsets[0]
if frame_skew ne 0
  let errors = errors + 1
end

* first stage clock-to-q from the clock pin, s_0 holds the bit
let ck_first = 215p
meas tran t_s0_rise when v(xev.s_0)=0.9 rise=1 from=20n
meas tran t_s0_fall when v(xev.s_0)=0.9 fall=1 from=20n
let tcq_rise = t_s0_rise - (ck_first + floor((t_s0_rise - ck_first) / 625p) * 625p)
let tcq_fall = t_s0_fall - (ck_first + floor((t_s0_fall - ck_first) / 625p) * 625p)

* ck200 delay from the clock pin
let t_from = rise[2] - 3e-10
meas tran t_ck200 when v(ck200)=0.9 rise=1 from=$&t_from
let div_delay = t_ck200 - (ck_first + floor((t_ck200 - ck_first) / 625p) * 625p)

* supply current over four ck200 periods
let t_from = rise[2]
let t_to = rise[6]
meas tran i_div avg i(vdd_div) from=$&t_from to=$&t_to
meas tran i_even avg i(vdd_even) from=$&t_from to=$&t_to
meas tran i_odd avg i(vdd_odd) from=$&t_from to=$&t_to

let q_setup_ps = setup_min * 1e12
let q_hold_ps = hold_min * 1e12
let tcq_rise_ps = tcq_rise * 1e12
let tcq_fall_ps = tcq_fall * 1e12
let ck200_delay_ps = div_delay * 1e12
let i_div_ua = -i_div * 1e6
let i_deser_ua = -(i_even + i_odd) * 0.5e6
let i_total_ua = -(i_div + i_even + i_odd) * 1e6
echo "errors = $&errors"
echo "compared_bits = $&compared_bits"
echo "frame_skew_bits = $&frame_skew"
echo "q_setup_ps = $&q_setup_ps"
echo "q_hold_ps = $&q_hold_ps"
echo "tcq_rise_ps = $&tcq_rise_ps"
echo "tcq_fall_ps = $&tcq_fall_ps"
echo "ck200_delay_ps = $&ck200_delay_ps"
echo "i_div_ua = $&i_div_ua"
echo "i_deser_ua = $&i_deser_ua"
echo "i_total_ua = $&i_total_ua"
.endc
.end
