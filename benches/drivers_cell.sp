Danvera bit drivers into fixed loads

.param f0=915meg
.param edge=125p
.param nonoverlap=20p
.csparam f0={f0}
.csparam vdd={vdd}

* supply through 0.1 ohm
VBD bdsupply 0 {vdd}
RBD bdsupply bdvdd 0.1

* UP and DNB through 50 ohm with the phase generator's 100 ps edges (10 to 90 %,
* phasegen bench at tt): UP high for half a period at mid-swing, DNB low for half a
* period less the non-overlap at both edges
VUP upsource 0 pulse(0 {vdd} {0.25/f0-edge/2} {edge} {edge} {0.5/f0-edge} {1/f0})
RUP upsource up 50
VDNB dnbsource 0 pulse({vdd} 0 {0.75/f0+nonoverlap-edge/2} {edge} {edge} {0.5/f0-2*nonoverlap-edge} {1/f0})
RDNB dnbsource dnb 50

* code 63 through 50 ohm
VB code 0 {vdd}
RB0 code b0 50
RB1 code b1 50
RB2 code b2 50
RB3 code b3 50
RB4 code b4 50
RB5 code b5 50

xdut bdvdd 0 b0 b1 b2 b3 b4 b5 up dnb pgi0 pgi1 pgi2 pgi3 pgi4 pgi5 ngi0 ngi1 ngi2 ngi3 ngi4 ngi5 drivers

* Each bit's array line with its units' inputs and 5 fF of route to the array's edge:
* 2^k x 21.9 fF + line + 5 fF on PGI, 2^k x 10.56 fF + line + 5 fF on NGI. These are
* the loads that the drivers are sized for, less the 8 fF of their own parasitics,
* which the drivers' junctions and wiring bring here.
CPGI0 pgi0 0 42.2f
CPGI1 pgi1 0 80.3f
CPGI2 pgi2 0 133.0f
CPGI3 pgi3 0 239.3f
CPGI4 pgi4 0 436.6f
CPGI5 pgi5 0 853.4f
CNGI0 ngi0 0 27.36f
CNGI1 ngi1 0 54.02f
CNGI2 ngi2 0 82.84f
CNGI3 ngi3 0 138.38f
CNGI4 ngi4 0 236.46f
CNGI5 ngi5 0 462.62f

.save v(up) v(dnb) v(bdvdd) i(vbd) v(pgi0) v(pgi1) v(pgi2) v(pgi3) v(pgi4) v(pgi5)
.save v(ngi0) v(ngi1) v(ngi2) v(ngi3) v(ngi4) v(ngi5)

.control
let period = 1/f0
let stop = 4.75*period
tran 1p $&stop 0 2p
let half = vdd/2
let failed = 0

* Find the fourth cycle's input edges at mid-swing
let start = 3*period
let t_up_rise = -1e9
let t_up_fall = -1e9
let t_dnb_fall = -1e9
let t_dnb_rise = -1e9
meas tran t_up_rise when v(up)=$&half rise=1 td=$&start
meas tran t_up_fall when v(up)=$&half fall=1 td=$&t_up_rise
meas tran t_dnb_fall when v(dnb)=$&half fall=1 td=$&t_up_fall
meas tran t_dnb_rise when v(dnb)=$&half rise=1 td=$&t_dnb_fall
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

* Time each bit: UP rise to PGI rise, UP fall to PGI fall, DNB fall to NGI fall, DNB
* rise to NGI rise
let delay_max = -unitvec(4)
let delay_min = unitvec(4)
let spread = 0
foreach bit 0 1 2 3 4 5
  let pgi_rise = -1e9
  let pgi_fall = -1e9
  let ngi_fall = -1e9
  let ngi_rise = -1e9
  meas tran pgi_rise when v(pgi{$bit})=$&half rise=1 td=$&t_up_rise
  meas tran pgi_fall when v(pgi{$bit})=$&half fall=1 td=$&t_up_fall
  meas tran ngi_fall when v(ngi{$bit})=$&half fall=1 td=$&t_dnb_fall
  meas tran ngi_rise when v(ngi{$bit})=$&half rise=1 td=$&t_dnb_rise
  if pgi_rise < -1e8
    let failed = 1
  end
  if pgi_fall < -1e8
    let failed = 1
  end
  if ngi_fall < -1e8
    let failed = 1
  end
  if ngi_rise < -1e8
    let failed = 1
  end
  let delay = vector(4)
  let delay[0] = pgi_rise - t_up_rise
  let delay[1] = pgi_fall - t_up_fall
  let delay[2] = ngi_fall - t_dnb_fall
  let delay[3] = ngi_rise - t_dnb_rise
  let delay_max = (delay gt delay_max)*delay + (delay le delay_max)*delay_max
  let delay_min = (delay lt delay_min)*delay + (delay ge delay_min)*delay_min
  * pfet and nfet paths at one phase edge: both lines falling, then both rising
  let mismatch = vector(3)
  let mismatch[0] = abs(delay[1] - delay[2])
  let mismatch[1] = abs(delay[0] - delay[3])
  let mismatch[2] = spread
  let spread = vecmax(mismatch)
  let print_pgi_rise = delay[0]*1e12
  let print_pgi_fall = delay[1]*1e12
  let print_ngi_fall = delay[2]*1e12
  let print_ngi_rise = delay[3]*1e12
  echo "pgi_rise_b{$bit}_ps = $&print_pgi_rise"
  echo "pgi_fall_b{$bit}_ps = $&print_pgi_fall"
  echo "ngi_fall_b{$bit}_ps = $&print_ngi_fall"
  echo "ngi_rise_b{$bit}_ps = $&print_ngi_rise"
end
if failed > 0
  echo "drivers_cell: a measure failed, no figures"
  quit 1
end

* Skew: the widest spread of one edge's delay over the six bits
let skews = (delay_max - delay_min)*1e12
let skew_pgi_rise_ps = skews[0]
let skew_pgi_fall_ps = skews[1]
let skew_ngi_fall_ps = skews[2]
let skew_ngi_rise_ps = skews[3]
let skew_ps = vecmax(skews)
let spread_ps = spread*1e12
let delay_min_ps = vecmin(delay_min)*1e12
let delay_max_ps = vecmax(delay_max)*1e12
echo "skew_pgi_rise_ps = $&skew_pgi_rise_ps"
echo "skew_pgi_fall_ps = $&skew_pgi_fall_ps"
echo "skew_ngi_fall_ps = $&skew_ngi_fall_ps"
echo "skew_ngi_rise_ps = $&skew_ngi_rise_ps"
echo "skew_ps = $&skew_ps"
echo "spread_ps = $&spread_ps"
echo "delay_min_ps = $&delay_min_ps"
echo "delay_max_ps = $&delay_max_ps"

* Supply power over one whole cycle
let stop1 = start + period
let supply_power = -v(bdvdd)*i(vbd)
let supply_avg = -1e9
meas tran supply_avg avg supply_power from=$&start to=$&stop1
if supply_avg < -1e8
  echo "drivers_cell: the power measure failed"
  quit 1
end
let power_mw = supply_avg*1e3
echo "power_mw = $&power_mw"
.endc
.end
