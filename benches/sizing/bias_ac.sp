bias output impedance of vbn, vcm and vck at 1.6 GHz
.include cells/bias.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* lane load on vbn, 250 unit tails and about 0.5 mm of route
vtails tails 0 0.5
xtails tails vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=250 ad=1.45 as=1.45 pd=10.58 ps=10.58
croute vbn 0 100f

* test currents, one at a time
itestbn 0 vbn dc 0 ac 0
itestcm 0 vcm dc 0 ac 0
itestck 0 vck dc 0 ac 0

.control
set num_threads=1

alter @itestbn[acmag] = 1
ac lin 1 1.6g 1.6g
let zvbn_ohm = mag(v(vbn))
echo "zvbn_ohm = $&zvbn_ohm"

alter @itestbn[acmag] = 0
alter @itestcm[acmag] = 1
ac lin 1 1.6g 1.6g
let zvcm_ohm = mag(v(vcm))
echo "zvcm_ohm = $&zvcm_ohm"

alter @itestcm[acmag] = 0
alter @itestck[acmag] = 1
ac lin 1 1.6g 1.6g
let zvck_ohm = mag(v(vck))
echo "zvck_ohm = $&zvck_ohm"

.endc
.end
