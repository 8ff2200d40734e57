# Danvera datasheet

Danvera is a 6-bit switched-capacitor RF power amplifier for 915 MHz on SKY130. You
drive CLK with the carrier and B5 to B0 with the amplitude code, and it delivers the
code's share of 11 dBm into 50 ohm. The switch array is drawn (layout/array.py) and
every whole-amplifier figure below is simulated with its C-only extraction; the phase
generator, the bit drivers and the output network are schematics with estimated wire
loads. Each figure names its bench and corner, from `signoff run signoff/danvera.toml`.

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

Whole amplifier (`codes`, `function` and `stress` benches, 4 cycles after 8 to settle,
extracted array):

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| output power at code 63 | 11.35 dBm | 10.45 dBm | 10.99 dBm | 11.50 dBm | at least 8 dBm |
| overall efficiency at code 63 | 27.8 % | 26.3 % | 29.4 % | 26.9 % | at least 25 % |
| supply power at code 63 | 49.07 mW | | | | at most 50 mW (tt) |
| efficiency at code 32 | 14.8 % | 13.8 % | 15.8 % | 14.3 % | stretch, at least 15 % |
| INL, codes 4 to 63 | 0.19 LSB | 0.62 LSB | 0.57 LSB | 0.12 LSB | at most 0.75 LSB |
| AM-PM, codes 8 to 63 | 1.54 deg | 4.31 deg | 4.17 deg | 0.53 deg | at most 5 deg |
| leakage at code 0 | 125.7 dB | 120.7 dB | 126.9 dB | 130.0 dB | at least 45 dB |
| tracking, codes 21 and 42 | 0.17 LSB | 0.59 LSB | 0.56 LSB | 0.11 LSB | at most 1 LSB |
| off switch's largest VDS | 2.00 V | 1.84 V | 1.92 V | 2.13 V | model domain 1.95 V |
| bottom plate above VDD | 0.21 V | 0.14 V | 0.14 V | 0.23 V | model domain 0.1 V |
| bottom plate below VSS | 0.21 V | 0.13 V | 0.22 V | 0.20 V | model domain 0.3 V |

Under mismatch (8 samples at tt) the INL stays within 0.24 LSB. The leakage figure
includes the array's extracted coupling but no substrate coupling.

The switches leave the kit's SPICE-model domain at code 63 and at code 8: the bottom
plates rise 0.14 to 0.23 V above VDD just before the pfets turn on, and the off switch
sees up to 2.13 V at ff_cold. Figures in that region are the models' extrapolation,
and the pfet drains forward-bias their wells by up to 0.23 V. Three design points
were tried against it (design notes, Switch stress); the rows stay open.

## Curves

Every code at tt from `make plots` (danvera.sweep, which runs the same whole-amplifier
fixture as the `codes` bench). The curves below were made on the schematic array of the
first build (Cu 100 fF, L1 2.7 nH) and have not been remade for the extracted array.

![INL and phase against code](plots/transfer_tt.png)

![Output power and overall efficiency against code](plots/power_tt.png)

## Layout

The array is 164.5 x 110.1 um (signoff's array.area_um2, 18107 um^2): an 8 x 8 grid of
19 x 9 um tiles, each a 60 fF MIM with its switches and final inverters beside it,
inside a ring of dummy MIMs whose plates are both on VSS. Bit 5 takes a checkerboard,
the smaller bits lie symmetric about the centre, bit 0 beside it and the spare dummy
opposite. TOP runs on metal 4 over the active units only (56.4 to 56.7 fF to VSS,
`array_ac`, extracted). The bit lines run in metal 3 between column pairs and join a
metal 2 trunk below the grid, where the ports are.

![Array layout](plots/array_layout.png)

## Code window

The IP has no retiming. A bit may change only while UP is low at the drivers'
NAND inputs, with 10 ps of margin, so that no pfet gate moves. At the NAND inputs this
window opens after CLK's falling edge by the CLK-to-UP-fall delay plus 10 ps, and
closes after CLK's next rising edge by the CLK-to-UP-rise delay less 10 ps (`phasegen`).
Each pin reaches its NAND inputs through a chain of inverters whose delay tracks the
CLK-to-UP delay (`step`, pin to NAND input at mid-swing), so the window at the pins
opens close to CLK's falling edge at every corner:

| corner | CLK fall to UP fall | CLK rise to UP rise | pin to NAND input | window at the pins, after CLK falls |
|---|---|---|---|---|
| tt | 501 ps | 603 ps | 490 to 514 ps | 21 to 626 ps |
| ss_hot | 641 ps | 795 ps | 655 to 691 ps | -5 to 640 ps |
| ss_cold | 677 ps | 795 ps | 636 to 672 ps | 51 to 660 ps |
| ff_cold | 410 ps | 469 ps | 382 to 402 ps | 38 to 603 ps |

Change the pins between 51 and 603 ps after CLK's falling edge (mid-swing), with edges
of at most 250 ps (10 to 90 %), and stop the carrier low. Each pin is one minimum
inverter input, 1.85 fF at tt (1.71 fF at ss_cold, 1.87 fF at ff_cold), so a kit
flip-flop (sky130_fd_sc_hd__dfxtp_1) clocked on CLK's falling edge, whose output
moves 149 to 302 ps after its clock, drives it directly. The `step` bench launches
code 31 to 32 and back from such flip-flops and measures, at the NAND inputs, the
margins from UP's fall to the first bit leaving its rail and from the last bit
reaching its rail to UP's rise (extracted array):

| corner | flip-flop clock to pin | margin to UP's fall | margin to UP's rise | crowbar | settling | with 250 to 292 ps pin edges |
|---|---|---|---|---|---|---|
| tt | 190 to 212 ps | 123 ps | 395 ps | 0.004 % | 2 cycles | 259 and 261 ps |
| ss_hot | 260 to 292 ps | 209 ps | 316 ps | 0.13 % | 2 cycles | 348 and 171 ps |
| ss_cold | 264 to 302 ps | 173 ps | 341 ps | 0 % | 2 cycles | 330 and 205 ps |
| ff_cold | 149 to 161 ps | 74 ps | 433 ps | 0.79 % | 2 cycles | 200 and 311 ps |

Settling counts the carrier cycles from the launch until the output amplitude stays
within half an LSB of its final value. Launched on CLK's rising edge instead, the code
reaches the NAND inputs while the pfets conduct, and the step draws up to 0.86 % of a
cycle's charge as crowbar current (ff_cold).

## Design choices

**Unit capacitance, 60 fF** (cap_mim_m3_1, 5.33 um square with the kit's 0.15 um
growth). The plan's 100 fF kept the switching loss at code 32 low, n (N - n) / N^2
times 63 Cu VDD^2 f. The smaller unit was chosen for the switch stress: each selected
switch slews less charge at low codes, which buys back the AM-PM that the shorter
non-overlap and the tuning nearer resonance spend on keeping the bottom plates near
the rails (design notes, Switch stress; 80 fF gained 1.0 deg at code 8 at ss_cold).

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

**L1, 7.0 nH, 5 ohm below resonance.** About 7.9 nH would resonate the 3.83 pF array.
Below resonance the loop stays capacitive at every capacitor corner, and the tank
current opposes the bottom plates' edges at high codes, which delays them about as
much as the switches delay the edges at low codes. The first build sat 12 ohm below
resonance; 5 ohm keeps AM-PM within 4.31 deg (ss_hot) and lowers the plates' excursions.

**Switches.** Per unit, a pfet of 25.5 um (six 4.25 um fingers) and an nfet of 6 um
(three fingers in the layout), about 127 ohm each at tt (tables/ron.csv: 760 and
3260 ohm um). Equal pull-up and pull-down keep the source impedance independent of the
code; all 63 in parallel give about 2 ohm.

**Final inverters**, in each unit: PG 12.5/4 um and NG 4.25/1.75 um (pfet/nfet). Their
inputs are about 20.5 fF (PGI) and 7.5 fF (NGI), and the drawn gate nets add 7.1 fF
(PG) and 4.2 fF (NG) of wiring.

**Bit drivers.** Each path is a NAND2 at a fanout of 4 and an inverter at a fanout of
3.5 into its load, the same in every bit and both paths. The load is 2^k unit inputs
with 4 fF of coupling each, the bit's line in the drawn array (15 to 151 fF), 5 fF of
route to the array's edge and 8 fF of the driver's own fixed parasitics. The
inverters' nfet widths (pfets 2.5 times):

| bit | PGI inverter | NGI inverter |
|---|---|---|
| 0 | 3.48 um | 2.39 um |
| 1 | 6.17 um | 4.21 um |
| 2 | 9.99 um | 6.24 um |
| 3 | 17.70 um | 10.14 um |
| 4 | 32.11 um | 17.10 um |
| 5 | 62.40 um | 33.00 um |

The bit-to-bit skew is 9.2 ps at tt and 11.9 ps at ss_cold, over the architecture's
5 ps, and the pfet and nfet paths inside a bit differ by up to 12.7 ps (ss_hot)
against 10 ps (`bitdrv`, extracted array). The six drivers draw 11.7 mW at tt.

**Phase generator.** A cross-coupled NAND latch with the odd inversion in the DN
leg, and three-stage buffers of equal fanouts to UP and DNB. The non-overlap at
mid-swing is short on purpose, so that the switches hand over with little float:
25.9 and 6.8 ps on the two edges at tt, 33.8 and 11.7 ps at ss_cold, 37.8 and 1.7 ps
at ss_hot, 9.4 and 4.1 ps at ff_cold (`phasegen`). The longest conduction dead time at
the switch gates is 21.0 ps (ss_cold); at ff_cold every edge overlaps, the longest
dead time being -6.3 ps, and bit 5 overlaps by up to 14.4 ps at ss_hot (`bitdrv`). The
overlap draws at most 0.97 % of a unit's charge per cycle as crowbar current (ff_cold). The phase
generator draws 1.80 mW at tt, over the architecture's 1.5 mW.
