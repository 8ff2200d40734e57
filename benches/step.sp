Danvera code step bench

.include ip/danvera.spice
.param f0=915meg
.param edge=50p
.param launch=0.5
.param rpin=1
.csparam f0={f0}
.csparam vdd={vdd}

* supplies through 0.1 ohm; the flip-flops have their own
VSUP supply 0 {vdd}
RSUP supply core 0.1
VLOG logic 0 {vdd}

* carrier through 50 ohm, 50 % duty at mid-swing
VCLK carrier 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/f0-edge} {1/f0})
RCLK carrier clk 50

* flip-flop clock, a copy of the carrier that rises launch cycles after it
* With launch = 0.5 the flip-flops launch on CLK's falling edge, inside the window;
* with launch = 0 on its rising edge, outside it.
VFCK flopcarrier 0 pulse(0 {vdd} {launch/f0} {edge} {edge} {0.5/f0-edge} {1/f0})
RFCK flopcarrier fclk 50

* code 31, 32 from cycle 5, 31 again from cycle 10; D moves half a cycle before its edge
VD0 d0 0 pulse({vdd} 0 {(4.5+launch)/f0} {edge} {edge} {5/f0-edge} {100/f0})
VD1 d1 0 pulse({vdd} 0 {(4.5+launch)/f0} {edge} {edge} {5/f0-edge} {100/f0})
VD2 d2 0 pulse({vdd} 0 {(4.5+launch)/f0} {edge} {edge} {5/f0-edge} {100/f0})
VD3 d3 0 pulse({vdd} 0 {(4.5+launch)/f0} {edge} {edge} {5/f0-edge} {100/f0})
VD4 d4 0 pulse({vdd} 0 {(4.5+launch)/f0} {edge} {edge} {5/f0-edge} {100/f0})
VD5 d5 0 pulse(0 {vdd} {(4.5+launch)/f0} {edge} {edge} {5/f0-edge} {100/f0})

* kit flip-flops into the code pins, each through a sense source
* rpin is 1 ohm, or 60 kohm to slow the pins' edges to about 250 ps.
xff0 fclk d0 0 0 logic logic q0 sky130_fd_sc_hd__dfxtp_1
xff1 fclk d1 0 0 logic logic q1 sky130_fd_sc_hd__dfxtp_1
xff2 fclk d2 0 0 logic logic q2 sky130_fd_sc_hd__dfxtp_1
xff3 fclk d3 0 0 logic logic q3 sky130_fd_sc_hd__dfxtp_1
xff4 fclk d4 0 0 logic logic q4 sky130_fd_sc_hd__dfxtp_1
xff5 fclk d5 0 0 logic logic q5 sky130_fd_sc_hd__dfxtp_1
VP0 q0 pin0 0
RP0 pin0 b0 {rpin}
VP1 q1 pin1 0
RP1 pin1 b1 {rpin}
VP2 q2 pin2 0
RP2 pin2 b2 {rpin}
VP3 q3 pin3 0
RP3 pin3 b3 {rpin}
VP4 q4 pin4 0
RP4 pin4 b4 {rpin}
VP5 q5 pin5 0
RP5 pin5 b5 {rpin}

* amplifier from one supply
VPG core pgvdd 0
VBD core bdvdd 0
VAR core arvdd 0
.include benches/blocks.inc
.include benches/switches.inc

* Three transients: launch on CLK's falling edge (run 1), on its rising edge (2), and
* on its falling edge with slow pin edges (3). Code 31 settles for 5 cycles, steps to 32,
* back to 31 after 5 more cycles, and settles for 5; steps of 5 ps at most, on KLU.
* Against 10, 8 and 8 cycles on Sparse 1.3 the margins moved by at most 0.23 ps and the
* crowbar by 0.001 points, in about half the time (design notes, Cost of the
* whole-amplifier transient).
.options klu
.control
let stop = 15/f0
set failed = 0

foreach run 1 2 3
  if $run eq 2
    set launch = 0
    set rpin = 1
  else
    set launch = 0.5
    set rpin = 1
  end
  if $run eq 3
    set rpin = 60k
  end
  alterparam launch=$launch
  alterparam rpin=$rpin
  reset
  save clk fclk rfout supply core vsup#branch up vtgate_n vtgate_p vtdn#branch vtdp#branch
  save b0 b1 b2 b3 b4 b5 vp0#branch vp5#branch
  save xbd.bit0_code xbd.bit1_code xbd.bit2_code xbd.bit3_code xbd.bit4_code xbd.bit5_code
  save cbpg0 cbpg1 cbpg2 cbpg3 cbpg4 cbpg5 cbng0 cbng1 cbng2 cbng3 cbng4 cbng5
  save vcbs0#branch vcbs1#branch vcbs2#branch vcbs3#branch vcbs4#branch vcbs5#branch
  save vcbd0#branch vcbd1#branch vcbd2#branch vcbd3#branch vcbd4#branch vcbd5#branch
  tran 5p $&stop 0 5p
  let period = 1/f0
  let half = vdd/2
  let low = 0.1*vdd
  let high = 0.9*vdd
  let none = -1e30

  * Find the switches' conduction thresholds, as in the bit driver bench
  let idrain_n = -i(vtdn)
  let idrain_p = i(vtdp)
  let vgate_n = none
  let vgate_p = none
  meas tran vgate_n find v(vtgate_n) when idrain_n=3.2e-6
  meas tran vgate_p find v(vtgate_p) when idrain_p=13.6e-6
  if vgate_n < -1e29
    set failed = 1
  end
  if vgate_p < -1e29
    set failed = 1
  end
  let vtn_v = vgate_n
  let vpth = vgate_p

  * Take the supply charge of one cycle at code 31, before the first step
  let supply_charge = none
  let from = 4*period
  let to = 5*period
  meas tran supply_charge integ i(vsup) from=$&from to=$&to
  if supply_charge > -1e29
    let cycle_charge = -supply_charge
  else
    set failed = 1
    let cycle_charge = 1
  end

  * Find each cycle's output amplitude by projection on the carrier
  let cosine = cos(2*pi*f0*time)
  let sine = sin(2*pi*f0*time)
  let rf_cos = v(rfout)*cosine
  let rf_sin = v(rfout)*sine
  let amplitude = vector(15)
  let cycle = 3
  while cycle < 15
    let from = cycle*period
    let to = (cycle + 1)*period
    let in_phase = none
    let quadrature = none
    meas tran in_phase integ rf_cos from=$&from to=$&to
    meas tran quadrature integ rf_sin from=$&from to=$&to
    if in_phase < -1e29
      set failed = 1
    end
    if quadrature < -1e29
      set failed = 1
    end
    let amplitude[$&cycle] = 2*f0*sqrt(in_phase^2 + quadrature^2)
    let cycle = cycle + 1
  end

  let margin_fall = 1
  let margin_rise = 1
  let crowbar_worst = 0
  let settle_worst = 0
  foreach change 1 2
    * Anchor on the flip-flops' clock edge and the CLK fall that opens its window
    let tl = (5*$change + $launch)*period
    let tref = tl - (0.5 - $launch)*period
    let t_up_fall = none
    let t_up_rise = none
    meas tran t_up_fall when v(up)=$&half fall=1 td=$&tref
    if t_up_fall < -1e29
      set failed = 1
    end
    meas tran t_up_rise when v(up)=$&half rise=1 td=$&t_up_fall
    if t_up_rise < -1e29
      set failed = 1
    end

    * Time each bit's change at its NAND2 inputs, from leaving one rail to reaching the other
    let first_start = 1
    let last_end = 0
    let crowbar_charge = 0
    foreach bit 0 1 2 3 4 5
      let t_start = none
      let t_end = none
      let t_pin = none
      let t_code = none
      let rising = $bit eq 5
      if $change eq 2
        let rising = 1 - rising
      end
      if rising > 0
        meas tran t_start when v(xbd.bit{$bit}_code)=$&low rise=1 td=$&tl
        meas tran t_end when v(xbd.bit{$bit}_code)=$&high rise=1 td=$&tl
        meas tran t_pin when v(b{$bit})=$&half rise=1 td=$&tl
        meas tran t_code when v(xbd.bit{$bit}_code)=$&half rise=1 td=$&tl
      else
        meas tran t_start when v(xbd.bit{$bit}_code)=$&high fall=1 td=$&tl
        meas tran t_end when v(xbd.bit{$bit}_code)=$&low fall=1 td=$&tl
        meas tran t_pin when v(b{$bit})=$&half fall=1 td=$&tl
        meas tran t_code when v(xbd.bit{$bit}_code)=$&half fall=1 td=$&tl
      end
      if t_start < -1e29
        set failed = 1
      end
      if t_end < -1e29
        set failed = 1
      end
      if t_pin < -1e29
        set failed = 1
      end
      if t_code < -1e29
        set failed = 1
      end
      let pair = vector(2)
      let pair[0] = first_start
      let pair[1] = t_start
      let first_start = vecmin(pair)
      let pair[0] = last_end
      let pair[1] = t_end
      let last_end = vecmax(pair)
      let clock_to_pin_ps = (t_pin - tl)*1e12
      let code_delay_ps = (t_code - t_pin)*1e12
      echo "Run $run, step $change, bit $bit: flip-flop clock to pin $&clock_to_pin_ps ps, pin to NAND2 input $&code_delay_ps ps"

      * Add the bit's crowbar: its replica's overlap charge times its units
      let pfet_current = i(vcbs{$bit})
      let nfet_current = i(vcbd{$bit})
      let both_on = (v(cbpg{$bit}) lt vpth)*(v(cbng{$bit}) gt vtn_v)
      let smaller = (pfet_current lt nfet_current)*pfet_current + (pfet_current ge nfet_current)*nfet_current
      let through = both_on*(smaller gt 0)*smaller
      let replica_charge = none
      let to = tl + 2*period
      meas tran replica_charge integ through from=$&tl to=$&to
      if replica_charge < -1e29
        set failed = 1
      end
      let crowbar_charge = crowbar_charge + 2^$bit*replica_charge
    end

    * Margins of this step to UP's edges, and its crowbar share
    let pair = vector(2)
    let pair[0] = margin_fall
    let pair[1] = first_start - t_up_fall
    let margin_fall = vecmin(pair)
    let pair[0] = margin_rise
    let pair[1] = t_up_rise - last_end
    let margin_rise = vecmin(pair)
    let pair[0] = crowbar_worst
    let pair[1] = 100*crowbar_charge/cycle_charge
    let crowbar_worst = vecmax(pair)
    let print_charge = crowbar_charge*1e15
    echo "Run $run, step $change: crowbar $&print_charge fC"

    * Count the cycles until the amplitude stays within half an LSB of the step's last cycle
    let first_cycle = 5*$change
    let last_cycle = first_cycle + 4
    let settled_amplitude = amplitude[$&last_cycle]
    let lsb = settled_amplitude/(33 - $change)
    let settle = 0
    let cycle = first_cycle
    while cycle < last_cycle
      if abs(amplitude[$&cycle] - settled_amplitude) > lsb/2
        let settle = cycle + 1 - first_cycle
      end
      let cycle = cycle + 1
    end
    let pair[0] = settle_worst
    let pair[1] = settle
    let settle_worst = vecmax(pair)
  end

  let margin_fall_ps = margin_fall*1e12
  let margin_rise_ps = margin_rise*1e12
  let pin_edge = none
  let tl = (5 + $launch)*period
  meas tran pin_edge trig v(b5) val=$&low rise=1 td=$&tl targ v(b5) val=$&high rise=1 td=$&tl
  if pin_edge < -1e29
    set failed = 1
  end
  let pin_edge_ps = pin_edge*1e12
  if $run eq 1
    * Pins: charge drawn through the first step's edge
    let pin5_charge = none
    let pin0_charge = none
    let to = 6*period
    meas tran pin5_charge integ i(vp5) from=$&tl to=$&to
    meas tran pin0_charge integ i(vp0) from=$&tl to=$&to
    if pin5_charge < -1e29
      set failed = 1
    end
    if pin0_charge < -1e29
      set failed = 1
    end
    let pin5_ff = pin5_charge/vdd*1e15
    let pin0_ff = -pin0_charge/vdd*1e15
    set in_margin_fall = "$&margin_fall_ps"
    set in_margin_rise = "$&margin_rise_ps"
    set in_crowbar = "$&crowbar_worst"
    set in_settle = "$&settle_worst"
    set pin5 = "$&pin5_ff"
    set pin0 = "$&pin0_ff"
    set pin_edge = "$&pin_edge_ps"
  end
  if $run eq 2
    set late_margin_fall = "$&margin_fall_ps"
    set late_margin_rise = "$&margin_rise_ps"
    set late_crowbar = "$&crowbar_worst"
    set late_settle = "$&settle_worst"
  end
  if $run eq 3
    set slow_margin_fall = "$&margin_fall_ps"
    set slow_margin_rise = "$&margin_rise_ps"
    set slow_crowbar = "$&crowbar_worst"
    set slow_pin_edge = "$&pin_edge_ps"
  end
  destroy all
end

if $failed eq 1
  echo "step: a measure failed, no figures"
  quit 1
end
echo "margin_fall_ps = $in_margin_fall"
echo "margin_rise_ps = $in_margin_rise"
echo "crowbar_pct = $in_crowbar"
echo "settle_cycles = $in_settle"
echo "pin_b5_ff = $pin5"
echo "pin_b0_ff = $pin0"
echo "pin_edge_ps = $pin_edge"
echo "late_margin_fall_ps = $late_margin_fall"
echo "late_margin_rise_ps = $late_margin_rise"
echo "late_crowbar_pct = $late_crowbar"
echo "late_settle_cycles = $late_settle"
echo "slow_pin_edge_ps = $slow_pin_edge"
echo "slow_margin_fall_ps = $slow_margin_fall"
echo "slow_margin_rise_ps = $slow_margin_rise"
echo "slow_crowbar_pct = $slow_crowbar"
.endc
.end
