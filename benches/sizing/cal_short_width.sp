cal_short sizing: pmos fingers for 50 Ohm at 1.38 V
.param fingers=28

vdd vdd 0 {vdd}

* 10 mV across the gate around the CTLE output common mode
vhigh high 0 1.385
vlow low 0 1.375
vsense high a 0
xp a 0 low vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m={fingers} ad=1.45 as=1.45 pd=10.58 ps=10.58
xn a vdd low 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
foreach n 16 20 24 28 32
  alterparam fingers=$n
  reset
  op
  let ron = 0.01 / i(vsense)
  let width = 5 * $n
  echo "pmos_width_um = $&width  ron_ohm = $&ron"
  destroy all
end
.endc
.end
