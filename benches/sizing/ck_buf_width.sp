ck_buf stage gain against pair width
.include cells/bias.sp

.param wpair=8
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vbn vcm vck vdd 0 bias

* receiver: 12 units into 1 kOhm, input at the 0.72 vdd centre tap
vrecv_cm recv_cm 0 {0.72*vdd}
vrecv_p recv_in_p recv_cm dc 0 ac 0.5
vrecv_n recv_in_n recv_cm dc 0 ac -0.5
xrecv_load_p vdd recv_p sky130_fd_pr__res_generic_po w=1 l=19.59
xrecv_load_n vdd recv_n sky130_fd_pr__res_generic_po w=1 l=19.59
xrecv_a recv_n recv_in_p recv_tail 0 sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.15 ad={0.29*wpair} as={0.29*wpair} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}
xrecv_b recv_p recv_in_n recv_tail 0 sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.15 ad={0.29*wpair} as={0.29*wpair} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}
xrecv_tail recv_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* driver: 36 units into 390 Ohm, input at the receiver output level
vdrive_cm drive_cm 0 {vdd-0.3}
vdrive_p drive_in_p drive_cm dc 0 ac 0.5
vdrive_n drive_in_n drive_cm dc 0 ac -0.5
xdrive_load_p vdd drive_p sky130_fd_pr__res_generic_po w=4 l=31.83
xdrive_load_n vdd drive_n sky130_fd_pr__res_generic_po w=4 l=31.83
xdrive_a drive_n drive_in_p drive_tail 0 sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.15 ad={0.29*wpair} as={0.29*wpair} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}
xdrive_b drive_p drive_in_n drive_tail 0 sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.15 ad={0.29*wpair} as={0.29*wpair} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}
xdrive_tail drive_tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=36 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
foreach width 4 6 8 12 16 24
  alterparam wpair = $width
  reset
  ac lin 1 1meg 1meg
  let recv = abs(v(recv_p) - v(recv_n))
  let drive = abs(v(drive_p) - v(drive_n))
  echo "receiver_gain_w$width = $&recv"
  echo "driver_gain_w$width = $&drive"
end
.endc
.end
