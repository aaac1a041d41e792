latch_dac top h1 code against the latch tail, latch tracking on a static 0.9 Vppd clock
.include cells/bias.sp
.include cells/latch_dac.sp
.include cells/cml_latch.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* clock held tracking, about the least that ck_buf delivers
vckp ckp vck 0.45
vckn ckn vck -0.45

* latch at the CTLE output common mode, the DAC at h1 code 31 and offset 0
vdp dp 0 1.375
vdn dn 0 1.375
xlatch dp dn ckp ckn qp qn vbn vdd 0 cml_latch
vcode h1 0 {vdd}
xdac qp qn hp qn ckp ckn 0 0 0 0 0 0 h1 h1 h1 h1 h1 vbn vdd 0 latch_dac
vsense qp hp 0

.nodeset v(qp)=1.55 v(qn)=1.55

.control
op
let tail_ua = @m.xlatch.xtail.msky130_fd_pr__nfet_01v8[id] * 1e6
let full_ua = i(vsense) * 1e6
let share = full_ua / tail_ua
let latch_tail_vds = v(xlatch.tail)
let h1_tail_vds = v(xdac.th4)
echo "tail_ua = $&tail_ua"
echo "full_ua = $&full_ua"
echo "share = $&share"
echo "latch_tail_vds = $&latch_tail_vds"
echo "h1_tail_vds = $&h1_tail_vds"
.endc
.end
