# Danvera datasheet

Danvera is a 6-bit switched-capacitor RF power amplifier for 915 MHz on SKY130. You
drive CLK with the carrier and B5 to B0 with the amplitude code, and it delivers the
code's share of 12 dBm into 50 ohm. Every figure below is from the schematic, with
estimated wire loads, and names its bench and corner. The array is not drawn yet.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V), one domain for every block |
| CLK | input | carrier, a 0 to VDD square wave at 915 MHz, 50 % duty; about 2 fF |
| B0 to B5 | input | amplitude code, B5 the MSB, CMOS levels; 1.85 fF each; edges of at most 250 ps; change only inside the code window |
| RFOUT | output | into 50 ohm; DC-blocked by the array; swings 1.23 V peak around 0 V at code 63 (tt), 1.25 V at ss_cold |

RFOUT swings below VSS, so the pad and its ESD protection must allow about -1.3 V.
That choice is the SoC's.

## Performance

Whole amplifier (`codes` and `function` benches, 4 cycles after 8 to settle, schematic):

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| output power at code 63 | 11.81 dBm | 11.68 dBm | 11.91 dBm | 11.75 dBm | at least 8 dBm |
| overall efficiency at code 63 | 33.1 % | 34.2 % | 36.4 % | 31.7 % | at least 25 % |
| supply power at code 63 | 45.8 mW | | | | at most 50 mW (tt) |
| efficiency at code 32 | 16.7 % | 17.3 % | 18.6 % | 16.0 % | stretch, at least 15 % |
| INL, codes 4 to 63 | 0.03 LSB | 0.14 LSB | 0.09 LSB | 0.11 LSB | at most 0.75 LSB |
| AM-PM, codes 8 to 63 | 1.75 deg | 3.80 deg | 3.84 deg | 1.69 deg | at most 5 deg |
| leakage at code 0 | 136.8 dB | 133.7 dB | 138.7 dB | 141.4 dB | at least 45 dB |
| tracking, codes 21 and 42 | 0.03 LSB | 0.15 LSB | 0.10 LSB | 0.10 LSB | at most 1 LSB |

Under mismatch (8 samples at tt) the INL stays within 0.08 LSB. The leakage figure
has no substrate or wiring coupling.

## Curves

Every code at tt, schematic, from `make plots` (danvera.sweep, which runs the same
whole-amplifier fixture as the `codes` bench). INL over all 64 codes is within
0.034 LSB of the endpoint line, and the phase moves by at most 2.1 deg against code 63
over codes 1 to 62.

![INL and phase against code](plots/transfer_tt.png)

![Output power and overall efficiency against code](plots/power_tt.png)

## Code window

The IP has no retiming. A bit may change only while UP is low at the drivers'
NAND inputs, with 10 ps of margin, so that no pfet gate moves. At the NAND inputs this
window opens after CLK's falling edge by the CLK-to-UP-fall delay plus 10 ps, and
closes after CLK's next rising edge by the CLK-to-UP-rise delay less 10 ps (`phasegen`,
schematic). Each pin reaches its NAND inputs through a chain of inverters whose delay
tracks the CLK-to-UP delay (`step`, pin to NAND input at mid-swing, schematic), so the
window at the pins opens at or before CLK's falling edge at every corner:

| corner | CLK fall to UP fall | CLK rise to UP rise | pin to NAND input | window at the pins, after CLK falls |
|---|---|---|---|---|
| tt | 437 ps | 484 ps | 490 to 499 ps | -42 to 521 ps |
| ss_hot | 564 ps | 639 ps | 654 to 672 ps | -81 to 504 ps |
| ss_cold | 586 ps | 640 ps | 634 to 655 ps | -38 to 521 ps |
| ff_cold | 355 ps | 376 ps | 383 to 391 ps | -19 to 521 ps |

Change the pins between CLK's falling edge and 500 ps after it (mid-swing), with
edges of at most 250 ps (10 to 90 %), and stop the carrier low. Each pin is one
minimum inverter input, 1.85 fF at tt (1.71 fF at ss_cold, 1.86 fF at ff_cold), so a
kit flip-flop (sky130_fd_sc_hd__dfxtp_1) clocked on CLK's falling edge drives it
directly. The `step` bench launches code 31 to 32 and back from such flip-flops and
measures, at the NAND inputs, the margins from UP's fall to the first bit leaving its
rail and from the last bit reaching its rail to UP's rise (schematic):

| corner | flip-flop clock to pin | margin to UP's fall | margin to UP's rise | crowbar | settling | with 250 to 292 ps pin edges |
|---|---|---|---|---|---|---|
| tt | 190 to 212 ps | 184 ps | 293 ps | 0 % | 2 cycles | 322 and 158 ps |
| ss_hot | 260 to 292 ps | 284 ps | 183 ps | 0 % | 2 cycles | 423 and 39 ps |
| ss_cold | 264 to 302 ps | 261 ps | 203 ps | 0 % | 2 cycles | 418 and 67 ps |
| ff_cold | 149 to 161 ps | 130 ps | 349 ps | 0 % | 2 cycles | 255 and 228 ps |

Settling counts the carrier cycles from the launch until the output amplitude stays
within half an LSB of its final value. Launched on CLK's rising edge instead, the code
reaches the NAND inputs 201 to 366 ps after UP has risen, while the pfets conduct, and
the step draws 0.03 to 1.9 % of a cycle's charge as crowbar current.

## Design choices

**Unit capacitance, 100 fF** (cap_mim_m3_1, 6.92 um square with the kit's 0.15 um
growth). The switching loss at code 32, n (N - n) / N^2 times 63 Cu VDD^2 f, is 4.7 mW
at 100 fF and 9.3 mW at 200 fF, for 0.4 dB less peak power.

**r_opt, 25 ohm.** The plan's choice: the highest efficiency at code 32 that keeps the
output power at code 63 near 9.5 dBm at ss and 1.7 V and the supply power at tt under
the limit (in the series network, maximum output power lies near 8 ohm and draws over
50 mW). The model's design command, which checks this choice, is not built yet. The
output network presents 25.02 + j0.02 ohm at X at tt (`outnet_ac`).

**Output network.** L2 4.33 nH and Cm 3.84 pF follow the Q = 10 formulas. The coils
are lumped with a series resistance of w0 L / 10, since they lie outside the drawn
core. Cm is three 25.15 um MIM squares, as the kit's generator allows 30 um a side at
most. The capacitor corner moves Cm from 3.39 pF (ff) to 4.31 pF (ss), and the
impedance at X from 28.1 to 22.2 ohm.

**L1, 2.7 nH, below resonance.** 4.77 nH would resonate the array (6.34 pF with its
50 fF of TOP parasitic) at 915 MHz. At 2.7 nH the loop keeps about -j12 ohm at tt and
stays capacitive at every capacitor corner. The tank current then opposes the bottom
plates' edges at high codes, which delays them about as much as the switches delay the
edges at low codes, where each selected switch slews its unit against a top plate that
the other units hold. AM-PM at code 8 at ss_cold is 4.4 deg, against 9.0 deg with L1 at
resonance, for 0.3 dB of output power and 2.3 points of efficiency at tt.

**Switches.** Per unit, a pfet of 25.5 um (six 4.25 um fingers, drains inside) and an
nfet of 6 um, about 127 ohm each at tt (tables/ron.csv: 760 and 3260 ohm um). Equal
pull-up and pull-down keep the source impedance independent of the code; all 63 in
parallel give about 2 ohm. They are 1.25 times the 160 ohm first chosen, which took
AM-PM at tt from 5.8 to 4.1 deg for 4.3 mW more supply power.

**Final inverters**, in each unit: PG 12.5/4 um and NG 4.25/1.75 um (pfet/nfet), for
27 to 37 ps edges at the switch gates. Their inputs are about 20.5 fF (PGI) and
7.5 fF (NGI).

**Bit drivers.** Each path is a NAND2 at a fanout of 4 and an inverter at a fanout of
3.5 into its load (tables/invdelay.csv: about 40 ps a stage), the same in every bit and
both paths, so the delays track across corners. The load is 2^k unit inputs, the
route (20 fF plus 1 fF a unit) and 8 fF of the driver's own fixed parasitics. The
inverters' nfet widths (pfets 2.5 times):

| bit | PGI inverter | NGI inverter |
|---|---|---|
| 0 | 3.26 um | 2.40 um |
| 1 | 4.67 um | 2.96 um |
| 2 | 7.50 um | 4.08 um |
| 3 | 13.17 um | 6.32 um |
| 4 | 24.49 um | 10.80 um |
| 5 | 47.14 um | 19.75 um |

The bit-to-bit skew is 1.3 ps at tt and 3.0 ps at ss_cold, but 6.1 ps at ss_hot and
9.0 ps at ff_cold, over the architecture's 5 ps (`bitdrv`). The six drivers draw 10.0 mW at tt.

**Phase generator.** A cross-coupled NAND latch with the odd inversion in the DN
leg, and three-stage buffers of equal fanouts to UP (185 fF) and DNB (96 fF). The
non-overlap is 27.8 and 27.3 ps on the two edges at tt, 37.1 and 35.6 ps at ss_cold,
39.6 and 30.8 ps at ss_hot and 17.4 and 19.7 ps at ff_cold (`phasegen`). The conduction
dead time at the switch gates is 7 to 10 ps at tt, 24 to 29 ps at ss_cold, 6 to 19 ps
at ss_hot and -4 to 9 ps at ff_cold, where the overlap draws 0.02 % of the cycle's
charge as crowbar current (`bitdrv`). The phase generator draws 1.45 mW at tt.
