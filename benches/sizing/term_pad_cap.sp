pad capacitance with the pad at the centre tap level
.include cells/pad_esd.sp

vdd vdd 0 {vdd}
vpad pad 0 dc {vdd*1.25/1.8} ac 1
xpad pad vdd 0 pad_esd

.control
set num_threads=1
op
let pad_dc_v = v(pad)
echo "pad_dc_v = $&pad_dc_v"

ac lin 1 1.6g 1.6g
let pad_cap_ff = imag(-i(vpad)) / (2 * pi * 1.6e9) * 1e15
echo "pad_cap_ff = $&pad_cap_ff"
.endc
.end
