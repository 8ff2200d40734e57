* Whole-amplifier test fixture
.include ip/danvera.spice

.param f0=915meg
.param edge=50p
.csparam f0={f0}
.csparam pin_high={vdd}

* supply through 0.1 ohm
VSUP supply 0 {vdd}
RSUP supply vdd 0.1

* carrier through 50 ohm, 50 % duty at mid-swing
VCLK carrier 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/f0-edge} {1/f0})
RCLK carrier clk 50

* code pins through 50 ohm, set for each code by the control loop below
VB0 code0 0 0
VB1 code1 0 0
VB2 code2 0 0
VB3 code3 0 0
VB4 code4 0 0
VB5 code5 0 0
RB0 code0 b0 50
RB1 code1 b1 50
RB2 code2 b2 50
RB3 code3 b3 50
RB4 code4 b4 50
RB5 code5 b5 50

* One transient per code: 4 cycles to settle, 2 recorded, on the KLU solver (the same
* figures as Sparse 1.3 to six digits in 22 to 26 % less time: codes, tt and ss_hot,
* extracted array). Steps of 8 ps at most unless the deck sets maxstep: against 5 ps
* they move AM-PM by up to 0.022 deg, INL by 0.002 LSB and Pout by 0.003 dB, and with
* KLU the run takes 2.3 to 2.4 times less time; 10 ps moves AM-PM by 0.049 deg and
* 20 ps by 0.14 deg. Peaks need the finer step: at 8 ps the switch-stress peaks read
* up to 7 mV low. Two recorded cycles read within 0.005 dB, 0.001 LSB and 0.006 deg
* of four; three cycles to settle move Pout by 0.04 dB and H2 by 0.9 dB (design notes,
* Cost of the whole-amplifier transient).
* The code pins are set with alter, so that a code does not re-read the netlist; the
* record starts a little before cycle 4 so that it holds the window's first edge, and
* is the simulator's own time points, for the projection in danvera.post, with the
* nodes that the deck names in plates.
.options klu
.control
set wr_singlescale
set wr_vecnames
if $?maxstep
else
  set maxstep = 8p
end
let stop = 6 / f0
let start = 3.99 / f0
save rfout carrier vdd vsup#branch clk vclk#branch $plates
foreach code $codes
  let rest = $code
  foreach bit 0 1 2 3 4 5
    let level = pin_high*(rest - 2*floor(rest/2))
    alter vb{$bit} dc = $&level
    let rest = floor(rest/2)
  end
  tran $maxstep $&stop $&start $maxstep
  let ivdd = i(vsup)
  let iclk = i(vclk)
  let f0_hz = f0 + 0 * time
  wrdata code_{$code}.dat rfout carrier vdd ivdd clk iclk f0_hz $plates
  destroy all
end
.endc
