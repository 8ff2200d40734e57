# Danvera

Danvera is a 6-bit switched-capacitor RF power amplifier for the transmit path of a
915 MHz ISM radio on SKY130, run from one 1.8 V supply (1.7 to 1.9 V, -40 to 85 C).
The amplitude code of a polar transmitter drives its six bit pins directly, and it
delivers 11.5 dBm into 50 ohm at code 63 (tt). The array holds 63 unit capacitors of
60 fF in binary-weighted groups. The bottom plates of the n selected units switch
between VDD and ground at the carrier, the others stay grounded, so the fundamental on
the shared top plate is 2 VDD / pi times n / 63. L1 tunes the array in series, and an
L2 and Cm low-pass network transforms 50 ohm down to 25 ohm. L1 sits 3.6 ohm below
resonance with the extracted array, so the loop stays capacitive at every corner, which keeps AM-PM within 5 deg.
The array is drawn by one gdstk script, and every whole-amplifier figure is simulated
with its extraction. A state-space model (danvera/model) gives all 64 codes at each
corner from block runs at that corner, within 0.12 dB of the transistors at code 32.

```
          UP, DNB               PGI[k], NGI[k]          TOP          X
CLK --> phasegen ----> drivers -------------> array ------> L1 ----> L2 --+--> RFOUT --> 50 ohm
                                                                         |
B[5:0] -------------------^                                              Cm
                                                                         |
                                                                        VSS
```

| block | file | what it holds |
|---|---|---|
| `phasegen` | ip/phasegen.spice, layout/phasegen.py | splitter into CT and CB, cross-coupled NAND latch, a three-inverter UP leg and a four-inverter DNB leg; drawn and signed off alone (signoff/phasegen.toml), while the amplifier's rows still take its schematic |
| `drivers` | ip/drivers.spice, layout/drivers.py | six bit drivers, each the code pin's buffer chain, then PGI = B.UP and NGI = B.DNB, a NAND2 and an inverter each, scaled per bit |
| `array` | ip/array.spice, layout/array.py | 63 `unit` cells (MIM capacitor, pfet and nfet switch, final inverters), 37 dummies; drawn, C-only extraction |
| `outnet` | ip/outnet.spice | L1 and L2 as lumped coils of Q = 10, Cm as three MIM capacitors |
| `danvera` | ip/danvera.spice | the top level, with the estimated wiring outside the array |

## Model

danvera/model is the amplifier's switched linear network in Python (numpy, scipy),
one module a set of equations: `network` (Kirchhoff's equations of the series-tuned
array: a group of plates for each selected bit, the unselected plates, TOP, the one
coil current, RFOUT, with switches on their static curves and gates that couple
charge into their plates), `steady` (each bit's switch schedule over a carrier
period, with dead times and gate edges, and the periodic steady state by matrix
exponential), `amplifier` (output and supply power, efficiency, INL and AM-PM at any
code), `matching` (the Q = 10 formulas for Cm and L2), `params` (the parameter file),
`bench` (the `model` command bench), `design` (r_opt and the unit capacitance),
`switchwidth` (the switch width with r_opt and Cu, drive power against the switches'
loss) and `deadtime` (AM-PM and INL against the dead time).

The `model` bench runs short decks at the corner (benches/model/: a unit's switches
over their gates' travel, the extracted array and the output network at f0, the
blocks' switch timing of every bit and power at code 63, and bit 2's timing at code 4),
writes params.txt, reads L1, L2 and their resistors from the netlist as built and the
fixture's supply resistance from benches/amplifier.inc, evaluates all 64 codes, then
runs the whole amplifier at codes 8, 32 and 63 on transistors with the `codes` bench's
settling and window, and prints both. Against the transistors it reads (`signoff sim
signoff/danvera.toml model --corner tt,ss_hot,ss_cold,ff_cold`, extracted array, the
phase generator and drivers as schematics): INL at code 32 within 0.055 LSB (ss_hot;
0.27 against 0.23 LSB at ss_cold) and AM-PM at code 8 within 0.30 deg (tt; -4.22
against -4.19 deg at ss_cold) at every corner (rows model_inl32_err and
model_ampm8_err, at most 0.15 LSB and 1 deg), and output power at code 32 within 0.032
dB (row model_pout32). The stretch row inl64_model, 0.27 LSB at ss_cold, now rests on a
model that follows the transistors' INL and AM-PM (design notes, State-space model).
The bench takes 143 s of CPU at tt against 54 s for the previous model, and the model's
64 codes take 1.4 to 2.7 times the one transistor transient at code 32
(model_share_pct).

## Results

From `signoff run signoff/danvera.toml` on 2026-12-23 on the build with the latch and
its duty trim, at the four locked corners (tt 1.8 V 27 C; ss 1.7 V
85 C and -40 C; ff 1.9 V -40 C) and 8 mismatch samples at each corner; the `model` rows
from `signoff sim signoff/danvera.toml model` at the four corners with the present
model. The drivers were then six instances of one bit with its widths as parameters;
they are now one cell with the same widths on the 5 nm grid, which moves `bitdrv` and
`phasegen` at tt by rounding only. The worst corner is shown. "Extracted" means that
the array is its C-only extraction from layout/array.py, while the phase generator,
bit drivers and output network are schematics with estimated wire loads (signoff's
table says "on the schematic" for such a mix): the phase generator and the drivers are
drawn and signed off alone, but not in these rows: with their extractions as they
are, AM-PM fails at ss_cold (6.10 deg against 5 deg) and at ss_hot (design notes,
Drawn blocks in the amplifier's rows). The switches and final inverters are 0.875
times the first drawn width, and the phase generator is the specification's
cross-coupled NAND latch.

| figure | limit | result | where | bench | source | status |
|---|---|---|---|---|---|---|
| output amplitude follows codes 21 and 42 | at most 1 LSB | 0.23 LSB (0.07 at tt) | ss_cold | `function` | extracted | met |
| output power at code 63 | at least 8 dBm | 11.07 dBm (11.53 at tt) | ss_hot | `codes` | extracted | met |
| overall efficiency at code 63 | at least 25 % | 28.5 % (29.9 at tt) | ff_cold | `codes` | extracted | met |
| INL at codes 4 to 63 | at most 0.75 LSB | 0.23 LSB | ss_cold | `codes` | extracted | met |
| INL under mismatch, 8 samples at each corner | at most 0.75 LSB | 0.24 LSB | ss_cold | `codes` | extracted | met |
| AM-PM, codes 8 to 63 | at most 5 deg | 4.19 deg (1.42 at tt) | ss_cold | `codes` | extracted | met |
| carrier leakage at code 0 | at least 45 dB | 126.3 dB | ss_hot | `codes` | extracted | met |
| supply power at code 63 | at most 50 mW | 47.52 mW | tt | `codes` | extracted | met |
| model against transistors at code 32 | at most 0.5 dB | 0.03 dB | ss_hot | `model` | model and extracted | met |
| stretch: efficiency at code 32 | at least 15 % | 15.1 % (15.9 at tt) | ff_cold | `codes` | extracted | met (stretch) |
| stretch: INL over 64 codes, model | at most 0.5 LSB | 0.27 LSB (0.08 at tt) | ss_cold | `model` | model | met (stretch) |

The design targets that the architecture sets at the worst locked corner, beside the
limits (same run):

| figure | limit | target | result | status |
|---|---|---|---|---|
| Pout63 | 8 dBm | 9.5 dBm | 11.07 dBm (ss_hot) | met |
| eff63 | 25 % | 30 % | 28.5 % (ff_cold) | missed |
| Ps63 at tt | 50 mW | 45 mW | 47.52 mW | missed |
| INL, every mismatch sample at every corner | 0.75 LSB | 0.5 LSB | 0.24 LSB (ss_cold) | met |
| AM-PM | 5 deg | 4 deg | 4.19 deg (ss_cold) | missed |
| eff32 (stretch) | 15 % | 15 % | 15.1 % (ff_cold) | met |
| switch_vds, bot_above_vdd, bot_below_vss | as the rows | met | see below | two missed |

The project's own rows, from the architecture's budgets and the kit's model domain:

| figure | limit | result | where | bench | status |
|---|---|---|---|---|---|
| off switch's largest VDS, codes 8 and 63 | at most 1.95 V | 2.16 V (2.07 at tt) | ff_cold | `stress` | open, attempts in the design notes |
| bottom plate above VDD | at most 0.1 V | 0.27 V | tt | `stress` | open, attempts in the design notes |
| bottom plate below VSS | at most 0.3 V | 0.14 V | tt | `stress` | met |
| conduction dead time | at most 40 ps | 17.5 ps | ss_cold | `bitdrv` | met |
| crowbar charge, worst bit | at most 3 % | 1.82 % | ff_cold | `bitdrv` | met |
| bit-to-bit skew | at most 5 ps | 11.5 ps (9.4 at tt) | ss_hot | `bitdrv` | open |
| pfet and nfet paths inside a bit | at most 10 ps | 12.9 ps | ss_cold | `bitdrv` | open |
| phase generator power | at most 1.5 mW | 2.01 mW | tt | `phasegen` | open |
| UP and DNB non-overlap at mid-swing, every one of 8 mismatch samples | at least 0 ps | 0.98 ps | ff_cold | `phasegen` | met |
| the same, no mismatch | at least 0 ps | 2.31 ps | ff_cold | `phasegen` | met |
| UP's high time against DNB's low time, every one of 8 mismatch samples | at most 10 ps | 8.46 ps | tt | `phasegen` | met |
| the same, no mismatch | at most 10 ps | 6.0 ps | ff_cold | `phasegen` | met |
| H2 at RFOUT below the carrier, codes 32 and 63, every one of 8 mismatch samples | at least 35 dB | 39.5 dB | ff_cold | `codes` | met |
| the same, no mismatch | at least 35 dB | 40.5 dB (H3 29.8 dB at ff_cold) | ff_cold | `codes` | met |
| AM-PM, every one of 8 mismatch samples | at most 5 deg | 4.57 deg | ss_cold | `codes` | met |
| TOP parasitic | at most 100 fF | 56.6 fF | ff_cold | `array_ac` | met (also in signoff/array.toml) |
| divider ratio | at least 0.98 | 0.983 | ff_cold | `array_ac` | met |
| impedance at X | 24 to 26 ohm, within 1 ohm of real | 25.02 + j0.02 ohm | tt | `outnet_ac` | met (schematic) |
| code step from a kit flip-flop: margins to UP's edges | at least 10 ps | 94 ps | ff_cold | `step` | met |
| code step: crowbar charge | at most 3 % | 1.05 % | ff_cold | `step` | met |

The rows on the phases' duty and non-overlap, H2 and AM-PM read the 8 mismatch samples at
every corner, as the INL row does; the `codes` samples are the runs that the INL row
already makes (36 `codes` runs). The latch holds the phases apart and their duty within
10 ps in every sample: UP's high time against DNB's low time reads -8.43 ps in ss_cold
sample 7 and +8.46 ps in tt sample 1 at worst (-2.6 and +5.3 ps nominal there), with
the splitter's CT nfet and CB trim set for the duty's drift over the corners (design
notes, Phase generator latch, cut H). With the NAND and NOR generator
before it the same rows read up to 88.9 ps of duty, -3.95 ps of non-overlap, H2 of
28.9 dB and AM-PM of 5.05 deg in the samples.

Every miss is listed in signoff/pending with its reason.
`signoff run signoff/array.toml` signs off the drawn array alone: DRC clean in KLayout's
deck and in Magic's full rules, LVS matched, and its TOP parasitic row (SIGNOFF PASS).
`signoff run signoff/drivers.toml` checks the drawn bit drivers alone (layout/drivers.py):
DRC clean in both decks and LVS matched, with its one row open (SIGNOFF OPEN): into fixed
loads for each bit's line and units (`drivers_cell`, extracted), the bit-to-bit skew is
16.6 ps at tt and 29.8 ps at ss_hot against 5 ps, because the wiring that every bit
shares weighs most on the small ones and the drivers keep their schematic sizes until
they are resized beside the array (design notes, Bit driver layout). The amplifier's
rows still simulate the drivers' schematic.
`signoff run signoff/phasegen.toml` does the same for the drawn phase generator, with
its non-overlap row into fixed loads at the four corners (0.78 ps at ff_cold at least)
and a planted layout fault, a drain via left off UP's last inverter, caught by LVS
(SIGNOFF PASS; design notes, Phase generator layout). layout/core.py places the three
drawn blocks as the core would be assembled (doc/plots/core_placement.png, 184.0 x
139.2 um, 25,600 um^2 as a bounding box) and prints the routes between them, which the
estimated wiring in ip/danvera.spice is to use once the drawn blocks stand in the
amplifier's rows.
Five planted faults are caught in the same CI run: a spare dummy joined to TOP in the
layout script (LVS of the array), a drain via left off UP's last inverter in the phase
generator's layout script (its LVS), NAND A's feedback nfet typed 60 um for 6 um in the
latch (row phasegen_nonoverlap_nominal, -31.0 ps at ss_cold), the splitter's CB inverter
nfet typed 1.045 um for 3.045 um (row phase_duty_nominal, 129.6 ps at ss_hot), and one of Cm's three squares
mistyped 22.15 um for 25.15 um, which moves the model's Pout32 at tt from 5.44 to 5.27
dBm and is caught by the row x_resistance (26.95 ohm). The datasheet is doc/datasheet.md,
and the design command's table doc/design.md; the design's failures and attempts are in
doc/design-notes.md; the review findings R1 to R41, with the run or test that covers
each, are in doc/design_review.rst; the crossings of the corner ranges are in
doc/crossings.md (`make crossings` on the build with the latch, outside CI: every locked
row that it runs holds at the four crossings but the typical-only Ps63, 54.7 mW at
ff_highrc_cold; the project rows that miss there are listed in signoff/pending).

## Sign-off

The project needs the machine's `signoff` command (`signoff help`), which judges what
the project builds: it runs the benches at every corner and mismatch sample and holds
each figure to the specification's limits, which signoff/danvera.limits.toml copies
unchanged. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the list in signoff/pending.

## Use

The machine provides ngspice, Magic, Netgen, KLayout, the SKY130 kit under PDK_ROOT
and `signoff`. Set up the Python environment (numpy, scipy, pytest, matplotlib and
gdstk, pinned in requirements.txt), then run the test command, which is what CI runs:

```
make setup
make check
```

`make check` runs the unit tests of the measurement code and the model, draws the array
and the phase generator and the bit drivers (`make layout`, build/layout/array.gds,
phasegen.gds and drivers.gds from layout/array.py, layout/phasegen.py and
layout/drivers.py) and then runs `signoff run`
on every configuration in signoff/. `make run` simulates the whole amplifier at tt and
prints its table. `make tables` remakes the sizing tables in tables/ from the decks in
benches/tables/, `make layout-plot` the layout pictures, and `make plots` the
datasheet's curves in doc/plots/ (the `model` and `codes` benches at the four
corners, danvera.plots, which also prints the datasheet's harmonic tables). `make
design` runs the model bench at tt and ss_hot and writes doc/design.md: the sweep of
r_opt and the unit capacitance, the sweep of the switch width with both, and the sweep
of AM-PM and INL against the dead time.
Both are outside CI. `make crossings` runs each
block's shortest bench, `codes` and `stress` at the crossings of the corner ranges,
outside CI, and writes doc/crossings.md.

The whole-amplifier benches drive CLK from a 50 ohm source with 50 ps edges, the code
pins through 50 ohm and VDD through 0.1 ohm, and load RFOUT with 50 ohm. Each code is
a transient of its own on the KLU solver, its pins set by `alter`: 4 carrier cycles to
settle, then 2 whole cycles recorded at steps of at most 8 ps (5 ps in `stress`, whose
rows are peaks).
danvera.post projects v(RFOUT) on the carrier's cosine and sine (A = |I - jQ|), takes
the phase against the CLK source, and takes supply and carrier power as -mean(v i)
over the same cycles. The benches that probe the array's inner nets
(`bitdrv`, `step`, `stress`) assemble the amplifier from its blocks at their own top
level (benches/blocks.inc), because signoff renames those probes for the extracted
array only there.

| run | time, 8 cores |
|---|---|
| `signoff run signoff/array.toml` (DRC, LVS, extraction, `array_ac`, one fault) | 1 min |
| `signoff run -j 2 signoff/drivers.toml` (DRC, LVS, extraction, `drivers_cell` at four corners) | 18 s |
| `signoff run -j 2 signoff/phasegen.toml` (DRC, LVS, extraction, `phasegen_cell` at four corners, one fault) | 10 s wall |
| `make crossings` (`CROSSING_JOBS=6`, beside other jobs) | 22 min |
| CI (`.ci/run`), a fresh clone of 9fd70f9 (the same circuits as 27ed7ec, documents changed) with ../shared beside it and an empty HOME, nothing else running | 21 min 45 s wall, 80 core-minutes (user 4716 s + sys 78 s) |
| CI, a fresh clone of 27ed7ec (the drawn blocks signed off alone, the model with a group a bit) with an empty HOME, four simulations at once, nothing else running | 32 min 6 s wall, 120 core-minutes (user 7087 s + sys 87 s) |
| CI, a fresh clone of 5c68fa6 (the same circuits), while a sign-off run of three more simulations shared the machine | 32 min 1 s wall, 120 core-minutes (user 7121 s + sys 95 s) |
| CI, a fresh clone of be86bb2 (the latch with its duty trim), while other design jobs shared the machine | 27 min 3 s wall, 99 core-minutes (user 5845 s + sys 75 s) |
| CI, a fresh clone of c0ef4b6 (the latch before its duty trim), nothing else running | 21 min 1 s wall, 80 core-minutes (user 4723 s + sys 76 s) |

CI's CPU time must stay within 200 core-minutes, so that a 2-core machine finishes
inside CI's 120 minutes: 80 core-minutes on an idle machine take about 40 min on two
cores. The build with the present model read 120 core-minutes on 27ed7ec and 80 on
9fd70f9 (the same circuits), each on an idle machine, so it takes 40 min to about an hour
on two cores. The model bench at tt alone went from 54 to 143 s of CPU; the cause of the
spread between those two runs was not measured. The build
before the latch read 89 core-minutes (66340b0, idle machine) and 98 to 102
core-minutes while other simulations shared the machine. The CPU time of a simulation
grows with the machine's load: one `codes` run at tt took 93 s of CPU alone and 101 to
109 s with four at once on an idle machine, and an earlier CI of 021a7f3 read 219
core-minutes on a machine that other work loaded.
