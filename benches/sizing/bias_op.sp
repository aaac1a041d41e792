bias operating point with the lane load on vbn
.include cells/bias.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* lane load on vbn, 250 unit tails and about 0.5 mm of route
vtails tails 0 0.5
xtails tails vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=250 ad=1.45 as=1.45 pd=10.58 ps=10.58
croute vbn 0 100f

* unit tail probe at the replica drain level
vunit unit 0 0.5
xunit unit vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* unit tails at other drain levels
vlow low 0 0.3
xlow low vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
vhigh high 0 0.8
xhigh high vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reference poly resistor
iprobe 0 rtop 100u
xrref rtop 0 sky130_fd_pr__res_generic_po w=1 l=10

.control
set num_threads=1
op

let iu_ua = -i(vunit) * 1e6
let rref_ohm = v(rtop) / 100u
let iu_vds03_ua = -i(vlow) * 1e6
let iu_vds08_ua = -i(vhigh) * 1e6
let iu_rref_mv = iu_ua * rref_ohm * 1e-3
let vbn = v(vbn)
let vcm = v(vcm)
let vck = v(vck)
let iu_rref_per_vdd = iu_rref_mv / v(vdd)
let tails_cgg_pf = @m.xtails.msky130_fd_pr__nfet_01v8[cgg] * 1e12
let isupply_ua = -i(vdd) * 1e6
echo "iu_ua = $&iu_ua"
echo "iu_vds03_ua = $&iu_vds03_ua"
echo "iu_vds08_ua = $&iu_vds08_ua"
echo "rref_ohm = $&rref_ohm"
echo "iu_rref_mv = $&iu_rref_mv"
echo "vbn = $&vbn"
echo "vcm = $&vcm"
echo "vck = $&vck"
echo "iu_rref_per_vdd = $&iu_rref_per_vdd"
echo "tails_cgg_pf = $&tails_cgg_pf"

* supply current, 100 uA reference included
echo "isupply_ua = $&isupply_ua"

* saturation margins
let margin_refdiode = abs(@m.xbias.xrefdiode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xrefdiode.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_refdiode = $&margin_refdiode"
let margin_sink = abs(@m.xbias.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xsink.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_sink = $&margin_sink"
let margin_pdiode = abs(@m.xbias.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xpdiode.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_pdiode = $&margin_pdiode"
let margin_tail = abs(@m.xbias.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_tail = $&margin_tail"
let margin_inrep = abs(@m.xbias.xinrep.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xinrep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_inrep = $&margin_inrep"
let margin_inref = abs(@m.xbias.xinref.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xinref.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "margin_inref = $&margin_inref"
let margin_loaddiode = abs(@m.xbias.xloaddiode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xloaddiode.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_loaddiode = $&margin_loaddiode"
let margin_loadout = abs(@m.xbias.xloadout.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xloadout.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_loadout = $&margin_loadout"
let margin_rep = abs(@m.xbias.xrep.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xrep.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_rep = $&margin_rep"
.endc
.end
