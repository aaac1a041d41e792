deser: first-stage set-up and hold at the pins, clock-to-q and pin capacitance
.include cells/deser.sp

vdd vdd 0 {vdd}

* 1.6 GHz clock, 30 ps edges, 50 Ohm, test edge at the fourth rise (2.09 ns)
.param tck = 2090p
vck ck_src 0 pulse(0 {vdd} 200p 30p 30p 282.5p 625p)
rck ck_src ck1600 50

* data through 50 Ohm with 30 ps edges. With hold = 0 the data steps from old to new
* toff before the test edge. With hold = 1 the new bit starts half a UI ahead and gives
* way to the old one toff after the edge. pol is the new bit.
.param toff = 200p
.param hold = 0
.param pol = 1
.param t_new = {hold ? tck - 312.5p : tck - toff}
.param t_old = {hold ? tck + toff : 10n}
vd d_src 0 pwl(0 {(1 - pol) * vdd} {t_new - 15p} {(1 - pol) * vdd} {t_new + 15p} {pol * vdd}
+ {t_old - 15p} {pol * vdd} {t_old + 15p} {(1 - pol) * vdd})
rd d_src d 50

* divided clocks held, the load path is not under test
xdut d ck1600 0 0 0 q_0 q_1 q_2 q_3 q_4 q_5 q_6 q_7 vdd 0 deser

.options klu
.control
* Values are kept in shell variables because each tran starts a new plot.
set tcq_worst = 0
set setup_worst = -1
set hold_worst = -1
foreach mode 0 1
  foreach polarity 1 0
    alterparam hold = $mode
    alterparam pol = $polarity
    alterparam toff = 312.5p
    reset
    tran 2p 2.6n
    meas tran vsup find v(vdd) at=1n
    set vsup = "$&vsup"
    if $polarity eq 1
      meas tran t_q when v(xdut.s_0)=0.9 rise=1 from=2.09n
    else
      meas tran t_q when v(xdut.s_0)=0.9 fall=1 from=2.09n
    end
    let tcq_ref = t_q - 2.09n
    set tcq_ref = "$&tcq_ref"
    if tcq_ref gt $tcq_worst
      set tcq_worst = "$&tcq_ref"
    end

    * pass means the new bit reached s_0 within 10 % of the clock-to-q above
    set good = 312.5p
    set bad = -312.5p
    let span = $good - $bad
    while span gt 1p
      let trial = ($good + $bad) / 2
      set trial = "$&trial"
      alterparam toff = $trial
      reset
      tran 2p 2.6n
      meas tran level find v(xdut.s_0) at=2.6n
      let late = 2.09n + 1.1 * $tcq_ref
      meas tran level_late find v(xdut.s_0) at=$&late
      if $polarity eq 1
        let pass = (level gt 0.5 * $vsup) & (level_late gt 0.5 * $vsup)
      else
        let pass = (level lt 0.5 * $vsup) & (level_late lt 0.5 * $vsup)
      end
      if pass
        set good = $trial
      else
        set bad = $trial
      end
      let span = $good - $bad
    end
    if $mode eq 0
      if $good gt $setup_worst
        set setup_worst = $good
      end
    else
      if $good gt $hold_worst
        set hold_worst = $good
      end
    end
  end
end

* charge into each pin over one rising edge
alterparam hold = 0
alterparam pol = 1
alterparam toff = 312.5p
reset
tran 2p 2.6n
meas tran q_ck integ i(vck) from=1.45n to=1.75n
meas tran q_d integ i(vd) from=1.74n to=2.04n
let c_ck1600_ff = -q_ck / $vsup * 1e15
let c_d_ff = -q_d / $vsup * 1e15

let tcq_ps = $tcq_worst * 1e12
let setup_ps = $setup_worst * 1e12
let hold_ps = $hold_worst * 1e12
let window_ps = setup_ps + hold_ps
let setup_margin_ps = 312.5 - setup_ps
let hold_margin_ps = 312.5 - hold_ps
echo "tcq_ps = $&tcq_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "window_ps = $&window_ps"
echo "setup_margin_ps = $&setup_margin_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "c_ck1600_ff = $&c_ck1600_ff"
echo "c_d_ff = $&c_d_ff"
.endc
.end
