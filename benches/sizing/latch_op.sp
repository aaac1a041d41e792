Headroom of cml_latch and cml_mux, VDS minus VDSAT of every tail and pair
.include cells/bias.sp
.include cells/cml_latch.sp
.include cells/cml_mux.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* latch with balanced input, clock at 0.6 Vppd on vck
vdp dp 0 1.375
vdn dn 0 1.375
vckp ckp vck 0.15
vckn ckn vck -0.15
xlatch dp dn ckp ckn qp qn vbn vdd 0 cml_latch
vlref lref 0 {vdd-0.2}
xload qp qn lref lref vdd 0 lyp lyn vbn vdd 0 cml_mux

* The hold runs start from a decided latch, the state it really holds.
.nodeset v(qp)=1.7 v(qn)=1.3

* mux with a selected, data and select at full swing from latch outputs
vap ap 0 {vdd}
van an 0 {vdd-0.4}
vbp bp 0 {vdd-0.4}
vbn2 bn 0 {vdd}
vsp sp 0 {vdd}
vsn sn 0 {vdd-0.4}
xmux ap an bp bn sp sn yp yn vbn vdd 0 cml_mux
xret yp yn ckp ckn rqp rqn vbn vdd 0 cml_latch

.control
* Lower pairs (clock and select) may run in triode. Every other device that carries
* current must be saturated with 50 mV to spare.
let worst = 1
foreach cm 1.375 1.6
  foreach state 1 2
    alter vdp dc=$cm
    alter vdn dc=$cm
    if $state eq 1
      alter vckp dc=0.15
      alter vckn dc=-0.15
      set phase = track
    else
      alter vckp dc=-0.15
      alter vckn dc=0.15
      set phase = hold
    end
    op
    echo "latch, input at $cm V, $phase: device, VDS - VDSAT (mV), current (uA)"
    let margin = 1000 * (@m.xlatch.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xlatch.xtail.msky130_fd_pr__nfet_01v8[vdsat])
    let current = 1e6 * @m.xlatch.xtail.msky130_fd_pr__nfet_01v8[id]
    let worst = min(worst, margin / 1000)
    echo "  xtail $&margin $&current checked"
    foreach device xcp xcn
      let margin = 1000 * (@m.xlatch.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlatch.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      let current = 1e6 * @m.xlatch.{$device}.msky130_fd_pr__nfet_01v8_lvt[id]
      echo "  $device $&margin $&current lower pair"
    end
    foreach device xsp xsn xhp xhn
      let margin = 1000 * (@m.xlatch.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlatch.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      let current = 1e6 * @m.xlatch.{$device}.msky130_fd_pr__nfet_01v8_lvt[id]
      if current gt 50
        let worst = min(worst, margin / 1000)
        echo "  $device $&margin $&current checked"
      else
        echo "  $device $&margin $&current off"
      end
    end
  end
end

op
echo "mux, a selected: device, VDS - VDSAT (mV), current (uA)"
let margin = 1000 * (@m.xmux.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xmux.xtail.msky130_fd_pr__nfet_01v8[vdsat])
let current = 1e6 * @m.xmux.xtail.msky130_fd_pr__nfet_01v8[id]
let worst = min(worst, margin / 1000)
echo "  xtail $&margin $&current checked"
foreach device xisp xisn
  let margin = 1000 * (@m.xmux.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xmux.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let current = 1e6 * @m.xmux.{$device}.msky130_fd_pr__nfet_01v8[id]
  let worst = min(worst, margin / 1000)
  echo "  $device $&margin $&current checked"
end
foreach device xsa xsb
  let margin = 1000 * (@m.xmux.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmux.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let current = 1e6 * @m.xmux.{$device}.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "  $device $&margin $&current lower pair"
end
foreach device xap xan xbp xbn
  let margin = 1000 * (@m.xmux.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmux.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let current = 1e6 * @m.xmux.{$device}.msky130_fd_pr__nfet_01v8_lvt[id]
  if current gt 50
    let worst = min(worst, margin / 1000)
    echo "  $device $&margin $&current checked"
  else
    echo "  $device $&margin $&current off"
  end
end
let worst_margin_mv = 1000 * worst
echo "worst_margin_mv = $&worst_margin_mv"
.endc
.end
