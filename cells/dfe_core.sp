* One half of the loop-unrolled DFE
.subckt dfe_core inp inn ckp ckn selp seln dp dn l1p l1n l2p l2n vbn vdd vss

* speculative latches
* Clocks are swapped so that both hold while ckp > ckn.
xl1 inp inn ckn ckp l1p l1n vbn vdd vss cml_latch
xl2 inp inn ckn ckp l2p l2n vbn vdd vss cml_latch

* select
xmux l1p l1n l2p l2n selp seln mp mn vbn vdd vss cml_mux

* retiming
xret mp mn ckp ckn dp dn vbn vdd vss cml_latch

* wires
cw_inp inp vss 4f $ wire estimate
cw_inn inn vss 4f $ wire estimate
cw_ckp ckp vss 6f $ wire estimate
cw_ckn ckn vss 6f $ wire estimate
cw_l1p l1p vss 3f $ wire estimate
cw_l1n l1n vss 3f $ wire estimate
cw_l2p l2p vss 3f $ wire estimate
cw_l2n l2n vss 3f $ wire estimate
cw_mp mp vss 3f $ wire estimate
cw_mn mn vss 3f $ wire estimate
cw_dp dp vss 8f $ wire estimate
cw_dn dn vss 8f $ wire estimate
.ends dfe_core
