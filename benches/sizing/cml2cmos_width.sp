cml2cmos input stage gain against pair width
.param wpair=4 cm=1.0
vdd vdd 0 {vdd}

* reference and tail as in the cell
xref_load vdd reference sky130_fd_pr__res_generic_po w=0.4 l=300
xref_diode reference reference 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail reference 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage with its shared shift resistor, driven differentially
vcm cm 0 {cm}
vin_p ip cm dc 0 ac 0.5
vin_n in cm dc 0 ac -0.5
xshift vdd load_top sky130_fd_pr__res_generic_po w=1 l=42.9
xload_p load_top stage_p sky130_fd_pr__res_generic_po w=0.5 l=23.0
xload_n load_top stage_n sky130_fd_pr__res_generic_po w=0.5 l=23.0
xin_p stage_n ip tail 0 sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.15 ad={0.29*wpair} as={0.29*wpair} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}
xin_n stage_p in tail 0 sky130_fd_pr__nfet_01v8_lvt w={wpair} l=0.15 ad={0.29*wpair} as={0.29*wpair} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}

* second pair as the load
xamp_p mirror stage_p tail_amp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_n amp_out stage_n tail_amp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmirror vdd mirror 0.75
vamp vdd amp_out 0.75
xtail_amp tail_amp reference 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let cm_top = v(vdd) - 0.2
set cms = ( 1.0 $&cm_top )
set names = ( cm1v0 cm_top )
set tags = ( cm1v0_w cm_top_w )
foreach k 1 2
  set name = $names[$k]
  set tag = $tags[$k]
  alterparam cm = $cms[$k]
  foreach width 2 4 6 8
    alterparam wpair = $width
    reset
    op
    let swing_v = 2 * (v(load_top) - v(stage_p))
    let cm_out_v = v(stage_p)
    if $width = 4
      echo "swing_v_$name = $&swing_v"
      echo "output_cm_v_$name = $&cm_out_v"
    end
    ac lin 1 100meg 100meg
    let gain = abs(v(stage_p) - v(stage_n))
    echo "gain_$tag$width = $&gain"
  end
end
.endc
.end
