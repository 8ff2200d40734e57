Danvera phase generator bench

.include ip/danvera.spice
.param f0=915meg
.param edge=50p
.csparam f0={f0}
.csparam vdd={vdd}

* phase generator supply through 0.1 ohm, powered up with the carrier running
VPG pgsupply 0 pulse(0 {vdd} 0 1n 1n 1 2)
RPG pgsupply pgvdd 0.1

* bit driver supply, kept apart so that the power figure is the phase generator's
VBD bdsupply 0 pulse(0 {vdd} 0 1n 1n 1 2)
RBD bdsupply bdvdd 0.1

* carrier through 50 ohm, 50 % duty at mid-swing
VCLK carrier 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/f0-edge} {1/f0})
RCLK carrier clk 50

* every bit selected, through 50 ohm
VB code 0 pulse(0 {vdd} 0 1n 1n 1 2)
RB code b 50

xdut pgvdd 0 clk up dnb phasegen
xpgroute up dnb 0 phaseroute

* the six bit drivers as at the top level; their outputs only load themselves
xbd bdvdd 0 b b b b b b up dnb pgi0 pgi1 pgi2 pgi3 pgi4 pgi5 ngi0 ngi1 ngi2 ngi3 ngi4 ngi5 drivers

* ten cycles: power-up and settling, then two whole cycles measured
.control
save clk up dnb pgsupply vpg#branch vclk#branch
let period = 1 / f0
let stop = 10 * period
tran 1p $&stop 0 2p
let tr = 8 * period
let tf = 8.5 * period
let t1 = 8 * period
let t2 = 10 * period
let half = vdd / 2
let low = 0.1 * vdd
let high = 0.9 * vdd
let failed = 0
let nonoverlap_fall = -1e9
let nonoverlap_rise = -1e9
let clk_up_fall = -1e9
let clk_up_rise = -1e9
let up_edge = -1e9
let ppg = -1e9
let t_up_rise = -1e9
let t_up_fall = -1e9
let t_dnb_fall = -1e9
let t_dnb_rise = -1e9
meas tran nonoverlap_fall trig v(up) val=$&half fall=1 td=$&tf targ v(dnb) val=$&half fall=1 td=$&tf
meas tran nonoverlap_rise trig v(dnb) val=$&half rise=1 td=$&tr targ v(up) val=$&half rise=1 td=$&tr
meas tran clk_up_fall trig v(clk) val=$&half fall=1 td=$&tf targ v(up) val=$&half fall=1 td=$&tf
meas tran clk_up_rise trig v(clk) val=$&half rise=1 td=$&tr targ v(up) val=$&half rise=1 td=$&tr
meas tran up_edge trig v(up) val=$&high fall=1 td=$&tf targ v(up) val=$&low fall=1 td=$&tf
* Conduction phases at mid-swing: UP high from its rise after 8 T, and the DNB low
* that meets it, from DNB's fall nearest UP's fall (found from a quarter period before)
meas tran t_up_rise when v(up)=$&half rise=1 td=$&tr
meas tran t_up_fall when v(up)=$&half fall=1 td=$&t_up_rise
let dnb_from = t_up_fall - period / 4
meas tran t_dnb_fall when v(dnb)=$&half fall=1 td=$&dnb_from
meas tran t_dnb_rise when v(dnb)=$&half rise=1 td=$&t_dnb_fall
let pinst = -v(pgsupply) * i(vpg)
meas tran ppg avg pinst from=$&t1 to=$&t2
* CLK's load: the charge that the carrier source delivers over CLK's high half, over VDD
let qclk = -1e9
let iclk = -i(vclk)
let th = t1 + 0.5 * period
meas tran qclk integ iclk from=$&t1 to=$&th
if nonoverlap_fall < -1e8
  let failed = 1
end
if nonoverlap_rise < -1e8
  let failed = 1
end
if clk_up_fall < -1e8
  let failed = 1
end
if clk_up_rise < -1e8
  let failed = 1
end
if up_edge < -1e8
  let failed = 1
end
if ppg < -1e8
  let failed = 1
end
if qclk < -1e8
  let failed = 1
end
if t_up_rise < -1e8
  let failed = 1
end
if t_up_fall < -1e8
  let failed = 1
end
if t_dnb_fall < -1e8
  let failed = 1
end
if t_dnb_rise < -1e8
  let failed = 1
end
if failed > 0
  echo "phasegen: a measure failed, no figures"
  quit 1
end
let nonoverlap_fall_ps = nonoverlap_fall * 1e12
let nonoverlap_rise_ps = nonoverlap_rise * 1e12
let clk_up_fall_ps = clk_up_fall * 1e12
let clk_up_rise_ps = clk_up_rise * 1e12
let up_edge_ps = up_edge * 1e12
let power_mw = ppg * 1e3
echo "nonoverlap_fall_ps = $&nonoverlap_fall_ps"
echo "nonoverlap_rise_ps = $&nonoverlap_rise_ps"
echo "clk_up_fall_ps = $&clk_up_fall_ps"
echo "clk_up_rise_ps = $&clk_up_rise_ps"
echo "up_edge_ps = $&up_edge_ps"
echo "power_mw = $&power_mw"
let clk_pin_ff = qclk / vdd * 1e15
echo "clk_pin_ff = $&clk_pin_ff"

* Duty: the pull-up phase (UP high) against the pull-down phase (DNB low)
let up_high_ps = (t_up_fall - t_up_rise) * 1e12
let dnb_low_ps = (t_dnb_rise - t_dnb_fall) * 1e12
let duty_signed_ps = up_high_ps - dnb_low_ps
let duty_error_ps = abs(duty_signed_ps)
echo "up_high_ps = $&up_high_ps"
echo "dnb_low_ps = $&dnb_low_ps"
echo "duty_signed_ps = $&duty_signed_ps"
echo "duty_error_ps = $&duty_error_ps"

* Code window at the pins from CLK's falling edge, 10 ps inside UP's edges
let overlaps = vector(2)
let overlaps[0] = nonoverlap_fall_ps
let overlaps[1] = nonoverlap_rise_ps
let nonoverlap_min_ps = vecmin(overlaps)
let window_open_ps = clk_up_fall_ps + 10
let window_close_ps = period * 0.5e12 + clk_up_rise_ps - 10
let window_ps = window_close_ps - window_open_ps
echo "nonoverlap_min_ps = $&nonoverlap_min_ps"
echo "window_open_ps = $&window_open_ps"
echo "window_close_ps = $&window_close_ps"
echo "window_ps = $&window_ps"
.endc

.end
