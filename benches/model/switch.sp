Danvera model: a unit's switches over their gates' travel

* Copies of a unit's switches, as in the array's unit cell. The model's switch is a
* table over its gate's edge (danvera.model.bench reads the records): the gate drives
* at which a switch reaches 20 % and 80 % of its full conductance (10 mV across it)
* mark its ramp on the gate's edge in the timing deck; the conductance at the off rail
* comes from the gate sweep; a drain sweep over the supply at each of twelve gate
* drives gives the switch's curve; and the gate-drain capacitance over the travel,
* with the drain at either rail, gives the charge that the gate couples into the plate.
VDN ndrain 0 10m
VGN ngate 0 dc {vdd} ac 0
xn ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ the unit's nfet switch
VSP psource 0 {vdd}
VDP pdrain 0 {vdd-0.01}
VGP pgate 0 dc 0 ac 0
xp pdrain pgate psource psource sky130_fd_pr__pfet_01v8 w=22.32 l=0.15 nf=6 ad=3.2364 as=4.3152 pd=24.06 ps=32.08 $ the unit's pfet switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(psource)
let gn_switch_ms = -i(vdn)/0.01*1e3
let gp_switch_ms = i(vdp)/0.01*1e3
echo "gn_switch_ms = $&gn_switch_ms"
echo "gp_switch_ms = $&gp_switch_ms"
set top = "$&level"
set gn_full = "$&gn_switch_ms"
set gp_full = "$&gp_switch_ms"

* nfet gate from VSS to VDD: conductance rises
dc vgn 0 $top 2m
let g = -i(vdn)/0.01*1e3
meas dc n_gate20_v when g=$gn_full*0.2 rise=1
meas dc n_gate80_v when g=$gn_full*0.8 rise=1
echo "n_gate20_v = $&n_gate20_v"
echo "n_gate80_v = $&n_gate80_v"
let drive = v(ngate)
let share = g/$gn_full
wrdata switch_n_gate.dat drive share

* pfet gate from VSS to VDD: conductance falls
dc vgp 0 $top 2m
let g = i(vdp)/0.01*1e3
meas dc p_gate80_v when g=$gp_full*0.8 fall=1
meas dc p_gate20_v when g=$gp_full*0.2 fall=1
echo "p_gate20_v = $&p_gate20_v"
echo "p_gate80_v = $&p_gate80_v"
let drive = $top - v(pgate)
let share = g/$gp_full
wrdata switch_p_gate.dat drive share

* drains over 1.9 V at gate drives of 1 to 12 twelfths of VDD: the nfet's drain from
* VSS up, the pfet's from VDD down. 1.9 V spans the model's last break (1.8 V) at the
* 1.7 V corners too, as an off switch sees more than VDD across it
set span = 1.9
foreach step 1 2 3 4 5 6 7 8 9 10 11 12
  let drive = $top*$step/12
  let pfet_gate = $top - drive
  alter vgn dc = $&drive
  alter vgp dc = $&pfet_gate
  dc vdn 0 $span 5m
  let vds = v(ndrain)
  let current = -i(vdn)
  wrdata switch_n_{$step}.dat vds current
  let pfet_end = $top - $span
  dc vdp $top $&pfet_end -5m
  let vds = v(psource) - v(pdrain)
  let current = i(vdp)
  wrdata switch_p_{$step}.dat vds current
end

* Gate-drain capacitance at gate drives of 0 to 36 36ths of VDD, from the current that
* an AC gate drives into the drain's source: the drain at VSS and at VDD (across the
* nfet 0 and VDD, across the pfet VDD and 0)
alter vgn ac = 1
alter vgp ac = 1
echo "drive cn_low cp_low cn_high cp_high" > switch_coupling.dat
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  let drive = $top*$step/36
  let pfet_gate = $top - drive
  set row = "$&drive"
  alter vgn dc = $&drive
  alter vgp dc = $&pfet_gate
  alter vdn dc = 0
  alter vdp dc = 0
  ac lin 1 915e6 915e6
  let cn_low = imag(i(vdn))/(2*pi*915e6)
  let cp_low = imag(i(vdp))/(2*pi*915e6)
  set row = "$row $&cn_low $&cp_low"
  alter vdn dc = $top
  alter vdp dc = $top
  ac lin 1 915e6 915e6
  let cn_high = imag(i(vdn))/(2*pi*915e6)
  let cp_high = imag(i(vdp))/(2*pi*915e6)
  echo "$row $&cn_high $&cp_high" >> switch_coupling.dat
  destroy all
end
.endc
.end
