termination leg resistance
.include cells/term.sp

vcm vcm 0 1.25
itest 0 inp 1m
xterm inp inn vcm term

.control
set num_threads=1
op
let leg_ohm = (v(inp) - v(vcm)) / 1m
echo "leg_ohm = $&leg_ohm"
.endc
.end
