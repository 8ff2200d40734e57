Design review
=============

The plan was reviewed before any circuit existed (R1 to R10), again on the first build
(R11 to R16), on the build with its array drawn (R17 to R22) and on the build with
equal phases (R32 to R41). Each finding is listed
with its failing case, its severity, the fix or the reason for none, and the run or
test that covers it. The runs are rows of ``signoff run signoff/danvera.toml`` with the
array extracted unless a row says otherwise; their figures are in the README and the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - A non-overlap of 60 to 120 ps lets the selected plates float for a code-dependent
       time, so AM-PM reaches 6 to 18 deg and INL 0.4 to 0.9 LSB.
     - high
     - Dead time by conduction at the switch gates, at most 40 ps at the slow corners,
       overlap at ff_cold bounded by the crowbar charge; the model takes the measured
       dead time.
     - ``bitdrv`` rows dead_time and crowbar; ``codes`` rows ampm and inl; ``make design``
       sweeps AM-PM and INL against the dead time in the model (0 deg at 0 ps).
   * - R2
     - Dummies with their top plates on TOP add 3.9 pF, so Pout63 falls to 7 to 8 dBm.
     - high
     - Both plates of every dummy on VSS, TOP's metal over the active units only.
     - ``array_ac`` rows top_parasitic and top_divider; LVS of the drawn array with the
       planted fault spare_dummy_on_top.
   * - R3
     - The reference paper's shunt-tank model reads Pout32 0.61 dB low for the series
       network.
     - high
     - The model is written for the series network.
     - tests/test_model.py (phasor solution, switching loss at n = 1, 32, 62, 63);
       ``model`` row model_pout32.
   * - R4
     - The lossless L2 and Cm present 27.5 ohm, not 25 ohm.
     - medium
     - The Q = 10 formulas, 4.33 nH and 3.84 pF.
     - ``outnet_ac`` rows x_resistance and x_reactance; the model's impedance test.
   * - R5
     - A model bench that re-derives the design compares it with a different circuit.
     - medium
     - The ``model`` bench evaluates the design as built, read from the netlist, with
       Cu, the TOP parasitic and Cm from its own runs at the corner.
     - ``model`` row model_pout32; the planted fault cm_square_mistyped.
   * - R6
     - Bit lines that do not scale with the weight make the large bits lag.
     - high
     - Each bit's last stage sized for its units and its extracted line; code 15 in the
       AM-PM set.
     - ``bitdrv`` row bit_skew (open, signoff/pending); ``codes`` row ampm.
   * - R7
     - Figure definitions that take a signed INL or an unwrapped phase pass a failing
       design.
     - high
     - Magnitude maxima, wrapped phase, A = abs(I - jQ), one f0, Ps = -mean(v i).
     - tests/test_measure.py and tests/test_post.py.
   * - R8
     - A code launched on CLK's falling edge can reach the NAND2s while UP is high.
     - medium
     - The window "UP low at the NAND2 inputs" with 10 ps of margin, stated per corner.
     - ``step`` rows step_margin_fall, step_margin_rise and step_crowbar.
   * - R9
     - Dead time read at mid-swing, and UP and DNB through unequal numbers of
       inversions.
     - medium
     - Conduction thresholds per edge; equal parity.
     - ``bitdrv`` prints both definitions per edge.
   * - R10
     - Driver power underestimated in the budget.
     - budget
     - Budget corrected.
     - ``codes`` rows ps63 and eff63; ``phasegen`` row phasegen_power.
   * - R11
     - The capacitive loop and the turning-off switches drive the bottom plates up to
       0.4 V beyond the rails, outside the kit's model domain.
     - high
     - Project rows on the plates at codes 8 and 63 at every corner; the design point
       chosen for them with AM-PM.
     - ``stress`` rows switch_vds, bot_above_vdd and bot_below_vss.
   * - R12
     - The code pins load a kit flip-flop so much that the code settles outside the
       window.
     - medium
     - A minimum inverter on each pin and a chain that tracks the CLK-to-UP delay.
     - ``step``, launched by sky130_fd_sc_hd__dfxtp_1 at every corner.
   * - R13
     - The supply power has about 4 mW of room for the extracted wiring.
     - budget
     - Estimated loads doubled before drawing; drivers sized for the extracted lines.
     - ``codes`` row ps63.
   * - R14
     - The crowbar charge was read on a bit without overlap.
     - medium
     - A replica switch pair per bit, sensed by its own sources.
     - ``bitdrv`` row crowbar, worst bit.
   * - R15
     - The datasheet's code window at three corners had no run behind it.
     - low
     - ``phasegen`` and ``step`` rows at every corner.
     - ``phasegen`` and ``step`` at the four corners.
   * - R16
     - The output still settles in the recorded cycles.
     - minor
     - The model compares in the ``codes`` bench's window.
     - ``model`` row model_pout32.
   * - R17
     - The INL row under mismatch ran at tt only; at ss_hot the same 8 seeds reach
       0.93 LSB, four samples over 0.75 LSB, on a nominal bow that peaks at code 32.
     - high
     - The bow's cause removed (R18): equal phases put the plates' duty at 0.5, where
       the fundamental no longer follows the code-dependent pulse width.
     - ``codes`` row inl_mismatch, 8 samples at every corner; design notes, INL bow at
       the slow corners.
   * - R18
     - The pull-up phase is about 100 ps short, so the plates sit at VDD for 43 % of the
       period and RFOUT carries H2 at -23 to -29 dBc.
     - high
     - A phase generator whose two phases are the same circuit at every corner.
     - ``phasegen`` rows phase_duty and phase_duty_nominal, the latter with the planted
       fault cb_inverter_nfet_mistyped; ``codes`` row h2.
   * - R19
     - The plates overshoot the rails as the conducting switch turns off, and the
       switches draw about 23 mW of gate drive for about 1 mW of conduction loss.
     - medium
     - Switches and final inverters 0.875 times as wide. A slower PG rise, which keeps
       the pfet conducting while the nfet turns on, meets the plate rows but breaks the
       crowbar row and H2 first (design notes, Design point with equal phases, attempts
       A to E), so it is not built and the stress rows stay open with their best
       figures.
     - ``stress`` rows switch_vds, bot_above_vdd and bot_below_vss; ``bitdrv`` row
       crowbar; ``codes`` rows ps63 and eff63; design notes, Design point.
   * - R20
     - The model's INL, the stretch row's only evidence, reads 3.5 times low.
     - medium
     - Fixed: a group of units a selected bit with its own switch timing, and
       switches on their static curves; the model's INL at code 32 is within 0.055
       LSB of the transistors' and its AM-PM at code 8 within 0.30 deg at every
       corner (0.274 against 0.231 LSB at ss_cold).
     - ``model`` rows model_inl32_err and model_ampm8_err (``signoff sim
       signoff/danvera.toml model`` at the four corners; design notes, State-space
       model).
   * - R21
     - Mismatch at every corner makes 36 ``codes`` runs, about 300 core-minutes.
     - budget
     - KLU and 8 ps steps, 2.3 to 2.4 times cheaper with INL within 0.002 LSB, AM-PM
       within 0.022 deg and Pout within 0.003 dB of the 5 ps runs.
     - The README's CI time; design notes, Cost of the whole-amplifier transient.
   * - R22
     - Harmonics at RFOUT have no row.
     - low
     - H2 row at RFOUT, worst of codes 32 and 63; H3 printed.
     - ``codes`` row h2; the datasheet's Harmonics.
   * - R32
     - The phase generator is a NAND and a NOR on one clock pair, not the
       specification's cross-coupled NAND latch with delay inverters.
     - high
     - Fixed: ip/phasegen.spice is the latch, each NAND's output the other's tap, the
       legs' inverters outside the loop (cuts A to H in the design notes, Phase
       generator latch).
     - Every ``phasegen`` row; the faults nand_feedback_nfet_mistyped and
       cb_inverter_nfet_mistyped.
   * - R33
     - H2 at RFOUT falls to 28.9 dB below the carrier in mismatch samples, which the
       h2 row did not read.
     - medium
     - Fixed: the h2 row reads the 8 samples at every corner (h2_nominal the nominal
       runs); with the latch H2 is 39.5 dB below the carrier at worst (ff_cold).
     - ``codes`` row h2.
   * - R34
     - AM-PM reads 5.05 deg in ss_cold sample 1.
     - medium
     - Fixed: row ampm_mismatch in the 8 samples at every corner, from the runs that
       the INL row makes; with the latch's slow edges AM-PM is 4.19 deg nominal and
       4.57 deg in the worst sample (ss_cold); cut G read 4.65 deg with an ideal supply.
     - ``codes`` rows ampm and ampm_mismatch.
   * - R35
     - The phases' non-overlap is 0.1 ps at ss_cold and negative in two samples.
     - medium
     - Fixed: the latch; the row reads the 8 samples at every corner, 0.98 ps at
       least (ff_cold), 2.31 ps nominal.
     - ``phasegen`` rows phasegen_nonoverlap and phasegen_nonoverlap_nominal.
   * - R36
     - The README, datasheet and this table quoted the previous design's run.
     - low
     - Fixed: they quote the sign-off run of the latch build with its duty trim
       (2026-12-23), and the README gives CI's wall and CPU time.
     - README, Results and CI time.
   * - R37
     - A latch's non-overlap floor (one NAND fall) lengthens the dead time.
     - high
     - Fixed: stacked nfets in each leg's first inverter turn the switches off late
       by about a NAND's fall; the longest dead time at the gates is 17.5 ps
       (ss_cold) against 15.4 ps before, and AM-PM fell from 4.53 to 4.19 deg.
     - ``bitdrv`` row dead_time; ``codes`` row ampm.
   * - R38
     - UP and DNB leave the NANDs with unequal parity.
     - high
     - Fixed: a pass gate in the DNB leg moved the duty by 34 ps between ss_hot and
       ss_cold, so DNB leaves NB through four inverters and UP NA through three, with
       the stages of each leg of about equal delay.
     - ``phasegen`` rows phase_duty and phase_duty_nominal.
   * - R39
     - The phase generator's duty moves by up to 85 ps under mismatch.
     - high
     - Fixed at the locked corners: the latch's duty reads -8.43 to +8.46 ps over 8
       samples at every corner (88.9 ps before), the splitter, NANDs and legs' first
       stages sized from per-stage probes of the samples, and CT's nfet and CB's trim
       set for the drift over the corners (cut H). Open at the crossing ff, 1.7 V,
       85 C: 20.7 ps nominal (``make crossings``).
     - ``phasegen`` rows phase_duty and phase_duty_nominal; signoff/pending,
       crossing_phase_duty_ff_hot_1v7.
   * - R40
     - The drivers set the duty at the gates with a sign that changes with the corner.
     - medium
     - Open: ``bitdrv`` prints the worst bit's duty at the gates (duty_error_ps,
       3.9 to 28.9 ps nominal); its effect, H2, holds 39.5 dB in every sample.
     - ``bitdrv``; ``codes`` row h2.
   * - R41
     - The latch and mismatch sizing cost phase generator power.
     - budget
     - Open: 2.01 mW at tt against 1.72 mW before and the 1.5 mW row.
     - ``phasegen`` row phasegen_power; signoff/pending.
