Danvera model: switch gate timing and block power at code 63, and bit 2's timing at code 4

* The phase generator, the bit drivers and the array with its output network, as in
* the amplifier. The bench sets the gate voltages at which each switch reaches 20 %
* and 80 % of its full conductance, from the switch deck, and the fixture's supply
* resistance.
.include ip/danvera.spice
.param f0=915meg
.param edge=50p
.csparam f0={f0}
.csparam vdd={vdd}
.csparam n_gate20={n_gate20}
.csparam n_gate80={n_gate80}
.csparam p_gate20={p_gate20}
.csparam p_gate80={p_gate80}

* One supply through the whole-amplifier fixture's resistance, supply_ohm (the bench
* sets it from the fixture), so that the edges droop with the code as they do there;
* the phase generator, the drivers and the array draw through sense sources.
VSUP supply 0 {vdd}
RSUP supply common {supply_ohm}
VPG common pgvdd 0
VBD common bdvdd 0
VAR common arvdd 0

* carrier through 50 ohm, 50 % duty at mid-swing
VCLK carrier 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/f0-edge} {1/f0})
RCLK carrier clk 50

* code 63 through 50 ohm
VB0 code0 0 {vdd}
VB1 code1 0 {vdd}
VB2 code2 0 {vdd}
VB3 code3 0 {vdd}
VB4 code4 0 {vdd}
VB5 code5 0 {vdd}
RB0 code0 b0 50
RB1 code1 b1 50
RB2 code2 b2 50
RB3 code3 b3 50
RB4 code4 b4 50
RB5 code5 b5 50

.include benches/blocks.inc

* One unit's gate drive, which the array's supply carries along with its plates: the
* unit's two final inverters, as in its cell, driven by copies of bit 5's lines and
* loaded by the gates of the unit's switches (drains at their sources' rail) and by
* the unit's extracted PG and NG wiring, cpg_wire and cng_wire, which the bench sets.
VGD gdsupply 0 {vdd}
bgdpgi gdpgi 0 v=v(pgi5)
bgdngi gdngi 0 v=v(ngi5)
xgdpgp gdpg gdpgi gdsupply gdsupply sky130_fd_pr__pfet_01v8 w=10.935 l=0.15 nf=2 ad=1.5856 as=3.1712 pd=12.0 ps=23.99 $ the unit's PG inverter
xgdpgn gdpg gdpgi 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xgdngp gdng gdngi gdsupply gdsupply sky130_fd_pr__pfet_01v8 w=3.72 l=0.15 nf=1 ad=1.0788 as=1.0788 pd=8.02 ps=8.02 $ the unit's NG inverter
xgdngn gdng gdngi 0 0 sky130_fd_pr__nfet_01v8 w=1.53 l=0.15 nf=1 ad=0.4437 as=0.4437 pd=3.64 ps=3.64
xgdswp gdsupply gdpg gdsupply gdsupply sky130_fd_pr__pfet_01v8 w=22.32 l=0.15 nf=6 ad=3.2364 as=4.3152 pd=24.06 ps=32.08 $ the unit's pfet switch, gate only
xgdswn 0 gdng 0 0 sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ the unit's nfet switch, gate only
cgdpg gdpg 0 {cpg_wire}
cgdng gdng 0 {cng_wire}

* Probes: the gates of each bit's first unit, copied by B sources, whose names a
* control loop can build; every inner net that the deck reads is named here.
btpg0 tpg0 0 v=v(xarr.xb0_0.pg)
btng0 tng0 0 v=v(xarr.xb0_0.ng)
btpg1 tpg1 0 v=v(xarr.xb1_0.pg)
btng1 tng1 0 v=v(xarr.xb1_0.ng)
btpg2 tpg2 0 v=v(xarr.xb2_0.pg)
btng2 tng2 0 v=v(xarr.xb2_0.ng)
btpg3 tpg3 0 v=v(xarr.xb3_0.pg)
btng3 tng3 0 v=v(xarr.xb3_0.ng)
btpg4 tpg4 0 v=v(xarr.xb4_0.pg)
btng4 tng4 0 v=v(xarr.xb4_0.ng)
btpg5 tpg5 0 v=v(xarr.xb5_0.pg)
btng5 tng5 0 v=v(xarr.xb5_0.ng)

* On KLU the deck, then with a supply for each block, gave Sparse 1.3's 61 figures to
* six digits in 19 % less time (tt, extracted array; design notes, State-space model).
.options klu
.save v(pgvdd) v(bdvdd) i(vpg) i(vbd) i(vgd) v(gdsupply)
.save v(tpg0) v(tpg1) v(tpg2) v(tpg3) v(tpg4) v(tpg5) v(tng0) v(tng1) v(tng2) v(tng3) v(tng4) v(tng5)

.control
set num_threads=1
tran 2p 6.6n 0 5p
let period = 1/f0
let start = 4*period
echo "cycle_start_s = $&start"

* Each bit's gate crossings of the levels at which its switches reach 20 % and 80 %
* of full conductance, in one cycle from the pfets' turn-on after the carrier's
* fourth cycle starts. danvera.model.bench extrapolates the model's linear ramps to
* 0 and 100 % from them. A failed measure keeps its old value: each is set to -1
* first, which the bench refuses.
let p20 = p_gate20
let p80 = p_gate80
let n20 = n_gate20
let n80 = n_gate80
foreach bit 0 1 2 3 4 5
  let p_on20 = -1
  let p_on80 = -1
  let p_off80 = -1
  let p_off20 = -1
  let n_on20 = -1
  let n_on80 = -1
  let n_off80 = -1
  let n_off20 = -1
  meas tran p_on20 when v(tpg{$bit})=$&p20 fall=1 td=$&start
  meas tran p_on80 when v(tpg{$bit})=$&p80 fall=1 td=$&p_on20
  meas tran p_off80 when v(tpg{$bit})=$&p80 rise=1 td=$&p_on80
  meas tran p_off20 when v(tpg{$bit})=$&p20 rise=1 td=$&p_off80
  let middle = (p_on80 + p_off80)/2
  meas tran n_on20 when v(tng{$bit})=$&n20 rise=1 td=$&middle
  meas tran n_on80 when v(tng{$bit})=$&n80 rise=1 td=$&n_on20
  meas tran n_off80 when v(tng{$bit})=$&n80 fall=1 td=$&n_on80
  meas tran n_off20 when v(tng{$bit})=$&n20 fall=1 td=$&n_off80
  echo "p_on20_b{$bit}_s = $&p_on20"
  echo "p_on80_b{$bit}_s = $&p_on80"
  echo "p_off80_b{$bit}_s = $&p_off80"
  echo "p_off20_b{$bit}_s = $&p_off20"
  echo "n_on20_b{$bit}_s = $&n_on20"
  echo "n_on80_b{$bit}_s = $&n_on80"
  echo "n_off80_b{$bit}_s = $&n_off80"
  echo "n_off20_b{$bit}_s = $&n_off20"
end

* phase generator, bit drivers and the 63 units' gate drive, over two whole cycles
let stop = start + 2*period
let phasegen_power = v(pgvdd)*i(vpg)
let driver_power = v(bdvdd)*i(vbd)
let gate_power = -v(gdsupply)*i(vgd)
meas tran phasegen_avg avg phasegen_power from=$&start to=$&stop
meas tran driver_avg avg driver_power from=$&start to=$&stop
meas tran gate_avg avg gate_power from=$&start to=$&stop
let phasegen_mw = phasegen_avg*1e3
let bitdrv_mw = driver_avg*1e3
let gate_mw = 63*gate_avg*1e3
let driver_mw = bitdrv_mw + gate_mw
echo "phasegen_mw = $&phasegen_mw"
echo "bitdrv_mw = $&bitdrv_mw"
echo "gate_mw = $&gate_mw"
echo "driver_mw = $&driver_mw"

* The same blocks at code 4, bit 2 alone. Each edge comes earlier at low codes than
* at code 63 by several ps, mostly in UP and DNB, whose load from the drivers' NAND
* inputs grows with the selected bits (design notes, State-space model); the model
* moves every bit's edges in proportion to the selected units between the two runs.
set p20 = "$&p20"
set p80 = "$&p80"
set n20 = "$&n20"
set n80 = "$&n80"
set start = "$&start"
alter vb0 dc = 0
alter vb1 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
tran 2p 6.6n 0 5p
let p_on20 = -1
let p_on80 = -1
let p_off80 = -1
let p_off20 = -1
let n_on20 = -1
let n_on80 = -1
let n_off80 = -1
let n_off20 = -1
meas tran p_on20 when v(tpg2)=$p20 fall=1 td=$start
meas tran p_on80 when v(tpg2)=$p80 fall=1 td=$&p_on20
meas tran p_off80 when v(tpg2)=$p80 rise=1 td=$&p_on80
meas tran p_off20 when v(tpg2)=$p20 rise=1 td=$&p_off80
let middle = (p_on80 + p_off80)/2
meas tran n_on20 when v(tng2)=$n20 rise=1 td=$&middle
meas tran n_on80 when v(tng2)=$n80 rise=1 td=$&n_on20
meas tran n_off80 when v(tng2)=$n80 fall=1 td=$&n_on80
meas tran n_off20 when v(tng2)=$n20 fall=1 td=$&n_off80
echo "p_on20_low_s = $&p_on20"
echo "p_on80_low_s = $&p_on80"
echo "p_off80_low_s = $&p_off80"
echo "p_off20_low_s = $&p_off20"
echo "n_on20_low_s = $&n_on20"
echo "n_on80_low_s = $&n_on80"
echo "n_off80_low_s = $&n_off80"
echo "n_off20_low_s = $&n_off20"
.endc
.end
