Danvera model: a unit's switches, on-conductance and current against gate and drain voltage

* Copies of a unit's switches, as in the array's unit cell, with 10 mV across them.
* The model's switch conductance ramps linearly over a gate edge; the gate voltages
* at which a switch reaches 20 % and 80 % of its full conductance mark that ramp on
* the gate's edge in the timing deck. At full gate drive and at those two gate
* voltages the drain is then swept over the supply, and the records give the current
* limit at which the model's conductance saturates (danvera.model.bench).
VDN ndrain 0 10m
VGN ngate 0 {vdd}
xn ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ the unit's nfet switch
VSP psource 0 {vdd}
VDP pdrain 0 {vdd-0.01}
VGP pgate 0 0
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
set n_gate20 = "$&n_gate20_v"
set n_gate80 = "$&n_gate80_v"

* pfet gate from VSS to VDD: conductance falls
dc vgp 0 $top 2m
let g = i(vdp)/0.01*1e3
meas dc p_gate80_v when g=$gp_full*0.8 fall=1
meas dc p_gate20_v when g=$gp_full*0.2 fall=1
echo "p_gate20_v = $&p_gate20_v"
echo "p_gate80_v = $&p_gate80_v"
set p_gate20 = "$&p_gate20_v"
set p_gate80 = "$&p_gate80_v"

* nfet drain over the supply at full, 80 % and 20 % conductance
alter vgn dc = $top
dc vdn 0 $top 5m
let vds = v(ndrain)
let current = -i(vdn)
wrdata switch_n100.dat vds current
alter vgn dc = $n_gate80
dc vdn 0 $top 5m
let vds = v(ndrain)
let current = -i(vdn)
wrdata switch_n80.dat vds current
alter vgn dc = $n_gate20
dc vdn 0 $top 5m
let vds = v(ndrain)
let current = -i(vdn)
wrdata switch_n20.dat vds current

* pfet drain from VDD down to VSS, the same three gates
alter vgp dc = 0
dc vdp $top 0 -5m
let vds = v(psource) - v(pdrain)
let current = i(vdp)
wrdata switch_p100.dat vds current
alter vgp dc = $p_gate80
dc vdp $top 0 -5m
let vds = v(psource) - v(pdrain)
let current = i(vdp)
wrdata switch_p80.dat vds current
alter vgp dc = $p_gate20
dc vdp $top 0 -5m
let vds = v(psource) - v(pdrain)
let current = i(vdp)
wrdata switch_p20.dat vds current
.endc
.end
