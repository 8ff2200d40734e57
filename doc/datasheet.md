# Danvera datasheet

Danvera is a 6-bit switched-capacitor RF power amplifier for 915 MHz on SKY130. You
drive CLK with the carrier and B5 to B0 with the amplitude code, and it delivers the
code's share of 11 dBm into 50 ohm: the output amplitude is close to code / 63 of its
full-scale value, and its phase moves by a few degrees over the codes. A polar
transmitter drives it directly: the phase-modulated carrier into CLK, the amplitude
code into B5 to B0, changed once a carrier cycle inside the code window.

Every figure names its source and its run:
- **extracted**: the whole amplifier on transistors, with the switch array as its
  C-only extraction from layout/array.py and the phase generator, the bit drivers and
  the output network as schematics with estimated wire loads. The drawn phase
  generator and drivers are not in these figures: with their extractions as they are,
  AM-PM fails at ss_cold (6.10 deg against 5 deg) and at ss_hot, and the CLK-to-UP
  delay, the code window's margins, H2 and the phase generator's power are worse than
  given here (design notes, Drawn blocks in the amplifier's rows);
- **schematic**: a block alone, on its schematic;
- **model**: the state-space model (danvera/model), with its parameters from block
  runs at the same corner.

Unless a figure says otherwise, its run is `signoff run signoff/danvera.toml` on
2026-12-23 on the build with the latch and its duty trim, and its bench is named beside
it; the `model` figures are from `signoff sim signoff/danvera.toml model` at the four
corners on the same build (that sign-off run's `model` bench was started outside the
project's Python environment and found no scipy).

## Using it

- **Supply.** One 1.8 V domain (1.7 to 1.9 V) for every block, -40 to 85 C. At code 63
  the amplifier draws 47.5 mW at tt (`codes`, extracted), of which the bit drivers
  take 10.7 mW, the units' final inverters 10.2 mW and the phase generator 2.0 mW
  (`model` block runs, tt). Decouple VDD at the array: the pfets draw their charge in
  edges of 22 to 52 ps (the gate ramps, `model` parameters). Every figure here is
  with VDD fed through 0.1 ohm, and AM-PM depends on it: with an ideal supply the
  latch build before its duty trim read 4.65 deg at ss_cold against 4.18 deg (`codes`,
  ss_cold, a scratch copy of the fixture, outside the sign-off; design notes, Phase
  generator latch), within the specification's 5 deg; the build as it stands reads
  4.19 deg with 0.1 ohm. The supply's droop at high codes slows the phase generator
  and the drivers and so delays code 63 against the low codes, which lag.
- **Carrier.** A 0 to VDD square wave at 915 MHz with 50 % duty into CLK; the benches
  drive it from 50 ohm with 50 ps edges. The phase of RFOUT follows CLK with a fixed
  delay of 0.23 to 0.39 ns over the corners (CLK to UP, `phasegen`), plus the AM-PM below. Stop the
  carrier low.
- **Code.** B5 (MSB) to B0, CMOS levels, launched on CLK's falling edge, for example
  by a kit flip-flop sky130_fd_sc_hd__dfxtp_1 clocked by the carrier's inverse; see
  the code window. The code is untrimmed: no predistortion is needed to meet the
  specification's INL and AM-PM, and the curves below give what is left.
- **Output.** RFOUT drives 50 ohm through L2 and Cm. It is DC-blocked by
  the array and swings about 1.2 V peak around 0 V at code 63, so the pad and its ESD
  protection must allow about -1.3 V. RFOUT carries its third harmonic at -30 to -33 dBc
  and its second at -40 to -46 dBc: the board needs a harmonic filter (see Harmonics).
- **Coils.** L1 (7.0 nH) and L2 (4.33 nH) are lumped coils of Q = 10 outside the drawn
  core, as the specification sets them; an integration must realise them with at
  least that Q.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V), one domain for every block |
| CLK | input | carrier, a 0 to VDD square wave at 915 MHz, 50 % duty; the splitter's inverter of 1.5/3.75 um and its pass gate into an inverter of 3.05/10 um: 32.0 fF at tt, 38.0 fF with the drawn phase generator (`phasegen`, the charge over CLK's high half over VDD) |
| B0 to B5 | input | amplitude code, B5 the MSB, CMOS levels; 1.85 fF each at tt (`step`), 4.3 to 4.5 fF with the drawn drivers; edges of at most 250 ps, 10 to 90 %, with the schematic blocks (with the drawn drivers and phase generator extracted as they are, attempt 1 of the design notes' Drawn blocks in the amplifier's rows, 292 ps edges leave -47 ps of margin to UP's rise at tt, `step`); change only inside the code window |
| RFOUT | output | into 50 ohm; DC-blocked by the array; swings 1.19 V peak around 0 V at code 63 at tt, 1.13 to 1.19 V over the corners (`codes`) |

RFOUT swings below VSS, so the pad and its ESD protection must allow about -1.3 V.
That choice is the SoC's.

## Performance

Whole amplifier (`codes`, `function` and `stress` benches, 2 cycles recorded after 4 to
settle, extracted):

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| output power at code 63 | 11.53 dBm | 11.07 dBm | 11.24 dBm | 11.52 dBm | at least 8 dBm |
| overall efficiency at code 63 | 29.9 % | 29.9 % | 31.7 % | 28.5 % | at least 25 % |
| supply power at code 63 | 47.52 mW | 42.68 mW | 41.93 mW | 49.85 mW | at most 50 mW, at tt only |
| efficiency at code 32 | 15.9 % | 15.7 % | 17.0 % | 15.1 % | stretch, at least 15 % |
| INL, codes 4 to 63 | 0.07 LSB | 0.05 LSB | 0.23 LSB | 0.11 LSB | at most 0.75 LSB |
| INL, worst of 8 mismatch samples | 0.08 LSB | 0.06 LSB | 0.24 LSB | 0.12 LSB | at most 0.75 LSB |
| AM-PM, codes 8 to 63 | 1.42 deg | 3.87 deg | 4.19 deg | 0.48 deg | at most 5 deg |
| AM-PM, worst of 8 mismatch samples | 1.56 deg | 4.21 deg | 4.57 deg | 0.58 deg | project row, at most 5 deg |
| leakage at code 0 | 127.6 dB | 126.3 dB | 130.1 dB | 130.0 dB | at least 45 dB |
| tracking, codes 21 and 42 | 0.07 LSB | 0.04 LSB | 0.23 LSB | 0.11 LSB | at most 1 LSB |
| H2 below the carrier, codes 32 and 63 | 44.2 dB | 46.4 dB | 41.6 dB | 40.5 dB | project row, at least 35 dB |
| H2, worst of 8 mismatch samples | 42.1 dB | 43.1 dB | 39.6 dB | 39.5 dB | project row, at least 35 dB |
| off switch's largest VDS | 2.07 V | 1.84 V | 1.84 V | 2.16 V | model domain 1.95 V |
| bottom plate above VDD | 0.27 V | 0.14 V | 0.14 V | 0.27 V | model domain 0.1 V |
| bottom plate below VSS | 0.14 V | 0.06 V | 0.07 V | 0.14 V | model domain 0.3 V |

The mismatch samples are the sign-off run's own (8 a corner, every corner); the INL, H2
and AM-PM rows judge them, and the nominal runs have rows of their own. With the latch
the phases' duty stays within 8.5 ps in every sample, and H2 stays 39.5 dB or more
below the carrier in every sample (28.9 dB with the previous NAND and NOR generator).
The leakage figure includes
the array's extracted coupling but no substrate coupling.

The switches leave the kit's SPICE-model domain at code 63 and at code 8: the bottom
plates rise 0.14 to 0.27 V above VDD just before the pfets turn on, and the off switch
sees up to 2.16 V at ff_cold. Figures in that region are the models' extrapolation,
and the pfet drains forward-bias their wells by up to 0.27 V. The design points tried
against it are in the design notes (Switch stress, and Design point with equal phases);
the rows stay open.

The model at every code, and against the transistors at codes 8, 32 and 63 (`model`,
which runs the block decks at the corner, the model at 64 codes, then the whole
amplifier at those codes on transistors with the `codes` bench's settling and window;
`signoff sim signoff/danvera.toml model` at the four corners, the present model):

| figure | tt | ss_hot | ss_cold | ff_cold | source | limit |
|---|---|---|---|---|---|---|
| output power at code 32, model | 5.68 dBm | 5.22 dBm | 5.45 dBm | 5.68 dBm | model | |
| output power at code 32, transistors | 5.66 dBm | 5.19 dBm | 5.42 dBm | 5.67 dBm | extracted | |
| model against transistors at code 32 | +0.02 dB | +0.03 dB | +0.03 dB | +0.01 dB | both | within 0.5 dB |
| INL at code 32, model | 0.080 LSB | 0.073 LSB | 0.274 LSB | 0.114 LSB | model | |
| INL at code 32, transistors | 0.068 LSB | 0.017 LSB | 0.231 LSB | 0.112 LSB | extracted | |
| model against transistors, INL at code 32 | 0.012 LSB | 0.055 LSB | 0.042 LSB | 0.002 LSB | both | project row, within 0.15 LSB |
| AM-PM at code 8, model | -0.98 deg | -3.62 deg | -4.22 deg | -0.04 deg | model | |
| AM-PM at code 8, transistors | -1.28 deg | -3.88 deg | -4.19 deg | -0.14 deg | extracted | |
| model against transistors, AM-PM at code 8 | 0.30 deg | 0.26 deg | 0.03 deg | 0.10 deg | both | project row, within 1 deg |
| output power at code 63 | 11.55 dBm | 11.08 dBm | 11.26 dBm | 11.54 dBm | model | |
| overall efficiency at code 63 | 30.5 % | 30.5 % | 32.6 % | 29.1 % | model | |
| overall efficiency at code 32 | 16.2 % | 15.9 % | 17.4 % | 15.4 % | model | |
| supply power at code 63 | 46.8 mW | 42.1 mW | 41.0 mW | 48.9 mW | model | |
| INL over all 64 codes | 0.08 LSB | 0.09 LSB | 0.27 LSB | 0.12 LSB | model | stretch, within 0.5 LSB |
| AM-PM over codes 8 to 63 | 2.25 deg | 4.68 deg | 5.06 deg | 1.11 deg | model | |

The model is a group of units a selected bit, each with that bit's own switch timing
from the drivers' run at the corner, and switches on their static curves, so that they
bend from their conductance into saturation (design notes, State-space model). It
follows the transistors' INL at code 32 within 0.055 LSB and their AM-PM at code 8
within 0.30 deg at every corner, so the stretch row's INL over 64 codes rests on a
model that holds the bow at code 32 (0.27 LSB at ss_cold, where the transistors read
0.23 LSB at code 32). Over all 64 codes it reads AM-PM up to 5.06 deg at ss_cold, at
code 16, where the transistors read 3.81 deg (`codes`, ss_cold; 4.19 deg at code 8):
its per-bit timing, taken at codes 63 and 4, misses the carry from 15 to 16 by a few
picoseconds (design notes, State-space model). That figure is the model's; the AM-PM
rows read the transistors.

## Curves

The model at all 64 codes (lines) and the transistors at the `codes` bench's eight
codes (points), at the four corners, drawn by danvera.plots from the `model` and `codes`
folders of the runs named above (nominal runs), which also gives the tables of
the Harmonics section.

![AM-AM and AM-PM against code](plots/transfer.png)

![INL against code](plots/linearity.png)

![Output power and overall efficiency against code](plots/power.png)

## Harmonics

The output network is a single L2-Cm low-pass section, so RFOUT carries harmonics of
the square-wave drive (`codes` records at codes 63 and 32, projected at 2 f0 and 3 f0
over the recorded cycles, danvera.plots; model alongside):

| corner | H2, code 63 | H2, code 32 | H3, code 63 | H3, code 32 | source |
|---|---|---|---|---|---|
| tt | -46.3 dBc | -44.2 dBc | -31.2 dBc | -31.4 dBc | extracted |
| ss_hot | -58.7 dBc | -46.4 dBc | -32.4 dBc | -32.6 dBc | extracted |
| ss_cold | -43.2 dBc | -41.6 dBc | -32.6 dBc | -32.9 dBc | extracted |
| ff_cold | -40.5 dBc | -41.0 dBc | -29.8 dBc | -29.9 dBc | extracted |
| tt | -49.6 dBc | -51.1 dBc | -31.4 dBc | -31.5 dBc | model |
| ss_hot | -45.0 dBc | -47.8 dBc | -32.7 dBc | -32.7 dBc | model |
| ss_cold | -51.6 dBc | -58.0 dBc | -32.8 dBc | -32.9 dBc | model |
| ff_cold | -59.1 dBc | -58.6 dBc | -29.8 dBc | -29.8 dBc | model |

H3 at 2.75 GHz is the largest, -29.8 dBc at ff_cold, and the model gives it within
0.1 dB. H2 at 1.83 GHz is -40.5 dBc at worst in the nominal runs and -39.5 dBc in the
samples (Performance): the latch's phases are equal to within 6 ps nominal and 8.5 ps
in every sample (`phasegen`), and the model, which sees the switches' duty only,
reads H2 lower at three corners, so what is left comes from edge shapes that the model
does not hold. The specification has no harmonic row. The board needs a low-pass harmonic filter
between RFOUT and the antenna, with its rejection at 1.83 and 2.75 GHz chosen for the
radio's regulatory limits, and its passband loss at 915 MHz counted against the output
power. The filter must present 50 ohm at 915 MHz, which the output network was matched
to.

## Layout

The array is 164.5 x 110.1 um (signoff's array.area_um2, 18107 um^2): an 8 x 8 grid of
19 x 9 um tiles, each a 60 fF MIM with its switches and final inverters beside it,
inside a ring of dummy MIMs whose plates are both on VSS. Bit 5 takes a checkerboard,
the smaller bits lie symmetric about the centre, bit 0 beside it and the spare dummy
opposite. TOP runs on metal 4 over the active units only (56.4 to 56.7 fF to VSS,
`array_ac`, extracted). The bit lines run in metal 3 between column pairs and join a
metal 2 trunk below the grid, where the ports are.

![Array layout](plots/array_layout.png)

The six bit drivers are one cell, `drivers`, of 109.5 x 27.2 um (signoff's
drivers.area_um2, 2976 um^2), drawn by layout/drivers.py and signed off alone by
signoff/drivers.toml. The bits stand side by side in one row, bit 5 on the left, each
drawn alike: the nfets under the pfets, gate bars on both sides of a channel of five
metal 2 tracks, and devices under 14 um in one finger and wider ones in fingers of at
least 7 um. UP and DNB run straight along the whole cell on metal 3. The ports, with x
measured from the cell's left edge (VSS rail centre at y = 0, VDD at y = 26.54 um):

| port | layer | edge | x (um) |
|---|---|---|---|
| PGI5, NGI5, PGI4, NGI4, PGI3, NGI3 | metal 2 | top | 14.47, 27.59, 43.48, 50.44, 61.93, 66.69 |
| PGI2, NGI2, PGI1, NGI1, PGI0, NGI0 | metal 2 | top | 77.30, 81.18, 91.79, 95.23, 105.40, 108.40 |
| B5, B4, B3, B2, B1, B0 | metal 2 | bottom | 0.75, 33.28, 53.49, 68.86, 82.91, 96.52 |
| UP, DNB | metal 3 | left, along the cell | y = 10.44 and 11.82 um |
| VSS, VDD | metal 1 | bottom and top rails | along the cell |

The outputs leave in the order of the array's metal 2 trunk, PGI5 to NGI0, so that each
bit line can run straight to its trunk line. Inside the cell the wiring (C-only
extraction, every capacitance counted in full) is 28.8 fF on UP and 25.2 fF on DNB, 5.95
fF of it between the two, on top of the NAND2 gates they drive; each line carries 5.8
(PGI0) to 40.7 fF (PGI5) and 4.2 (NGI0) to 22.8 fF (NGI5). That wiring is about the
same in every bit, so it slows the small bits most: into fixed loads that stand for
each bit's line and units (`drivers_cell`), the extracted cell's bit-to-bit skew is 16.6
ps at tt and 29.8 ps at ss_hot, against 2.7 and 5.3 ps for its schematic, with bit 0 the
latest. The drivers keep their schematic sizes until they are resized for their own
extraction beside the array (design notes, Bit driver layout).

![Bit driver layout](plots/drivers_layout.png)

The phase generator is one cell of 24.5 x 18.2 um (signoff's phasegen.area_um2, 447
um^2), drawn by layout/phasegen.py and signed off alone by signoff/phasegen.toml: the
nfets in one row and the pfets in one, five metal 2 track levels between them, every
device with its schematic's fingers. The two NANDs are one drawing placed twice in the
same orientation, the splitter's CT and CB paths use the same footprints, and the two
legs' stacked first stages are one drawing at their two sizes, so that the phases'
duty and non-overlap depend on the sizes rather than on the wiring. CLK enters on the
left edge and UP and DNB leave on the right, all on metal 2 (y = 8.65 um for CLK and
UP, 7.73 um for DNB, VSS rail at y = 0 and VDD at 17.6 um). Its wiring is 90.1 fF in
all (phasegen.wiring_fF): 8.3 fF on NA, 8.9 fF on NB, 6.2 fF on CT, 5.5 fF on CB, 7.0 fF
on UP and 3.2 fF on DNB.

![Phase generator layout](plots/phasegen_layout.png)

**The core as assembled.** layout/core.py places the three drawn blocks: the drivers
under the array's bus edge with each output below its metal 2 trunk line, and the
phase generator at the drivers' left end with its UP level with the drivers' UP line.
The core is then 184.0 x 139.2 um (25,600 um^2 as a bounding box; the blocks
themselves 18107, 2976 and 447 um^2). The routes it prints are 10.8 to 21.6 um from
each driver output to its trunk line (1.3 to 2.6 fF at 0.12 fF/um) and 2.5 and 4.8 um
for UP and DNB (0.3 and 0.6 fF); the amplifier's rows still use the earlier estimates
(5 fF a bit line, 20 fF on UP and DNB) with the schematics of the phase generator and
drivers, whose drawn cells already hold the wiring inside them.

![Core placement](plots/core_placement.png)

Pin loads from the extractions, at tt: CLK 38.0 fF with the drawn phase generator
extracted (attempt 1's configuration; 32.0 fF with its schematic; `phasegen`, the charge that the carrier source delivers
over CLK's high half over VDD); B0 to B5 4.3 to 4.5 fF with the drawn drivers as they are, extracted (`step`, tt, attempt 1 of the design notes' Drawn blocks in the amplifier's rows; 1.85
fF with their schematic; `step`).

## Code window

The IP has no retiming. A bit may change only while UP is low at the drivers'
NAND inputs, with 10 ps of margin, so that no pfet gate moves. At the NAND inputs this
window opens after CLK's falling edge by the CLK-to-UP-fall delay plus 10 ps, and
closes after CLK's next rising edge by the CLK-to-UP-rise delay less 10 ps (`phasegen`).
Each pin reaches its NAND inputs through a chain of inverters whose delay tracks the
CLK-to-UP delay (`step`, pin to NAND input at mid-swing), so the window at the pins
opens close to CLK's falling edge at every corner:

| corner | CLK fall to UP fall | CLK rise to UP rise | window at the NAND inputs, after CLK falls |
|---|---|---|---|
| tt | 290 ps | 304 ps | 300 to 840 ps |
| ss_hot | 363 ps | 386 ps | 373 to 922 ps |
| ss_cold | 359 ps | 378 ps | 369 to 914 ps |
| ff_cold | 233 ps | 236 ps | 243 to 772 ps |

The code chain is two inverters shorter than with the previous phase generator, whose
CLK-to-UP delay was 396 to 659 ps; the pins' own delay to the NAND inputs was not
measured again, and the `step` margins below judge the window at the NAND inputs.
Launch the code on CLK's falling edge, with edges of at most 250 ps (10 to 90 %), and
stop the carrier low. Each pin is one minimum inverter input, 1.85 fF at tt, so a kit
flip-flop (sky130_fd_sc_hd__dfxtp_1) clocked on CLK's falling edge drives it directly. The `step` bench launches
code 31 to 32 and back from such flip-flops and measures, at the NAND inputs, the
margins from UP's fall to the first bit leaving its rail and from the last bit
reaching its rail to UP's rise (extracted array):

| corner | margin to UP's fall | margin to UP's rise | crowbar | settling | with 250 to 292 ps pin edges |
|---|---|---|---|---|---|
| tt | 132 ps | 305 ps | 0.002 % | 2 cycles | 268 and 171 ps |
| ss_hot | 209 ps | 193 ps | 0.004 % | 2 cycles | 348 and 51 ps |
| ss_cold | 221 ps | 200 ps | 0.002 % | 2 cycles | 379 and 66 ps |
| ff_cold | 94 ps | 364 ps | 1.05 % | 2 cycles | 220 and 243 ps |

Settling counts the carrier cycles from the launch until the output amplitude stays
within half an LSB of its final value. Launched on CLK's rising edge instead, the code
reaches the NAND inputs while the pfets conduct, and the step draws up to 3.0 % of a
cycle's charge as crowbar current (3.03 %, ff_cold).

## Design choices

The unit capacitance and r_opt are checked by the model's design command, `make
design` (danvera.model.design, outside CI), whose table is doc/design.md. It runs the
`model` bench at tt and ss_hot, then sweeps r_opt from 10 to 50 ohm and Cu from 30 to
120 fF. Each point scales the switches, their bottom-plate parasitic and the drivers
with Cu, keeps L1's offset from resonance, and takes L2 and Cm from the Q = 10
formulas for its r_opt. It keeps the points with Pout63 of at least 8 dBm at ss_hot,
Ps63 of at most 50 mW at tt and eff63 of at least 25 % at both corners, and picks the
highest efficiency at code 32 at the worse corner (model):

| point | Pout63, ss_hot | Ps63, tt | eff63, tt / ss_hot | eff32, tt / ss_hot |
|---|---|---|---|---|
| as built: r_opt 25 ohm, Cu 62 fF (60 fF drawn, as extracted) | 10.45 dBm | 48.0 mW | 28.1 / 26.3 % | 14.9 / 13.6 % |
| the command's choice: r_opt 20 ohm, Cu 50 fF | 10.13 dBm | 45.0 mW | 29.6 / 26.7 % | 16.5 / 14.5 % |
| r_opt 10 ohm, Cu 60 fF | 10.93 dBm | 63.5 mW | 27.1 / 23.4 % | 16.4 / 13.7 % |

No point of the grid reaches the stretch goal of 15 % at code 32 at ss_hot: the best
is 14.5 %, on a ridge from r_opt 25 ohm with Cu 40 fF to 12.5 ohm with 80 fF (the
latter over the supply bound). The build keeps 25 ohm and 60 fF. The command's point gains 0.9 points at
the slow corner, which still misses the goal, while the switch stress, AM-PM and the
drivers were tuned on transistors at the built point (design notes, Switch stress and
Bit drivers); the command's point has not been simulated on transistors. The table and
doc/design.md are the command's run on the first extracted design point, with
full-width switches and the first latch's short pull-up, and have not been remade for
the present one; with equal phases and the 0.875x switches the transistors reach 15.9 %
at code 32 at ss_hot and 15.3 % at worst (ff_cold).

**Unit capacitance, 60 fF** (cap_mim_m3_1, 5.33 um square with the kit's 0.15 um
growth; 61.9 fF at tt with its extracted fringe, `model`). The plan's 100 fF kept the
switching loss at code 32 low, n (N - n) / N^2 times 63 Cu VDD^2 f. The smaller unit
was chosen for the switch stress: each selected switch slews less charge at low codes,
which buys back the AM-PM that the shorter non-overlap and the tuning nearer resonance
spend on keeping the bottom plates near the rails (design notes, Switch stress; 80 fF
gained 1.0 deg at code 8 at ss_cold). At 25 ohm the design command puts the
efficiency at code 32 highest near 40 fF (14.5 % at ss_hot, with Pout63 9.22 dBm);
60 fF costs 0.8 points there and gives 1.2 dB more output power at code 63.

**r_opt, 25 ohm.** In the series network the output power keeps rising as r_opt
falls (the design command at 60 fF: 10.93 dBm at ss_hot for 10 ohm against 10.38 dBm
for 25 ohm), while the supply power at tt passes 50 mW between 25 and 20 ohm (47.1 and
50.6 mW). 25 ohm keeps 3.06 dB of margin on Pout63 at ss_hot and 2.76 mW on Ps63 at tt
(`codes`, extracted). The output network
presents 25.02 + j0.02 ohm at X at tt (`outnet_ac`, schematic).

**Output network.** L2 4.33 nH and Cm 3.84 pF follow the Q = 10 formulas. The coils
are lumped with a series resistance of w0 L / 10, since they lie outside the drawn
core. Cm is three 25.15 um MIM squares, as the kit's generator allows 30 um a side at
most. The capacitor corner moves Cm from 3.39 pF (ff) to 4.31 pF (ss), and the
impedance at X from 28.1 to 22.2 ohm.

**L1, 7.0 nH, below resonance.** About 7.6 nH would resonate the extracted array with
TOP's wiring, 63 x 61.9 fF and 67.4 fF at tt (`model` parameters), so L1 sits 3.6 ohm
below resonance as built (5 ohm against the schematic's 3.83 pF). Below resonance the loop stays capacitive at every capacitor corner, and the tank
current opposes the bottom plates' edges at high codes, which delays them about as
much as the switches delay the edges at low codes. The first build sat 12 ohm below
resonance; this offset keeps AM-PM within 4.53 deg (ss_cold) and lowers the plates' excursions.

**Switches.** Per unit, a pfet of 22.3 um (six 3.72 um fingers) and an nfet of 5.25 um,
about 146 ohm each at tt (tables/ron.csv: 760 and 3260 ohm um), 0.875 times the first
drawn width: the narrowest that keeps AM-PM under 5 deg at the slow corners, since a
narrower switch slews its unit's charge for longer at low codes (design notes, Design
point with equal phases). Equal pull-up and pull-down keep the source impedance independent of the
code; all 63 in parallel give about 2 ohm.

**Final inverters**, in each unit: PG 10.9/3.5 um and NG 3.72/1.53 um (pfet/nfet),
0.875 times the first drawn sizes with the switches. The bit drivers are still sized
for the first sizes' inputs (17.9 fF on PGI and 6.56 fF on NGI, ip/drivers.spice), about
an eighth above the present ones.

**Bit drivers.** Each path is a NAND2 at a fanout of 4 and an inverter at a fanout of
3.5 into its load, the same in every bit and both paths. The load is 2^k unit inputs
with 4 fF of coupling each, the bit's line in the drawn array (15 to 151 fF), 5 fF of
route to the array's edge and 8 fF of the driver's own fixed parasitics. The
inverters' nfet widths (pfets 2.5 times), as built in ip/drivers.spice:

| bit | PGI inverter | NGI inverter |
|---|---|---|
| 0 | 3.305 um | 2.33 um |
| 1 | 5.815 um | 4.085 um |
| 2 | 9.28 um | 5.98 um |
| 3 | 16.28 um | 9.635 um |
| 4 | 29.26 um | 16.09 um |
| 5 | 56.72 um | 30.98 um |

The bit-to-bit skew is 9.4 ps at tt and 11.5 ps at ss_hot, over the architecture's
5 ps, and the pfet and nfet paths inside a bit differ by up to 12.9 ps (ss_cold)
against 10 ps (`bitdrv`, extracted array). The six drivers draw 10.7 mW at tt.

**Duty.** The first phase generator, a latch whose CLK-to-UP rise was slower than its
fall, let the pull-up conduct for only 36 to 45 % of the period; that short pull-up
made the INL bow at code 32 at the slow corners (0.62 LSB at ss_hot) and H2 of -23 to
-29 dBc (design notes, INL bow at the slow corners). The present phase generator gives
equal phases, and the bow is gone (0.23 LSB at worst).

**Phase generator.** The specification's cross-coupled NAND latch: a splitter gives CT
(two inverters) and CB (a pass gate and an inverter), NAND A takes CT and NB, NAND B
takes CB and NA, and each NAND's output is the other's tap. UP leaves NA through three
inverters and DNB leaves NB through four; each leg's first inverter pulls down through
two stacked nfets, so the edges that turn the switches off come late by about a NAND's
fall, and every stage of a leg has about the last stage's delay, so that the duty does
not drift at ss_cold (design notes, Phase generator latch). UP's high time and DNB's low
time differ by at most 6.0 ps nominal (5.3 ps at tt, 0.4 ps at ss_hot, -2.6 ps at
ss_cold, 6.0 ps at ff_cold) and by 8.46 ps in the worst of 8 samples (tt sample 1;
-8.43 ps in ss_cold sample 7; `phasegen`); the splitter's CT nfet and CB trim are set
for that drift over the corners. The non-overlap at mid-swing is 23.4 and 9.5 ps
on the two edges at tt, 28.5 and 6.7 ps at ss_cold, 32.2 and 13.0 ps at ss_hot, 9.8
and 2.3 ps at ff_cold, and at least 0.98 ps in every sample. The longest conduction
dead time at the switch gates is 17.5 ps (ss_cold); at ff_cold every edge overlaps
(`bitdrv`, extracted array), and the overlap draws at most 1.82 % of a unit's charge
per cycle as crowbar current. At the switch gates the two conduction phases differ by
3.9 ps at tt, 12.0 ps at ss_cold, 18.5 ps at ff_cold and 28.9 ps at ss_hot (`bitdrv`,
duty_error_ps, worst bit): the drivers add -6.9 ps at tt, -17.6 ps at ss_hot, -7.3 ps at
ss_cold and +12.4 ps at ff_cold on bit 5, a sign that changes with the corner. The phase
generator draws 2.01 mW at tt, over the architecture's 1.5 mW.

## The model

danvera/model is the amplifier's switched linear network, written for its series
tuning: the selected bottom plates, the unselected ones, TOP with its parasitic, the
one current through L1 and L2, and RFOUT on Cm and the load. The switches are
conductances that ramp over their gate edges; one carrier period is a sequence of
linear steps (pull-up, dead time or overlap, pull-down, dead time or overlap), and
the periodic steady state comes from their matrix exponentials. From it come the
output fundamental and harmonics, their phase, and the power the pfets draw; the bit
drivers', the units' final inverters' and the phase generator's power are added from
block runs. Without parasitics the equations keep a constraint in place of TOP's
capacitance, and the empty group is dropped at codes 0 and 63 (tests/test_model.py).

The `model` bench writes its parameters at each corner to params.txt in its run
folder and prints them: Cu, the bottom-plate and TOP parasitics and the switches'
on-conductances from the extracted array at f0 (benches/model/array.sp), Cm from the
output network at f0 (`outnet_ac`'s deck), the switch timing and the block powers from
a transient of the blocks at code 63 (benches/model/timing.sp), the conductance levels
of a unit's switches (benches/model/switch.sp), and L1, L2 and their resistors read
from the netlist as built. At tt: Cu 61.9 fF, a unit's bottom plate 20.8 fF, TOP
67.3 fF, a unit's switches 150 ohm (pfet) and 149 ohm (nfet), Cm 3.84 pF, pull-up
538.6 ps, dead times 1.2 and 3.5 ps.

All 64 codes take 1.4 to 2.7 times the one transistor transient at code 32 in the same
run (`model`, model_share_pct); the bench takes 143 s of CPU at tt, against 54 s for the
previous model with one group timed from bit 5 and linear switches.

A designer's slip in the output network moves the model with the circuit: one of Cm's
three squares typed 22.15 um in place of 25.15 um (tests/faults/cm_square_mistyped.patch)
took Cm to 3.55 pF, the model's output power at code 32 from 5.44 to 5.27 dBm and
at code 63 from 11.31 to 11.15 dBm, while the model stayed within 0.08 dB of the
transistors (`signoff sim signoff/danvera.toml model outnet_ac --corner tt` in a
patched copy, on the first extracted design point). The row x_resistance catches it at 26.95 ohm, and `signoff run` plants
it as a [[fault]].
