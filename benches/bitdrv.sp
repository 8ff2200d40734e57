Danvera bit driver bench

.include ip/danvera.spice
.param f0=915meg
.param edge=50p
.csparam f0={f0}
.csparam vdd={vdd}

* supplies through 0.1 ohm; the bit drivers have their own, for their power
VPG pgsupply 0 {vdd}
RPG pgsupply pgvdd 0.1
VBD bdsupply 0 {vdd}
RBD bdsupply bdvdd 0.1
VAR arsupply 0 {vdd}
RAR arsupply arvdd 0.1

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

xpg pgvdd 0 clk up dnb phasegen

* bit drivers, each path sized for its units and route
xbd0 bdvdd 0 b0 up dnb pgi0 ngi0 bitdrv wpgi={wpgi0} wngi={wngi0}
xbd1 bdvdd 0 b1 up dnb pgi1 ngi1 bitdrv wpgi={wpgi1} wngi={wngi1}
xbd2 bdvdd 0 b2 up dnb pgi2 ngi2 bitdrv wpgi={wpgi2} wngi={wngi2}
xbd3 bdvdd 0 b3 up dnb pgi3 ngi3 bitdrv wpgi={wpgi3} wngi={wngi3}
xbd4 bdvdd 0 b4 up dnb pgi4 ngi4 bitdrv wpgi={wpgi4} wngi={wngi4}
xbd5 bdvdd 0 b5 up dnb pgi5 ngi5 bitdrv wpgi={wpgi5} wngi={wngi5}

xarr arvdd 0 pgi0 pgi1 pgi2 pgi3 pgi4 pgi5 ngi0 ngi1 ngi2 ngi3 ngi4 ngi5 top array
xout top rfout 0 outnet
RLOAD rfout 0 50

* threshold copies of the unit's switches, drain to source at full supply, gates
* ramped slowly through the run over the corners' threshold range; the drain
* current is sensed, where only the small gate-drain charge adds to it
VTGN vtgate_n 0 pwl(0 0.3 6.6n 1.0)
VTDN vtdrain_n 0 {vdd}
xvtn vtdrain_n vtgate_n 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the unit's nfet switch
VTSP vtsource_p 0 {vdd}
VTGP vtgate_p 0 pwl(0 {vdd-0.3} 6.6n {vdd-1.1})
VTDP vtdrain_p 0 0
xvtp vtdrain_p vtgate_p vtsource_p vtsource_p sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 nf=6 ad=3.698 as=4.93 pd=27.24 ps=36.32 $ the unit's pfet switch

.save v(up) v(dnb) v(bdvdd) i(vbd) v(vtgate_n) v(vtgate_p) i(vtdn) i(vtdp)
.save v(xarr.xb0_0.pg) v(xarr.xb1_0.pg) v(xarr.xb2_0.pg) v(xarr.xb3_0.pg) v(xarr.xb4_0.pg) v(xarr.xb5_0.pg)
.save v(xarr.xb0_0.ng) v(xarr.xb1_0.ng) v(xarr.xb2_0.ng) v(xarr.xb3_0.ng) v(xarr.xb4_0.ng) v(xarr.xb5_0.ng)

* crowbar replicas, one switch pair per bit outside the array
* Each pair copies a unit's switches, with its gates following that unit's PG and NG
* and half the supply across each switch from a fixed middle node. While both gates
* are past their conduction thresholds, the smaller drain current is the overlap
* conduction. Outside that overlap the gates' ringing couples a few uA through the
* gate-drain capacitance, which is not crowbar and is left out. Sense sources stand
* in for device names, which the extracted array does not keep.
VCB cbsupply 0 {vdd}
VCBM cbmid 0 {vdd/2}
bcbpg0 cbpg0 0 v=v(xarr.xb0_0.pg)
bcbng0 cbng0 0 v=v(xarr.xb0_0.ng)
xcbp0 cbpdrain0 cbpg0 cbsupply cbsupply sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 nf=6 ad=3.698 as=4.93 pd=27.24 ps=36.32 $ the unit's pfet switch
VCBS0 cbpdrain0 cbmid 0
VCBD0 cbmid cbndrain0 0
xcbn0 cbndrain0 cbng0 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the unit's nfet switch
bcbpg1 cbpg1 0 v=v(xarr.xb1_0.pg)
bcbng1 cbng1 0 v=v(xarr.xb1_0.ng)
xcbp1 cbpdrain1 cbpg1 cbsupply cbsupply sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 nf=6 ad=3.698 as=4.93 pd=27.24 ps=36.32 $ the unit's pfet switch
VCBS1 cbpdrain1 cbmid 0
VCBD1 cbmid cbndrain1 0
xcbn1 cbndrain1 cbng1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the unit's nfet switch
bcbpg2 cbpg2 0 v=v(xarr.xb2_0.pg)
bcbng2 cbng2 0 v=v(xarr.xb2_0.ng)
xcbp2 cbpdrain2 cbpg2 cbsupply cbsupply sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 nf=6 ad=3.698 as=4.93 pd=27.24 ps=36.32 $ the unit's pfet switch
VCBS2 cbpdrain2 cbmid 0
VCBD2 cbmid cbndrain2 0
xcbn2 cbndrain2 cbng2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the unit's nfet switch
bcbpg3 cbpg3 0 v=v(xarr.xb3_0.pg)
bcbng3 cbng3 0 v=v(xarr.xb3_0.ng)
xcbp3 cbpdrain3 cbpg3 cbsupply cbsupply sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 nf=6 ad=3.698 as=4.93 pd=27.24 ps=36.32 $ the unit's pfet switch
VCBS3 cbpdrain3 cbmid 0
VCBD3 cbmid cbndrain3 0
xcbn3 cbndrain3 cbng3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the unit's nfet switch
bcbpg4 cbpg4 0 v=v(xarr.xb4_0.pg)
bcbng4 cbng4 0 v=v(xarr.xb4_0.ng)
xcbp4 cbpdrain4 cbpg4 cbsupply cbsupply sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 nf=6 ad=3.698 as=4.93 pd=27.24 ps=36.32 $ the unit's pfet switch
VCBS4 cbpdrain4 cbmid 0
VCBD4 cbmid cbndrain4 0
xcbn4 cbndrain4 cbng4 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the unit's nfet switch
bcbpg5 cbpg5 0 v=v(xarr.xb5_0.pg)
bcbng5 cbng5 0 v=v(xarr.xb5_0.ng)
xcbp5 cbpdrain5 cbpg5 cbsupply cbsupply sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 nf=6 ad=3.698 as=4.93 pd=27.24 ps=36.32 $ the unit's pfet switch
VCBS5 cbpdrain5 cbmid 0
VCBD5 cbmid cbndrain5 0
xcbn5 cbndrain5 cbng5 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the unit's nfet switch
.save i(var) i(vcbs0) i(vcbs1) i(vcbs2) i(vcbs3) i(vcbs4) i(vcbs5) i(vcbd0) i(vcbd1) i(vcbd2) i(vcbd3) i(vcbd4) i(vcbd5)

.control

tran 2p 6.6n 0 5p
let vhalf = vdd/2
let period = 1/f0

* Find the thresholds at 100 nA x W/L with the switch's full swing across it
* (3.2 uA in the nfet, 13.6 uA in the pfet). A DC sweep would solve the whole
* circuit at every step, which takes gmin stepping and most of an hour at ff_cold.
let idrain_n = -i(vtdn)
let idrain_p = i(vtdp)
meas tran vgate_n find v(vtgate_n) when idrain_n=3.2e-6
meas tran vgate_p find v(vtgate_p) when idrain_p=13.6e-6
let vtn_v = vgate_n
let vpth = vgate_p
let vtp_v = vdd - vgate_p
echo "vtn_v = $&vtn_v"
echo "vtp_v = $&vtp_v"

* Anchor one cycle after four: UP and DNB edges at mid-swing
let start = 4*period
meas tran t_up_rise when v(up)=$&vhalf rise=1 td=$&start
let early = t_up_rise - period/4
meas tran t_dnb_rise when v(dnb)=$&vhalf rise=1 td=$&early
meas tran t_up_fall when v(up)=$&vhalf fall=1 td=$&t_up_rise
meas tran t_dnb_fall when v(dnb)=$&vhalf fall=1 td=$&t_up_fall
let nonoverlap_du_ps = (t_up_rise - t_dnb_rise)*1e12
let nonoverlap_ud_ps = (t_dnb_fall - t_up_fall)*1e12
echo "nonoverlap_du_ps = $&nonoverlap_du_ps"
echo "nonoverlap_ud_ps = $&nonoverlap_ud_ps"

* Time each bit's gates: conduction thresholds and mid-swing
let dead_min = 1
let dead_max = -1
let spread = 0
let delay_max = -unitvec(4)
let delay_min = unitvec(4)
foreach bit 0 1 2 3 4 5
  unlet pg_fall pg_fall50 ng_fall ng_fall50 pg_rise pg_rise50 ng_rise ng_rise50
  meas tran pg_fall when v(xarr.xb{$bit}_0.pg)=$&vpth fall=1 td=$&t_up_rise
  meas tran pg_fall50 when v(xarr.xb{$bit}_0.pg)=$&vhalf fall=1 td=$&t_up_rise
  meas tran ng_fall when v(xarr.xb{$bit}_0.ng)=$&vtn_v fall=1 td=$&t_dnb_rise
  meas tran ng_fall50 when v(xarr.xb{$bit}_0.ng)=$&vhalf fall=1 td=$&t_dnb_rise
  meas tran pg_rise when v(xarr.xb{$bit}_0.pg)=$&vpth rise=1 td=$&t_up_fall
  meas tran pg_rise50 when v(xarr.xb{$bit}_0.pg)=$&vhalf rise=1 td=$&t_up_fall
  meas tran ng_rise when v(xarr.xb{$bit}_0.ng)=$&vtn_v rise=1 td=$&t_dnb_fall
  meas tran ng_rise50 when v(xarr.xb{$bit}_0.ng)=$&vhalf rise=1 td=$&t_dnb_fall
  let dead_ud = ng_rise - pg_rise
  let dead_du = pg_fall - ng_fall
  let dead50_ud = ng_rise50 - pg_rise50
  let dead50_du = pg_fall50 - ng_fall50
  * Delays: UP fall to PG rise, DNB fall to NG rise, UP rise to PG fall, DNB rise to NG fall
  let delay = vector(4)
  let delay[0] = pg_rise50 - t_up_fall
  let delay[1] = ng_rise50 - t_dnb_fall
  let delay[2] = pg_fall50 - t_up_rise
  let delay[3] = ng_fall50 - t_dnb_rise
  let delay_max = (delay gt delay_max)*delay + (delay le delay_max)*delay_max
  let delay_min = (delay lt delay_min)*delay + (delay ge delay_min)*delay_min
  let mismatch = vector(3)
  let mismatch[0] = abs(delay[0] - delay[1])
  let mismatch[1] = abs(delay[2] - delay[3])
  let mismatch[2] = spread
  let spread = vecmax(mismatch)
  let deads = vector(4)
  let deads[0] = dead_ud
  let deads[1] = dead_du
  let deads[2] = dead_min
  let deads[3] = dead_min
  let dead_min = vecmin(deads)
  let deads[2] = dead_max
  let deads[3] = dead_max
  let dead_max = vecmax(deads)
  let print_ud = dead_ud*1e12
  let print_du = dead_du*1e12
  let print_delay = delay*1e12
  echo "dead_ud_b{$bit}_ps = $&print_ud"
  echo "dead_du_b{$bit}_ps = $&print_du"
  echo "Bit $bit delays in ps, UP fall to PG, DNB fall to NG, UP rise to PG, DNB rise to NG: $&print_delay"
end

* Figures; dead time per edge is bit 5's
let dead_ud_ps = dead_ud*1e12
let dead_du_ps = dead_du*1e12
let dead50_ud_ps = dead50_ud*1e12
let dead50_du_ps = dead50_du*1e12
let dead_min_ps = dead_min*1e12
let dead_max_ps = dead_max*1e12
let skew_ps = vecmax(delay_max - delay_min)*1e12
let spread_ps = spread*1e12
echo "dead_ud_ps = $&dead_ud_ps"
echo "dead_du_ps = $&dead_du_ps"
echo "dead50_ud_ps = $&dead50_ud_ps"
echo "dead50_du_ps = $&dead50_du_ps"
echo "dead_min_ps = $&dead_min_ps"
echo "dead_max_ps = $&dead_max_ps"
echo "skew_ps = $&skew_ps"
echo "spread_ps = $&spread_ps"

* Crowbar: each bit's replica charge over one cycle, against one unit's share of the
* array's supply charge (all 63 units switch at code 63)
let stop = start + period
meas tran array_charge integ i(var) from=$&start to=$&stop
let unit_charge = -array_charge/63
let crowbar_pct = 0
foreach bit 0 1 2 3 4 5
  unlet replica_charge
  let pfet_current = i(vcbs{$bit})
  let nfet_current = i(vcbd{$bit})
  let both_on = (v(xarr.xb{$bit}_0.pg) lt vpth)*(v(xarr.xb{$bit}_0.ng) gt vtn_v)
  let smaller = (pfet_current lt nfet_current)*pfet_current + (pfet_current ge nfet_current)*nfet_current
  let through = both_on*(smaller gt 0)*smaller
  meas tran replica_charge integ through from=$&start to=$&stop
  let share = 100*replica_charge/unit_charge
  echo "crowbar_b{$bit}_pct = $&share"
  let shares = vector(2)
  let shares[0] = share
  let shares[1] = crowbar_pct
  let crowbar_pct = vecmax(shares)
end
echo "crowbar_pct = $&crowbar_pct"

* Driver power over two whole cycles
let stop2 = start + 2*period
let driver_power = -v(bdvdd)*i(vbd)
meas tran driver_power_avg avg driver_power from=$&start to=$&stop2
let driver_power_mw = driver_power_avg*1e3
echo "driver_power_mw = $&driver_power_mw"
.endc
.end
