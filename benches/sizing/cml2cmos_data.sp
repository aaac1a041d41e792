cml2cmos data input, 1010 then PRBS7 at 1.6 Gb/s
.include cells/cml2cmos.sp

* Gear: trapezoidal integration stops on a data edge at ff with "timestep too small"
.option method=gear

.param cm={vdd-0.2} amp=0.2
vdd vdd 0 {vdd}
vdd_c vdd_c 0 {vdd}

* retiming latch output, 0.8 Vppd through its 500 Ohm loads
vdata_p src_p 0 pwl(
+ 0p {cm} 15p {cm+amp} 610p {cm+amp} 640p {cm-amp} 1235p {cm-amp} 1265p {cm+amp}
+ 1860p {cm+amp} 1890p {cm-amp} 2485p {cm-amp} 2515p {cm+amp} 3110p {cm+amp} 3140p {cm-amp}
+ 3735p {cm-amp} 3765p {cm+amp} 4360p {cm+amp} 4390p {cm-amp} 4985p {cm-amp} 5015p {cm+amp}
+ 9360p {cm+amp} 9390p {cm-amp} 13110p {cm-amp} 13140p {cm+amp} 13735p {cm+amp} 13765p {cm-amp}
+ 16860p {cm-amp} 16890p {cm+amp} 18110p {cm+amp} 18140p {cm-amp} 20610p {cm-amp} 20640p {cm+amp}
+ 21235p {cm+amp} 21265p {cm-amp} 21860p {cm-amp} 21890p {cm+amp} 22485p {cm+amp} 22515p {cm-amp}
+ 24360p {cm-amp} 24390p {cm+amp} 26860p {cm+amp} 26890p {cm-amp} 28110p {cm-amp} 28140p {cm+amp}
+ 28735p {cm+amp} 28765p {cm-amp} 30610p {cm-amp} 30640p {cm+amp} 31235p {cm+amp} 31265p {cm-amp}
+ 31860p {cm-amp} 31890p {cm+amp} 33110p {cm+amp} 33140p {cm-amp} 34360p {cm-amp} 34390p {cm+amp}
+ 36235p {cm+amp} 36265p {cm-amp} 36860p {cm-amp} 36890p {cm+amp} 37485p {cm+amp} 37515p {cm-amp}
+ 38110p {cm-amp} 38140p {cm+amp} 38735p {cm+amp} 38765p {cm-amp} 39985p {cm-amp} 40015p {cm+amp}
+ 43110p {cm+amp} 43140p {cm-amp} 43735p {cm-amp} 43765p {cm+amp} 44360p {cm+amp} 44390p {cm-amp}
+ 46860p {cm-amp} 46890p {cm+amp} 48735p {cm+amp} 48765p {cm-amp} 50610p {cm-amp} 50640p {cm+amp}
+ 51235p {cm+amp} 51265p {cm-amp} 52485p {cm-amp} 52515p {cm+amp} 53110p {cm+amp} 53140p {cm-amp}
+ 54360p {cm-amp} 54390p {cm+amp} 55610p {cm+amp} 55640p {cm-amp} 56235p {cm-amp} 56265p {cm+amp}
+ 57485p {cm+amp} 57515p {cm-amp} 58110p {cm-amp} 58140p {cm+amp} 58735p {cm+amp} 58765p {cm-amp}
+ 59360p {cm-amp} 59390p {cm+amp} 60610p {cm+amp} 60640p {cm-amp} 61235p {cm-amp} 61265p {cm+amp}
+ 63735p {cm+amp} 63765p {cm-amp} 64360p {cm-amp} 64390p {cm+amp} 65610p {cm+amp} 65640p {cm-amp}
+ 67485p {cm-amp} 67515p {cm+amp} 68735p {cm+amp} 68765p {cm-amp} 69360p {cm-amp} 69390p {cm+amp}
+ 69985p {cm+amp} 70015p {cm-amp} 71235p {cm-amp} 71265p {cm+amp} 71860p {cm+amp} 71890p {cm-amp}
+ 72485p {cm-amp} 72515p {cm+amp} 74360p {cm+amp} 74390p {cm-amp} 74985p {cm-amp} 75015p {cm+amp}
+ 76860p {cm+amp} 76890p {cm-amp} 78110p {cm-amp} 78140p {cm+amp} 79360p {cm+amp} 79390p {cm-amp}
+ 80610p {cm-amp} 80640p {cm+amp} 81235p {cm+amp} 81265p {cm-amp} 81860p {cm-amp} 81890p {cm+amp}
+ 82485p {cm+amp} 82515p {cm-amp} 83110p {cm-amp} 83140p {cm+amp} 83735p {cm+amp} 83765p {cm-amp}
+ 84375p {cm-amp})
vdata_n src_n 0 pwl(
+ 0p {cm} 15p {cm-amp} 610p {cm-amp} 640p {cm+amp} 1235p {cm+amp} 1265p {cm-amp}
+ 1860p {cm-amp} 1890p {cm+amp} 2485p {cm+amp} 2515p {cm-amp} 3110p {cm-amp} 3140p {cm+amp}
+ 3735p {cm+amp} 3765p {cm-amp} 4360p {cm-amp} 4390p {cm+amp} 4985p {cm+amp} 5015p {cm-amp}
+ 9360p {cm-amp} 9390p {cm+amp} 13110p {cm+amp} 13140p {cm-amp} 13735p {cm-amp} 13765p {cm+amp}
+ 16860p {cm+amp} 16890p {cm-amp} 18110p {cm-amp} 18140p {cm+amp} 20610p {cm+amp} 20640p {cm-amp}
+ 21235p {cm-amp} 21265p {cm+amp} 21860p {cm+amp} 21890p {cm-amp} 22485p {cm-amp} 22515p {cm+amp}
+ 24360p {cm+amp} 24390p {cm-amp} 26860p {cm-amp} 26890p {cm+amp} 28110p {cm+amp} 28140p {cm-amp}
+ 28735p {cm-amp} 28765p {cm+amp} 30610p {cm+amp} 30640p {cm-amp} 31235p {cm-amp} 31265p {cm+amp}
+ 31860p {cm+amp} 31890p {cm-amp} 33110p {cm-amp} 33140p {cm+amp} 34360p {cm+amp} 34390p {cm-amp}
+ 36235p {cm-amp} 36265p {cm+amp} 36860p {cm+amp} 36890p {cm-amp} 37485p {cm-amp} 37515p {cm+amp}
+ 38110p {cm+amp} 38140p {cm-amp} 38735p {cm-amp} 38765p {cm+amp} 39985p {cm+amp} 40015p {cm-amp}
+ 43110p {cm-amp} 43140p {cm+amp} 43735p {cm+amp} 43765p {cm-amp} 44360p {cm-amp} 44390p {cm+amp}
+ 46860p {cm+amp} 46890p {cm-amp} 48735p {cm-amp} 48765p {cm+amp} 50610p {cm+amp} 50640p {cm-amp}
+ 51235p {cm-amp} 51265p {cm+amp} 52485p {cm+amp} 52515p {cm-amp} 53110p {cm-amp} 53140p {cm+amp}
+ 54360p {cm+amp} 54390p {cm-amp} 55610p {cm-amp} 55640p {cm+amp} 56235p {cm+amp} 56265p {cm-amp}
+ 57485p {cm-amp} 57515p {cm+amp} 58110p {cm+amp} 58140p {cm-amp} 58735p {cm-amp} 58765p {cm+amp}
+ 59360p {cm+amp} 59390p {cm-amp} 60610p {cm-amp} 60640p {cm+amp} 61235p {cm+amp} 61265p {cm-amp}
+ 63735p {cm-amp} 63765p {cm+amp} 64360p {cm+amp} 64390p {cm-amp} 65610p {cm-amp} 65640p {cm+amp}
+ 67485p {cm+amp} 67515p {cm-amp} 68735p {cm-amp} 68765p {cm+amp} 69360p {cm+amp} 69390p {cm-amp}
+ 69985p {cm-amp} 70015p {cm+amp} 71235p {cm+amp} 71265p {cm-amp} 71860p {cm-amp} 71890p {cm+amp}
+ 72485p {cm+amp} 72515p {cm-amp} 74360p {cm-amp} 74390p {cm+amp} 74985p {cm+amp} 75015p {cm-amp}
+ 76860p {cm-amp} 76890p {cm+amp} 78110p {cm+amp} 78140p {cm-amp} 79360p {cm-amp} 79390p {cm+amp}
+ 80610p {cm+amp} 80640p {cm-amp} 81235p {cm-amp} 81265p {cm+amp} 81860p {cm+amp} 81890p {cm-amp}
+ 82485p {cm-amp} 82515p {cm+amp} 83110p {cm+amp} 83140p {cm-amp} 83735p {cm-amp} 83765p {cm+amp}
+ 84375p {cm+amp})
rsrc_p src_p ip 500
rsrc_n src_n in 500

xc2c ip in out vdd_c 0 cml2cmos

* deserialiser data pin
xpin_n pin out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpin_p pin out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.control
set num_threads=1
tran 2p 84.4n

let data = v(ip) - v(in)
let cmos = v(out) - v(vdd) / 2

* delay of every edge, from the input crossing to the output at vdd/2
let rise_sum = 0
let fall_sum = 0
let rises = 0
let falls = 0
let delay_min = 1
let delay_max = 0
let edges = vector(72)
let j = 1
while j <= 71
  let t_in = -1
  let t_out = -1
  meas tran t_in when data=0 cross=$&j td=400p
  meas tran t_out when cmos=0 cross=1 td=$&t_in
  if t_in < 0 or t_out < 0
    echo "edge $&j missing"
    quit 1
  end
  let delay = t_out - t_in
  let edges[$&j] = t_out
  if j >= 8
    if delay < delay_min
      let delay_min = delay
    end
    if delay > delay_max
      let delay_max = delay
    end
    if floor(j / 2) * 2 = j
      let rise_sum = rise_sum + delay
      let rises = rises + 1
    else
      let fall_sum = fall_sum + delay
      let falls = falls + 1
    end
  end
  let j = j + 1
end
let data_delay_rise_ps = rise_sum / rises * 1e12
let data_delay_fall_ps = fall_sum / falls * 1e12
let data_delay_spread_ps = (delay_max - delay_min) * 1e12
echo "data_delay_rise_ps = $&data_delay_rise_ps"
echo "data_delay_fall_ps = $&data_delay_fall_ps"
echo "data_delay_spread_ps = $&data_delay_spread_ps"

* duty cycle on the 1010 preamble
let data_duty_pct = (edges[5] - edges[4]) / (edges[6] - edges[4]) * 100
echo "data_duty_pct = $&data_duty_pct"

meas tran i_avg avg i(vdd_c) from=5n to=84n
let supply_ua = -i_avg * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
