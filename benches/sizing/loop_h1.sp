Speculative latch threshold with its DAC at h1 codes 16 and 31, latch tracking
.include cells/bias.sp
.include cells/latch_dac.sp
.include cells/cml_latch.sp
.include cells/cml_mux.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* input around the CTLE output common mode, 170 Ohm per side
vcmin cmin 0 1.375
vdiff diffp cmin 0
ediffn diffn cmin diffp cmin -1
rinp diffp inp 170
rinn diffn inn 170

* clock held in track, 0.6 Vppd on vck
vckp ckp vck 0.15
vckn ckn vck -0.15

* +h1 latch and its DAC, offset code zero, h1 code 16 to start
vh0 h0 0 0
vh1 h1 0 0
vh2 h2 0 0
vh3 h3 0 0
vh4 h4 0 {vdd}
xlatch inp inn ckp ckn qp qn vbn vdd 0 cml_latch
xdac qp qn qp qn ckp ckn 0 0 0 0 0 0 h0 h1 h2 h3 h4 vbn vdd 0 latch_dac

* mux data input as the next stage
vref ref 0 {vdd-0.2}
xmux qp qn ref ref vdd 0 yp yn vbn vdd 0 cml_mux

.control
foreach code 16 31
  if $code eq 31
    alter vh0 dc=$high
    alter vh1 dc=$high
    alter vh2 dc=$high
    alter vh3 dc=$high
  end
  dc vdiff -0.2 0.2 0.5m
  let high = v(vdd)[0]
  set high = "$&high"
  let out = v(qp) - v(qn)
  let in = 2 * (v(diffp) - v(cmin))
  meas dc vth find in when out=0
  let threshold_mv = vth * 1000
  echo "code{$code}_threshold_mv = $&threshold_mv"
end
.endc
.end
