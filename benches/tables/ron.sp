Switch on-resistance and gate capacitance
.include kit.spice

.param width = 1

* nfet, source and bulk on ground
vgn gn 0 dc 1.8 ac 1
vdn dn 0 dc 0.01
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15 nf=1
+ ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}

* pfet, source and bulk on the 1.8 V supply
vsp sp 0 dc 1.8
vgp gp 0 dc 0 ac 1
vdp dp 0 dc 1.79
xp dp gp sp sp sky130_fd_pr__pfet_01v8 w={width} l=0.15 nf=1
+ ad={0.29*width} as={0.29*width} pd={2*(width+0.29)} ps={2*(width+0.29)}

.control
set num_threads=1
echo "w_um,ron_n_ohm,ron_p_ohm,ron_n_ohm_um,ron_p_ohm_um,cg_on_n_ff_per_um,cg_on_p_ff_per_um,cg_off_n_ff_per_um,cg_off_p_ff_per_um" > ron.csv

foreach w 1 2 3 4 5 5.5 6 8 12 16 20 24 28 32
  alterparam width = $w
  reset

* on-resistance at 10 mV across the switch
  alter vgn dc = 1.8
  alter vgp dc = 0
  op
  let ron_n = 0.01 / abs(i(vdn))
  let ron_p = 0.01 / abs(i(vdp))
  let ron_n_um = ron_n * $w
  let ron_p_um = ron_p * $w
  set row = "$w,$&ron_n,$&ron_p,$&ron_n_um,$&ron_p_um"

* gate capacitance of the switch on, at the carrier frequency
  ac lin 1 915e6 915e6
  let cg_on_n = abs(imag(i(vgn))) * 1e15 / (2 * pi * 915e6) / $w
  let cg_on_p = abs(imag(i(vgp))) * 1e15 / (2 * pi * 915e6) / $w
  set row = "$row,$&cg_on_n,$&cg_on_p"

* gate capacitance of the switch off
  alter vgn dc = 0
  alter vgp dc = 1.8
  ac lin 1 915e6 915e6
  let cg_off_n = abs(imag(i(vgn))) * 1e15 / (2 * pi * 915e6) / $w
  let cg_off_p = abs(imag(i(vgp))) * 1e15 / (2 * pi * 915e6) / $w

  echo "$row,$&cg_off_n,$&cg_off_p" >> ron.csv
  destroy all
end
.endc
.end
