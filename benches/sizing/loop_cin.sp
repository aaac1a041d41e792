Input capacitance of a dfe_core data input and of a latch clock input at 1.6 GHz
.include cells/bias.sp
.include cells/latch_dac.sp
.include cells/cml_latch.sp
.include cells/cml_mux.sp
.include cells/dfe_core.sp

vdd vdd 0 {vdd}

* bias
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* core data input at the CTLE common mode, driven differentially
vip inp 0 dc 1.375 ac 0.5
vin inn 0 dc 1.375 ac -0.5

* core clock held on vck, 0.6 Vppd, with an AC test signal
vckp ckp vck dc 0.15 ac 0
vckn ckn vck dc -0.15 ac 0

* select from a fixed level
vselp selp 0 {vdd}
vseln seln 0 {vdd-0.4}

xcore inp inn ckp ckn selp seln dp dn l1p l1n l2p l2n vbn vdd 0 dfe_core

* the lane's DACs on both speculative latches, codes at zero
xdac1 l1p l1n l1p l1n ckn ckp 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 latch_dac
xdac2 l2p l2n l2n l2p ckn ckp 0 0 0 0 0 0 0 0 0 0 0 vbn vdd 0 latch_dac

* a single latch for its own clock input, loaded like a speculative latch
vlp lp 0 1.375
vln ln 0 1.375
vlckp lckp vck dc 0.15 ac 0
vlckn lckn vck dc -0.15 ac 0
xlatch lp ln lckp lckn lqp lqn vbn vdd 0 cml_latch
vlref lref 0 {vdd-0.2}
xlmux lqp lqn lref lref vdd 0 lyp lyn vbn vdd 0 cml_mux

.control
* The core's speculative latches hold while its ckp > ckn, so both clock states are run.
foreach state 1 2
  if $state eq 1
    alter vckp dc=0.15
    alter vckn dc=-0.15
    alter vlckp dc=0.15
    alter vlckn dc=-0.15
    set name = core_ckp_high
  else
    alter vckp dc=-0.15
    alter vckn dc=0.15
    alter vlckp dc=-0.15
    alter vlckn dc=0.15
    set name = core_ckp_low
  end
  alter vip ac=0.5
  alter vin ac=-0.5
  alter vlckp ac=0
  alter vlckn ac=0
  ac lin 1 1.6e9 1.6e9
  let cdata = 1e15 * imag(-i(vip) / v(inp)) / (2 * pi * 1.6e9)
  echo {$name}_data_cin_ff = $&cdata
  alter vip ac=0
  alter vin ac=0
  alter vlckp ac=0.5
  alter vlckn ac=-0.5
  ac lin 1 1.6e9 1.6e9
  let cclock = 1e15 * imag(-i(vlckp) / v(lckp)) / (2 * pi * 1.6e9)
  echo {$name}_latch_clock_cin_ff = $&cclock
end
.endc
.end
