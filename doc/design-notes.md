# Design notes

Each failure met while building the amplifier, with its cause and its fix. Figures
are from the schematic at the corner named, by the bench named.

## Phase generator

**Non-overlap too long in the first cut.** The first latch gave 59 to 63 ps of
non-overlap and 360 ps from CLK to UP at tt (`phasegen`), because every stage was
near minimum width at about 45 ps a stage. Stacked NAND nfets of 2 um, strong
delay-inverter pfets and weak devices on the ending edges brought it to 35 ps.

**Unequal edges.** The two edges' non-overlap read 43 and 52 ps (`phasegen`, tt)
because UPN and DNP fed equal buffers with unequal edge rates. A minimum nfet in the
first delay inverter and a wider pfet in the second equalised them.

**A measure caught the previous cycle.** One measurement window per bench gave a
CLK-to-UP delay of -800 ps. Each edge now has its own window, from 8 T and 8.5 T.

**Non-overlap against the corners.** With 35 ps of non-overlap at tt and the first
bit drivers, the conduction dead time was 17 to 22 ps at tt but 54 ps at ss_cold
(`bitdrv`). The mid-swing to threshold offset shrinks from about 16 ps at tt to about
5 ps at ss_cold, because |Vtp| is 0.85 V there. The non-overlap was retuned to 27 ps
at tt (DN NAND nfets 3 um, second delay-inverter pfet 4.8 um), for a dead time of 6 to
10 ps at tt, 24 to 28 ps at ss_cold and -2 to 11 ps at ff_cold, where the overlap
costs 0.003 % crowbar charge.

**Unequal loads on UP and DNB.** The scaled bit drivers load UP with 164 fF and DNB
with 76 fF, since PGI carries the larger load. A gate load of the difference on DNB
kept both buffers equal but raised the phase generator's power to 1.83 mW at tt, over
the architecture's 1.5 mW. The DNB buffer is now about half the UP buffer, at the same
fanouts, with no balance load: 1.45 mW at tt, and the non-overlap retuned to 27.8 and
27.3 ps (DN NAND nfets 2.85 um, second delay-inverter pfet 5.2 um).

**Unequal phases from the latch.** The cross-coupled NAND latch held UP high for
444.6 ps and DNB low for 615.6 ps of the 1093 ps period at tt, 392.2 and 661.2 ps at
ss_hot, 427.8 and 619.6 ps at ss_cold, 487.7 and 591.7 ps at ff_cold (`phasegen`,
schematic phase generator): a duty error of 104 to 269 ps, and 182 ps at the switch
gates at tt (`bitdrv`, extracted array). The two phases' edges came through
different stages. UP rose after DNN, DNP and DND, and fell after CLKD and UPN, and the
non-overlap trims had made those stages very unequal (a 0.42 um nfet into a 9 um
pfet, 0.84 um NAND pfets), so CLK to UP was 603 ps for the rise and 501 ps for the
fall at tt. Resizing the latch did not hold over the corners: the first delay
inverter's nfet at 0.8 um for 0.42 um moved the duty by 101 ps at tt and the
DNB-rise edge's non-overlap from 6.8 to 23.7 ps; the UP NAND's CLKD pfet at 0.5 um for
0.84 um left 39 ps at tt but 355 ps at ss_cold, since each of the latch's edges is a
slow edge into a ratioed stage, whose balance moves with the corner. The fix is a
gate version: UP = C and CD through a NAND, DNB = C or CD through a NOR, each with a
three-stage buffer, the non-overlap from the NAND's nfet stack and the NOR's pfet
stack. Both phases are then C's half period less the same kind of loss at each end.

**Duty against the corner.** The first gate version, with C and CD from inverters of
a third of today's widths, moved its duty error from -14.5 ps at ss_cold to +6.4 ps at
ss_hot (3.8 ps at tt, `phasegen`, schematic). At ss_cold the pfets' |Vtp| lowers the
gates' thresholds, and slow edges at C, CD, UPN and DNN turn that shift into time at
both ends of each phase. Three times the width in the input inverter and C brought
the two slow corners to -0.7 and +2.9 ps, with the stacks and CD retrimmed. The buffers' p to n ratio moves the duty
at every corner: pfets at twice the nfets left DNB's low time 8.5 to 10.6 ps longer
than UP's high time, pfets at 2.5 times left it 7.4 to 27.4 ps shorter (ss_hot and
ff_cold); 2.2 times is the built ratio. CD's inverter trims what is left.

**Latency of the gate version.** Without a delay line CLK to UP was 273 to 300 ps at
tt, about 200 to 300 ps less than the latch's. In the `step` run at tt with the latch,
the code from a flip-flop on CLK's falling edge left its rail 123 ps after UP's fall
and settled 395 ps before UP's rise; the shorter delay would have moved UP's rise
about 300 ps earlier while the code chain, which tracks the corner, stays where it is.
Four equal inverters at a fanout of 3 in front of the input inverter put CLK to UP at
503 and 515 ps at tt and 399 to 681 ps over the corners (`phasegen`).

**Power.** The gate version draws 1.80 mW at tt, the same as the latch (1.80 mW),
against the architecture's 1.5 mW. Without the delay line, and with two thirds of
today's front-end widths, it drew 1.69 mW. The row stays open.

## Bit drivers

**Skew at the slow and fast corners.** The first drivers (NAND2 and three inverters)
gave bits 0 to 4 their spare delay in a minimum-width first inverter with a fanout of
about 9. That stage tracks process, supply and temperature unlike bit 5's even taper,
so the bit-to-bit skew was 4.6 ps at tt but 30 ps at ss_cold and 33 ps at ss_hot, and
the paths inside a bit differed by up to 26 ps (`bitdrv`). Each bit is now a scaled
copy of one design, a NAND2 at a fanout of 4 and one inverter at a fanout of 3.5 into
its real load, in both paths. AM-PM at code 8 at ss_cold went from -15.9 to -11.9 deg.

**Small bits still late.** The scaled copies left bit 0 about 10 ps behind bit 5 at
tt, because a driver's junction perimeters and wiring do not shrink with its width.
The sizing formula now carries 8 fF of such fixed load, and the skew is 1.2 ps at tt.

**Skew at ff_cold.** The skew is 9 ps at ff_cold, with the bits' delays out of order
by up to 7 ps, and it did not change with an ideal supply. The kit's models are binned
by finger width, and the six bits' devices fall in different bins, which move apart at
the fast corner. Building every device of 0.7 um fingers, so that all share one bin,
made it worse (14 to 20 ps at every corner): the narrow bin is slower, and whole
fingers round the small bits' widths by up to 25 %. The continuous widths are kept and
the row stays open.

A third attempt put every finger of the NAND2s and inverters into one bin of the
kit's models (`bitdrv`, schematic, skew with path spread in brackets):

| fingers | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| one each, continuous widths (built) | 1.23 (4.43) | 6.09 (5.19) | 3.05 (6.57) | 9.03 (9.35) |
| in the 1 to 3 um bin, w/nf with nf = int(w/2.9)+1, no rounding | 3.39 (5.20) | 7.91 (8.31) | 7.90 (9.97) | 3.05 (3.77) |
| in the 3 to 5 um bin, widths under 3 um rounded up to one 3 um finger | 32.6 (20.3) | 41.8 (24.8) | 35.5 (24.0) | 24.2 (16.2) |

One bin takes the fast corner to 3.05 ps, but the shared drains of the wide bits'
fingers drop their junction load, so the small bits now lag at the slow corners,
and the path spread at ss_cold reaches 9.97 ps against its 10 ps. The driver sizing's
8 fF of fixed load no longer fits the fingered layout: at 12 fF (a copy of the sizes)
the 1 to 3 um bin gave 4.82 ps (spread 9.94) at ss_cold and 6.64 ps (4.56) at ff_cold.
The 3 to 5 um bin rounds bit 0's 1.2 to 2.7 um devices up by as much as 150 % and
breaks every row. Dead time stayed within 33 ps and crowbar at 0 % in the first two.
The single fingers are kept, since the 1 to 3 um bin lowers the worst skew only from
9.03 to 7.91 ps and leaves no margin on the path spread. The row stays open at 9.03 ps.

**Bench faults.** ngspice's control language has no max() or min() of two values
(vecmax and vecmin of a vector serve). A DC sweep of the threshold copies solved the
whole amplifier with gmin stepping at every point and had not finished after 11
minutes at ff_cold; the thresholds now come from slow gate ramps inside the transient.
At 50 mV across the copies the thresholds read 0.67 and 0.81 V at tt; the switch turns
on with the supply across it, so the copies now have the full supply.

**Heavy code pins.** Each code pin drove its NAND2s' static inputs directly, 88.6 um
of gate (about 110 fF) on B5. A kit flip-flop (sky130_fd_sc_hd__dfxtp_1) into 110 fF
takes about 1 ns from clock to Q, and its edge is as long, so a code launched on CLK's
falling edge was still moving while UP was high. Each driver now takes its pin on one
minimum inverter (1.85 fF, `step` at tt) and carries the code through six inverters
(three at a fanout of 6 with gate loads, then a taper at a fanout of 4) to the
static inputs. The chain's delay is close to the CLK-to-UP delay and tracks it over
the corners. In the first chain the smaller bits' pads loaded a minimum stage to bit
5's load, and their codes arrived 170 ps after bit 5's (760 against 590 ps from pin to
NAND2 input, `step`, tt). The stage before the last is now bit 5's in every bit, and
the bits arrive within 9 ps of each other (490 to 499 ps at tt).

**A supply node named vdd in a bench.** A deck whose supply node is `vdd` gets a
vector of that name from each transient, which hides the `vdd` parameter in the
control language, so `let half = vdd/2` became a waveform and every measure failed.
Benches name their supply nodes otherwise.

**Threshold copies at ff, 85 C and 1.7 V.** The crossings run (doc/crossings.md) gave
no `bitdrv` or `step` figures at ff_hot_1v7: the threshold copies' gate ramps start at
0.3 V of gate drive, where the fast, hot pfet copy already draws its 13.6 uA, so the
threshold measure failed and both benches stopped. The ramps of both benches now
start at 0.1 V; they are shared in benches/switches.inc.

**Drivers on the extracted array.** The drawn bit lines carry 15 to 151 fF (PGI) and
12 to 120 fF (NGI), against the 21 to 52 fF estimated, and every unit's gate nets are
heavier (PG 7.1 fF, NG 4.2 fF against 1 fF). With the schematic's sizes the skew on
the extracted array was 24.6 ps at tt (`bitdrv`), bit 5 the latest. The sizing formula
now takes each bit's extracted line (C-only, `signoff extract`), plus 5 fF of route
from the driver to the array's edge:

| `bitdrv`, extracted array | skew tt | skew worst | path spread worst | Ps63 tt (`codes`) | phase generator tt |
|---|---|---|---|---|---|
| schematic's sizes | 24.6 ps | | 12.8 ps (tt) | | |
| extracted lines | 12.9 ps | 16.9 ps (ss_cold) | 13.9 ps (ss_hot) | 48.1 mW | 1.63 mW |
| extracted lines and 4 fF a unit (built) | 9.2 ps | 11.9 ps (ss_cold) | 12.7 ps (ss_hot) | 49.1 mW | 1.80 mW |
| extracted lines and 8 fF a unit | 6.5 ps | | 10.3 ps (tt) | | 1.96 mW |

The large bits still lag, since each unit's input stub runs beside its PG and BOT
tracks, which swing against it. The 4 fF a unit stands for that coupling; it took
AM-PM at ss_cold from 4.71 to 4.17 deg (`codes`, extracted) for 1.0 mW of supply
power. 8 fF would take the phase generator and the supply power further over their
budgets. The bit_skew, path_spread and phasegen_power rows stay open.

**Probes below the top level.** signoff renames a probe of the array's inner nets
(xarr.xb5_0.bot becomes xarr.xb5_0_bot in the extracted netlist) only where the deck
itself instantiates the array. Through the danvera cell (xdut.xarr.xb5_0.bot) the
vector did not exist and the run failed. The benches that probe the array's nets
(`bitdrv`, `step` and `stress`) therefore assemble the amplifier from its blocks at
their top level (benches/blocks.inc), and copy the gate and plate nets through B
sources, whose names a control loop can build; `codes` and `function` keep the danvera
cell and probe no inner net.

**Crowbar on every bit.** `bitdrv` measured crowbar on bit 5's first pfet by its
device name, which the extracted array does not keep, and on a bit without overlap.
A replica switch pair per bit, outside the array, now follows that bit's gate nets
with half the supply across each switch; the smaller drain current while both gates
are past their thresholds is the overlap conduction. Counting the smaller current at
all times read 0.9 % at tt with positive dead time, from the gates' ringing coupled
through the gate-drain capacitance, so the overlap window was added.

## Array and output network

**Slow gate edges.** The first final inverters (6/2.5 um and 2.4/1.0 um) gave 48 to
52 ps rising edges at the switch gates; wider inverters gave 27 to 37 ps.

**Switches sized from an estimate.** The first switch widths came from 845 and
3700 ohm um; the on-resistance table gives 760 and 3260 ohm um above 5 um, so the
switches were resized for the same resistance.

**Title lines.** A source file whose first line was a bare title could not be read by
a plain `.include`, since ngspice reads it as a device. Every file in ip/ begins with
a comment line.

**A table with a text column.** The first table copier required every cell to be a
number and refused the delay table, whose first column names the cell. It now checks
each column that starts with a number, and refuses empty cells and ragged rows.

**Vectors lost between analyses.** Table and bench decks lost values made by `let`
after one analysis once the next one ran. They are carried in control variables.

## AM-PM

**Low codes lag.** The first whole amplifier gave -9.0 deg at code 8 against code 63
at tt (`codes`). The selected units' bottom plates switch 26 ps (rising) and 38 ps
(falling) later at code 8 than at code 63. At code 8 each selected switch must move
its whole unit's charge against a TOP that the 55 other units hold, and it does so in
saturation (about 3 mA for 157 fC); at code 63 TOP follows the bottom plates and the
tank current helps during the dead time. The dead time adds about 0.1 deg per ps.

Attempts, AM-PM at code 8 against code 63 from a two-code run of the whole amplifier
(schematic):

| attempt | tt | ss_cold | supply power at 63, tt |
|---|---|---|---|
| first integration | -7.0 deg | -15.9 deg | 41.3 mW |
| scaled drivers, 27 ps non-overlap | -5.8 deg | -11.9 deg | 41.6 mW |
| switches and final inverters 1.25 times (built) | -4.1 deg | -9.0 deg | 45.9 mW |
| switches and final inverters 1.5 times | -2.9 deg | -7.0 deg | 50.1 mW |
| 1.25 times, nfet 9 um and NG inverter 1.5 times | -3.3 deg | -7.3 deg | 49.2 mW |
| 1.25 times, nfet 12 um and NG inverter 2 times | -3.0 deg | -6.7 deg | 52.1 mW |

More switch width runs into the supply limit of 50 mW before ss_cold reaches 5 deg.
The slow corners are also the ones where the capacitor corner puts the array's
resonance with L1 at 859 MHz, below the carrier: the loop is inductive there, and
during the dead time the tank current pulls the bottom plates towards their next
level at high codes, which makes code 63 switch early. At ff the loop is capacitive
and AM-PM was 2.6 deg. So L1 is now tuned below resonance, and the loop is capacitive
at every corner; the tank current then opposes the edges at high codes and delays
them about as much as the switches delay the low codes' edges:

| L1 | tt | ss_hot | ss_cold | output power at 63, tt |
|---|---|---|---|---|
| 4.73 nH (resonant at tt) | -4.1 deg | | -9.0 deg | 12.09 dBm |
| 3.6 nH | -3.1 deg | -5.9 deg | -6.4 deg | |
| 3.0 nH | -2.6 deg | -5.0 deg | -5.1 deg | |
| 2.7 nH (built) | -2.3 deg | -4.5 deg | -4.4 deg | 11.77 dBm |
| 2.4 nH | -2.2 deg | -4.1 deg | -3.8 deg | |

At 2.7 nH the whole `codes` bench meets AM-PM at every corner (3.84 deg at ss_cold
with the phase generator's final sizes) for 0.3 dB of output power and 2.3 points of
efficiency at tt. The array's leftover reactance is about -j12 ohm at tt (15.5 ohm of
L1 against 27.4 ohm of the array) in series with the 25 ohm at X.

## Array layout

The array is drawn by layout/array.py (`make layout`). Each tile is 19 x 9 um: the
MIM unit, then the switch pair with the PG inverter and the NG inverter, each pfet
above its nfet with the gate bars, the BOT, PG and NG routes and the PGI and NGI stubs
in a 1.65 um channel between the rows, then half of a bit bus. Tiles are mirrored in
pairs of columns, which share a bus of met3 bit lines, and in pairs of rows, which
share the met1 rails and the taps. A ring of dummy units surrounds the 8 x 8 grid, and
TOP runs on met4 over the active units only. The figures below are from Magic's
capacitance extraction (`signoff extract`, drawn array) unless a bench is named.

**Local interconnect apart at the mirror line.** The first array failed li.3 in both
decks (20 places in KLayout's, 120 in Magic's), all on the line between mirrored
tiles: the substrate tap's li strip stopped 0.04 um short of the tile edge, so the
two strips were 0.08 um apart. The strip now runs to the tile edge and merges with
its mirror.

**Bench probe lost in the extraction.** `array_ac` could not run on the first
extracted array: ngspice had no vector xdut.xb5_0_bot. The 32 bit-5 units are
interchangeable, so the match cannot tell which drawn unit is xb5_0, and their inner
nets kept Magic's names (only the one bit-0 unit got its schematic names). Every
unit's BOT, PG and NG now carry a met2 label with the schematic's name (xb5_0_BOT),
and the extracted netlist has all 189 inner nets by name.

**Bit lines longer than needed.** In the first cut every trunk line ran to the left
edge and the bus lines sat at the least pitch, 0.74 um: the bit lines' wiring came to
432 fF, each capacitor counted once and without the coupling between the two lines of
one bit, which switch together. The trunk lines now span only their own bit's bus
lines, 1.2 um apart, and the bus lines spread over the bus region: 388 fF, against the
366 fF estimated. Bit 5's lines carry 151 fF (PGI5) and 120 fF (NGI5) each, with the
other lines grounded, against 52 fF estimated.

**Device wiring above the schematic's estimates.** The extracted loads per unit are
BOT 9.9 fF against the 4 fF estimated, PG 7.1 fF against 1 fF and NG 4.2 fF against 1
fF, because each drain stripe of the finger layout lies 0.21 um (met1) and 0.27 um
(li) from its source stripes over the whole finger width, and the gate fingers couple
to those stripes too. All switched wiring, each capacitor counted once, comes to 1.49
pF against the 0.74 pF estimated (cbot, cpg, cng and the bit-line loads), 0.75 pF
more, inside the 1.4 pF that the supply power at code 63 has room for. TOP to VSS is
52 fF in `array_ac` on the extracted array (52.1 to 52.6 fF over the four corners),
against the array row's limit of 100 fF and the 50 fF estimated. BOT to TOP adds 2.3
fF per unit outside the capm, the same on every unit.

## Bit driver layout

The six bit drivers are one cell, `drivers`, written with every width a number and
drawn by layout/drivers.py (`make layout`). The bits stand side by side in one row,
bit 5 on the left, and each is drawn alike: the code chain, the UP NAND2, the PGI
inverter, the DNB NAND2 and the NGI inverter, every gate an nfet below a pfet with one
metal 1 gate link between their bars, and the bit's nets on five metal 2 tracks in the
channel between the bars. UP and DNB run on metal 3 along the whole cell. PGI and NGI
leave on the top edge in the order of the array's trunk, the code pins on the bottom
edge. A device under 14 um is one finger, and a wider one is fingers of at least 7 um,
where the kit's widest model bin starts, so that each drawn finger simulates in the
bin of the schematic's single device: at tt and 1.8 V a 7.09 um pfet finger conducts
0.7 % more a um than one 141.8 um device, a 3.545 um finger 1.4 % less (an ngspice
operating point). Figures below are from
`signoff run signoff/drivers.toml` and `signoff sim signoff/drivers.toml drivers_cell
--schematic`, the drivers into fixed loads for each bit's line and units (the loads of
the sizing formula, less its 8 fF of the driver's own parasitics).

**Widths as numbers.** The six parameterised drivers became one cell with the
formulas' widths rounded to whole fingers on the 5 nm grid. `bitdrv` at tt (extracted
array, schematic drivers) moved by rounding only: skew 9.439 to 9.388 ps, path spread
10.37 ps in both, dead time 0.636 to 0.641 ps at most and -14.32 to -14.21 ps at
least, crowbar 0.089 to 0.081 %, driver power 10.6616 to 10.6615 mW. `phasegen` at tt
read 2.0126 to 2.0125 mW, 9.543 to 9.538 ps of non-overlap and 5.257 to 5.258 ps of
duty error.

**Via cut off the grid.** The first cell failed via.1a in KLayout's deck and via.1a +
2 x via.4a in Magic's, at the two stack vias of bit 0's DNB NAND2. The via sat at the
middle of a 1.165 um finger, 0.5825 um below the row's edge and off the 5 nm grid, so
its edges snapped to a cut narrower than 0.15 um. The via's centre is now snapped first, and
both decks are clean.

**UP and DNB coupled.** With the two metal 3 lines over channel tracks 1 and 3, 0.92 um
apart, the extraction gave 8.6 fF between them along the cell. They now run over tracks
0 and 3, 1.38 um apart, with the static code nets under UP: 5.95 fF between them, and
28.8 fF of wiring on UP and 25.2 fF on DNB in all.

**Small bits late after extraction.** The drawn cell's skew is 2 to 13 times its
schematic's, with bit 0 the latest (`drivers_cell`):

| corner | skew, schematic | skew, extracted | path spread, schematic / extracted | bit 0 and bit 5 slowest edge, extracted |
|---|---|---|---|---|
| tt | 2.72 ps | 16.56 ps | 1.87 / 4.72 ps | 146.8 and 132.8 ps |
| ss_hot | 5.33 ps | 29.76 ps | 2.05 / 6.23 ps | 184.3 and 158.9 ps |
| ss_cold | 1.75 ps | 22.45 ps | 2.27 / 6.47 ps | 187.9 and 166.8 ps |
| ff_cold | 8.35 ps | 18.21 ps | 8.40 / 9.92 ps | 124.3 and 106.2 ps |

The cause is the wiring. Every bit has the same tracks, gate links and output run,
and only the finger stripes grow with its width, so the wiring weighs most on the small
bits: 4.7 fF on bit 0's UP NAND2 output is a third of its inverter's input (3.305 um at
4.34 fF/um), where bit 5's 35.6 fF is a seventh, and PGI0's 5.8 fF is 12 % of its line's
load, PGI5's 40.7 fF 5 %. The sizing formula carries 8 fF of fixed load on the line
only. The tt run's deck with the extracted netlist's capacitors removed (ngspice,
outside signoff) gives 4.2 ps, and bit 5 then leads by 4 ps, since its fingers share
their drains. The sizes are kept as the schematic's until the drivers
are placed beside the array and resized for their own extraction and the routes
between the blocks; row cell_skew stays open in signoff/pending. The schematic misses
it too at ss_hot and ff_cold, from the model bins (Bit drivers, above). Into these
loads the cell draws 13.83 mW at tt extracted, against 13.18 mW on the schematic.

## Switch stress

The selected bottom plates left the rails just before each edge. Bench `codes` records
the bottom plate of one unit of every bit and prints, over the selected bits at codes 8
and 63, the largest excursion above the VDD pin, the largest below VSS, and the largest
|VDS| of an off switch (rows switch_vds, bot_above_vdd and bot_below_vss, the kit's
SPICE-model domain for the 1.8 V devices). As built, on the schematic:

| `codes`, schematic | above VDD | below VSS | off-switch VDS |
|---|---|---|---|
| tt | 0.373 V | 0.438 V | 2.229 V |
| ss_cold | 0.261 V | 0.354 V | 2.047 V |
| ss_hot | 0.187 V | 0.359 V | 2.052 V |
| ff_cold | 0.415 V | 0.370 V | 2.309 V |

**Cause.** At code 63 TOP follows all 63 plates, so nothing holds a selected plate but
its own switches. As PG rises, the pfet's gate charge leaves through its channel into the
plate (by estimate about 0.8 mA a unit for the 40 ps edge of the 25.5 um pfet) and drops
across the pfet's growing resistance: at ff_cold the plate is 0.05 V above VDD while PG
is still at 0.26 V, and it keeps rising until the nfet conducts. NG's fall and the start of PG's fall
push the plate below VSS at the other edge in the same way, and the capacitive loop's
tank current adds to both. At code 8 the unit's own capacitor against a TOP that the
other units hold takes most of that charge, and the excursions are 2 to 6 times smaller.
L1 at resonance alone (4.73 nH) took ff_cold from 2.309 to 2.240 V only (two-code copy of
`codes`, codes 8 and 63, ff_cold, schematic), because the gate charge dominates.

**What moves it.** From two-code copies of `codes` and copies of `bitdrv` (schematic):
- A shorter non-overlap lets the incoming switch conduct before the plate has gone far.
  20 ps of overlap at tt took both excursions under 0.2 V (0.071 and 0.195 V at code 63),
  but the dead time moves by about 25 ps from ss_cold to ff_cold, and that overlap gave
  10.7 % crowbar charge at ff_cold.
- With more than about 13 ps of overlap on the UP-fall edge the dead-time measure of
  `bitdrv` finds the next cycle's NG edge and reads about 1080 ps. A shorter DNB-rise
  edge than in the attempts below takes the path spread past 10 ps at ff_cold (10.09 ps
  with the second delay pfet at 10 um). Their trims sit at both bounds.
- Faster incoming than outgoing gate edges (final inverters reshaped) took the plate
  below VSS to 0.04 V at ss_cold, but put the pfet and nfet paths 23 to 50 ps apart.
- Every cure makes code 63 switch earlier and costs AM-PM. Smaller unit capacitors buy
  it back, since each selected switch slews less charge at low codes: 80 fF in place of
  100 fF gained 1.0 deg at code 8, ss_cold.

Attempts, each `codes` and `bitdrv` at the four corners on the schematic (worst corner
in brackets; Ps63 at tt):

| design point | AM-PM | above VDD | below VSS | off-switch VDS | Ps63 | Pout63 |
|---|---|---|---|---|---|---|
| as built: Cu 100 fF, L1 2.7 nH, DN NAND nfets 2.85 um, second delay pfet 5.2 um | 3.84 deg (ss_cold) | 0.415 V (ff_cold) | 0.438 V (tt) | 2.309 V (ff_cold) | 45.8 mW | 11.68 dBm (ss_hot) |
| 1: Cu 80 fF, L1 3.88 nH (the same 12 ohm below resonance), DN NAND nfets 5 um, second delay pfet 9 um | 4.17 deg (ss_hot) | 0.275 V (tt) | 0.447 V (ss_cold) | 2.138 V (ss_cold) | 44.0 mW | 10.90 dBm (ss_hot) |
| 2: as 1, Cu 60 fF, L1 5.83 nH (12 ohm below) | 3.03 deg (ss_hot) | 0.281 V (tt) | 0.413 V (ss_cold) | 2.126 V (tt) | 43.4 mW | 10.65 dBm (ss_hot) |
| 3 (built): as 2, L1 7.0 nH (5 ohm below) | 3.97 deg (ss_hot) | 0.215 V (tt) | 0.284 V (tt) | 2.101 V (ff_cold) | 44.3 mW | 10.56 dBm (ss_hot) |

Attempt 1 cut the plates' float at tt and ff_cold, but its shorter UP-fall edge raised
the plate below VSS at ss_cold. Attempt 2 spent the smaller units on AM-PM margin and
lowered ss_cold a little. Attempt 3 spent that margin on tuning 7 ohm closer to
resonance. Its overlap at ff_cold is 4 to 16 ps by conduction (`bitdrv`, dead time
-15.5 to -4.2 ps), with 1.55 % crowbar charge on bit 5 and a path spread of 9.69 ps;
the dead time is 21.4 ps at most (ss_cold). The mid-swing non-overlap of UP and DNB is
5.2 ps at ff_cold and 9.98 ps at ss_hot (`phasegen`), under the 10 ps of the project's
non-overlap row, because the switches are meant to overlap there, and the phase
generator draws 1.499 mW at tt against its 1.5 mW. Overall efficiency at code 63 is 29.7 % at
worst (ss_hot) and INL 0.55 LSB (ss_hot), against 31.7 % and 0.14 LSB as built; the
INL's cause was not isolated.

The design point of attempt 3 at each corner (`codes`, schematic):

| corner | above VDD | below VSS | off-switch VDS | code 8 above VDD | AM-PM |
|---|---|---|---|---|---|
| tt | 0.215 V | 0.284 V | 2.074 V | 0.172 V | 1.08 deg |
| ss_cold | 0.129 V | 0.258 V | 1.952 V | 0.129 V | 3.88 deg |
| ss_hot | 0.139 V | 0.140 V | 1.839 V | 0.139 V | 3.97 deg |
| ff_cold | 0.211 V | 0.200 V | 2.101 V | 0.124 V | 0.90 deg |

The plate below VSS is now inside its 0.3 V at every corner. The off switch's VDS is
met at ss_hot only (1.952 V at ss_cold), and the plate above VDD is over its 0.1 V at
every corner, at code 8 as well, where the unit's gate charge alone lifts it 0.12 to
0.17 V. At ff_cold the supply leaves 0.05 V of VDS for any excursion. Both rows stay
open: a cure needs the switches to overlap at every corner, which the crowbar charge at
ff_cold and the path spread bound, or a tuning near resonance, which AM-PM bounds.

On the extracted array (`stress`, the sign-off run named in the README) the same
design point, with the drivers sized for the extracted lines, gives 0.14 to 0.23 V above
VDD, 0.13 to 0.22 V below VSS and an off-switch VDS of 1.84 to 2.13 V, the worst at
ff_cold. The stress figures moved to a bench of their own, `stress`, because `codes`
reaches the array through the danvera cell, where signoff does not rename the plates'
probes for the extracted netlist.

## Power room for extraction

Before the array is drawn, `codes` ran at tt and ss_cold with every estimated wire load
doubled (cbot, cpg, cng, ctop and the twelve bit-route capacitors in the array, the UP
and DNB routes in the phase generator), on a copy of the schematic cells of the design
point above; the drivers kept their sizes.

| `codes`, schematic | estimated loads: tt | doubled: tt | estimated loads: ss_cold | doubled: ss_cold |
|---|---|---|---|---|
| supply power at code 63 | 44.3 mW | 46.3 mW | 39.1 mW | 40.5 mW |
| AM-PM | 1.08 deg | 3.15 deg (code 15) | 3.88 deg | 6.99 deg (code 15) |
| output power at code 63 | 11.35 dBm | 11.34 dBm | 11.09 dBm | 11.02 dBm |
| INL | 0.16 LSB | 0.15 LSB | 0.54 LSB | 0.62 LSB |
| off-switch VDS | 2.074 V | 1.967 V | 1.952 V | 1.813 V |

The supply has 5.7 mW of room at tt, and doubling every load costs 2.0 mW of it. AM-PM
has none: at ss_cold code 15 goes from 3.53 to 6.99 deg and code 8 from 3.88 to 6.11
deg, since the drivers are sized for the estimated routes and the small bits' routes
weigh most. The design as first built (Cu 100 fF, L1 2.7 nH) loses as much under the
same doubling (`codes`, ss_cold, schematic copy: AM-PM 3.84 to 6.35 deg, supply power
42.6 to 44.3 mW), so the stress cure above costs 0.6 deg of it. The layout must keep
its route capacitance near the estimates, and the drivers' sizing formula must take the
extracted routes. The larger plate capacitance also keeps the bottom plates nearer the rails.

**Smaller units in the same tiles.** The switch-stress attempts took the unit from
100 to 60 fF (5.33 um capm). The script's CAP value changed and nothing else: the tile
keeps its 19 x 9 um pitch, set by the devices, so the plates now sit further apart.
TOP to VSS reads 56.4 to 56.7 fF and each BOT 10.9 fF (`array_ac` and the extraction,
signoff/array.toml), and the array stays DRC clean and matched.

## Crossings

`make crossings` ran each block's shortest bench, `codes` and `stress` on the extracted
array at the four crossings of the corner ranges (doc/crossings.md). On the first
extracted design two rows that held at every locked corner missed there: eff63 was
23.3 % at ss, 1.7 V, 85 C with low res and cap (slow switches and drivers with Cm 12 %
low, 28.1 ohm at X), and the plate fell 0.39 V below VSS at ss, 1.7 V, -40 C with low res
and cap. Equal phases and the 0.875x switches mend both: the rerun of 2026-12-22 reads
eff63 26.7 % and 0.17 V below VSS there, and every locked row holds at every crossing.
The supply power at code 63 reaches 54.3 mW at ff, 1.9 V, -40 C with high res and cap,
a row that the specification bounds at tt only.

On the NAND and NOR generator two project rows missed at a crossing only: H2 read 34.7 dB
below the carrier at ss_lowrc_cold, and the phases' duty 12.4 ps at ff, 1.7 V, 85 C.
The rerun of 2026-12-23 on the latch (cut H) reads H2 at least 37.5 dB (ss_lowrc_cold)
and AM-PM at most 2.46 deg at the crossings, but the duty 20.7 ps at ff_hot_1v7
(section Phase generator latch, cut H); it stays listed in signoff/pending. The stress
rows (2.09 V and 0.37 V), bit skew, path spread and phase generator power miss at the
crossings as at the locked corners, the stretch eff32 reads 13.9 % at ss_lowrc_hot,
and the typical-only Ps63 reaches 54.7 mW at ff_highrc_cold; the tt-only row on the
output network's resistance at X reads 22.2 to 28.1 ohm there, as the capacitor corner
moves Cm.

## State-space model

The model (danvera/model) takes its parameters from block runs at the corner and is
compared with the whole amplifier at code 32 by the `model` bench. Figures here are
from `signoff sim signoff/danvera.toml model --corner tt` (and the three other corners
where named) with the extracted array, while the bench was being built.

| attempt | switch timing from | Pout32 model against transistors | Ps63, model against transistors (tt) |
|---|---|---|---|
| 1 | a threshold that a line through the conductance at full drive and 0.3 V below extrapolates to | -0.14 dB at tt | 40.9 against 49.07 mW |
| 2 | the gate voltages at 20 % and 80 % of full conductance, from a DC sweep of a unit's switches | -0.08 dB at tt, -0.12 at ss_hot, -0.09 at ss_cold, -0.03 at ff_cold | 48.0 against 49.07 mW, with the gate drive |

- **Threshold (attempt 1).** The nfet's conductance flattens above about 1.4 V of gate
  drive, so the line through 1.5 and 1.8 V reached zero at -0.10 V. The model then
  saw the switches overlap by 25 ps on both edges, where the gates show a dead time of
  about 3 ps. Fix: the model's conductance ramps linearly over a gate edge, so the
  ramp is placed by the gate's crossings of the levels at which the switch reaches
  20 % and 80 % of its full conductance, and extrapolated to 0 and 100 %.
- **Supply power (attempt 1).** The model's supply at code 63 was 8 mW short. The
  units' final inverters sit inside the array and draw from its supply, and the
  network has no gate drive. Fix: the timing deck drives a replica of one unit's two
  final inverters from copies of bit 5's lines, loaded by the gates of the unit's
  switches and by the unit's extracted PG and NG wiring (the extracted capacitors on
  xb5_0_pg and xb5_0_ng); 63 times its power, 11.5 mW at tt, joins the bit drivers'.
- **INL and AM-PM, open.** The model's INL and AM-PM are 2 to 4 times smaller than the
  transistors' at the slow corners: INL 0.18 against 0.62 LSB and AM-PM 2.9 against
  4.3 deg at ss_hot, INL 0.32 against 0.57 LSB at ss_cold. It also misses the AM-PM
  step between codes 15 and 16, where every bit changes. The model has one selected
  group with bit 5's timing, so it holds no bit skew (11.9 ps at ss_cold), and its
  switch is a conductance, which misses the saturated slewing of a switch that moves
  its own unit against a TOP that the others hold (section AM-PM). Output power and
  efficiency agree within 0.12 dB and 0.7 points at every corner. The stretch row
  inl64_model therefore reads the model alone and is not the transistors' INL over
  64 codes. The model's supply is ideal, while the benches feed VDD through 0.1 ohm:
  the `codes` bench at ss_hot with that resistor at 1 uohm (a scratch copy, not
  committed) read INL 0.57 LSB against 0.62, so the supply droop is not the cause.
  The same run read AM-PM 4.89 deg against 4.31 deg: the 0.1 ohm damps the phase
  shift of the low codes, and the datasheet states the supply impedance with it.
- **Duty, found by the model; open.** The pfets conduct for only 396 to 494 ps of the
  1093 ps period (`model` parameters: 448.5 ps at tt, 396.2 at ss_hot, 425.6 at
  ss_cold, 493.6 at ff_cold), and the nfets for the rest less the dead times. The phase
  generator makes it: its CLK-to-UP rise is 102 ps longer than its fall at tt and 154 ps
  at ss_hot (`phasegen`: 603.3 against 501.4 ps, 794.9 against 640.6 ps), so UP is high
  for half a period less that difference, which matches the pull-up time within 6 ps at
  every corner. The same model with equal pull-up and pull-down (a study on the sign-off
  run's parameters, not a transistor run) gives:

  | corner | Pout63 | eff63 | eff32 | Ps63 | H2 at code 63 |
  |---|---|---|---|---|---|
  | tt, as built | 11.31 dBm | 28.1 % | 14.9 % | 48.0 mW | -24.8 dBc |
  | tt, equal | 11.65 dBm | 29.5 % | 15.8 % | 49.6 mW | -59.6 dBc |
  | ss_hot, as built | 10.45 dBm | 26.3 % | 13.6 % | 42.2 mW | -22.6 dBc |
  | ss_hot, equal | 11.25 dBm | 29.2 % | 15.4 % | 45.6 mW | -48.1 dBc |

  A balanced phase generator would meet the stretch row eff32 at every corner in the
  model (15.0 % at ff_cold) and take H2 below -48 dBc. It would also raise Ps63 at tt
  by 1.6 mW, where the transistors already read 49.07 mW against 50, and move the
  switch timing that the stress, crowbar and AM-PM rows were tuned to. It is not built:
  it needs its own pass through those rows on transistors.
- **Wall time.** numpy's BLAS started a thread for every core on 5 x 5 matrices and
  made the model about 13 times slower in wall time; the bench's command and the
  Makefile set OPENBLAS_NUM_THREADS=1.

### Bit groups and slewing switches

The model now has one group of units a selected bit, each on its own bit's gate timing,
and switches that slew: each switch follows its static curve, straight pieces between
eight drain voltages (25 mV to 1.8 V) that bend from its conductance into saturation,
set by the gate's progress over its edge from tables of the switch deck (a gate sweep
at 10 mV and a drain sweep at each of twelve gate drives), with the charge that the
gate couples into the plate (from the gate-drain capacitance, the drain at either
rail). The `model` bench
compares the model's INL at code 32 and AM-PM at code 8 with the transistors' at the
same corner (rows model_inl32_err and model_ampm8_err). Each step below is one
`signoff sim signoff/danvera.toml model --corner tt` (extracted array) at the commit
named; transistors: INL 0.068 LSB at code 32 and AM-PM -1.28 deg at code 8 (for
9f108b7, whose bench ran code 32 alone, from the `codes` bench at tt, which the new
bench's runs of codes 8, 32 and 63 read within 2e-5 LSB and 1e-5 deg).

| model | INL at 32, model | AM-PM at 8, model | INL error | AM-PM error |
|---|---|---|---|---|
| one group timed from bit 5, linear switches (9f108b7) | -0.010 LSB | -1.65 deg | 0.078 LSB | 0.37 deg |
| a group a bit, switches saturating at limits set at 20, 80 and 100 % conductance (de83aba) | -0.026 LSB | -3.71 deg | 0.094 LSB | 2.43 deg |
| as above, with the switch tables and the gate coupling (the tree before 1f1f234, one timing run) | -0.027 LSB | -3.38 deg | 0.096 LSB | 2.10 deg |
| as above, each bit's edges moving with the selected units (6b23307) | -0.020 LSB | -1.43 deg | 0.088 LSB | 0.15 deg |
| as above, with the fixture's supply resistance (e815252) | +0.005 LSB | -1.25 deg | 0.063 LSB | 0.03 deg |
| as above, each switch on its static curve in eight straight pieces (3a07a75) | +0.080 LSB | -0.98 deg | 0.012 LSB | 0.30 deg |

At ss_cold (`--corner ss_cold`, 6b23307, the one run at that corner, before the supply
resistance and the curves) the model read INL 0.129 against 0.231 LSB at code 32
(error 0.102 LSB) and AM-PM -5.11 against -4.19 deg at code 8 (error 0.91 deg): both
rows held there, the AM-PM one with 0.09 deg to spare. The model as it stands has run
at tt only; ss_cold, ss_hot and ff_cold are still to be run.

- **Slewing alone overstated the low codes' lag.** With the switches slewing, code 8
  lagged code 63 by 3.71 deg in the model against 1.28 deg on transistors. The model's
  plates at code 8 and 63 crossed mid-swing within 1 to 5 ps of the transistors'
  (the `stress` bench's records at tt), which ruled out the switch law. Cause: the
  gates switch 5 to 11 ps earlier at low codes than at code 63, whose timing the model
  applied to every code. The timing deck at code 8 (a scratch copy, tt) put bit 3's
  crossings 5.0 to 11.4 ps earlier than at code 63; at code 32, UP's fall came 6.8 ps
  and DNB's fall 7.3 ps earlier, so the phase generator's load from the drivers' NAND
  inputs carries most of it, while a replica of the unit's gate drive with its plate
  held still moved as the array's gates did (its plate's own Miller coupling is 0 to
  4 ps). With bit 3's timing as measured at code 8 the model read -0.82 deg. Fix: the
  timing deck runs code 4 after code 63, and every bit's timing fields move linearly
  with the selected units between the two (bit 2's change). That line puts bit 3's
  crossings at code 8 within 1.2 to 2.6 ps of the direct run and bit 5's at code 32
  within 3.6 ps; code 15's come up to 5 ps earlier than it says, and code 42's bit 1
  is 2.6 ps later than at code 63 on one edge, so the code's pattern, not only its
  weight, moves the edges.
- **The plates' overshoot.** At code 63 the transistors' plate rises 0.25 V above VDD
  before it falls (2.046 V at tt, `stress`), and the model without coupling stayed at
  1.82 V, falling 5 ps early. The gate-drain capacitance of the turning-off pfet (15 fF
  with the drain at VDD, as the channel empties, 1.7 fF off) puts 17.7 fC into the plate
  at tt. With the coupled charge the model reads 2.042 V there and falls within 1.7 ps
  of the transistors.
- **A saturated switch through zero.** A saturated switch whose voltage passed
  through zero inside one interval stayed a current source: with intervals of 20 ps
  the model read INL -0.67 LSB at code 48. Its excess is now taken in its current's
  direction, so the sign change ends saturation. Intervals of 5 ps on the edges and
  10 ps elsewhere read the 1.25 and 2.5 ps ones within 0.0007 LSB and 0.007 deg (tt
  parameters), at 2.2 times less time than 2.5 and 5 ps.
- **Equal groups crossing together.** Six groups with one timing read code 63 5e-4 off
  one group of 63 units, because each switch's change of mode split the interval in
  turn and ran out of splits. Switches that cross within 1e-9 of an interval now
  change together; the two agree within 3e-13.
- **Held nfets.** Letting the unselected nfets saturate too moved AM-PM by 0.02 deg at
  most at tt; they stay linear, which also keeps a path for the coil current in the
  network without parasitics.
- **The fixture's supply.** The timing deck fed the phase generator, the drivers and
  the array through 0.1 ohm each, while the whole-amplifier fixture feeds all three
  through one 0.1 ohm, and the model's supply was ideal. The timing deck now has the
  fixture's one resistor (read from benches/amplifier.inc), and the model's plates
  switch to VDD less the code's mean droop. At tt the INL error fell from 0.088 to
  0.063 LSB and the AM-PM error from 0.15 to 0.03 deg.
- **INL low by 0.06 LSB.** With the supply resistance the model still read the bow at
  code 32 0.063 LSB low at tt (and 0.10 LSB low at ss_cold before it). Bit 5's units
  carry the array's mean BOT-to-TOP wiring (1.757 fF a unit against 1.758 fF, the
  extraction), so the bits' weights were not it. Cause: the switch's conductance falls
  5.5 % from 10 to 80 mV across it (the switch deck's drain sweep at full drive, tt),
  which a straight conductance up to one limit left out, and at code 63 each switch
  carries twice code 32's coil current, so code 63 is compressed more. The model with
  its conductances 2.8 % lower at code 32 and 5.5 % lower at code 63 read 0.071 LSB in
  place of 0.005 (a study on the same parameters). Fix: each switch follows its drain
  sweeps as straight pieces between 25 mV and 1.8 V, a piece a mode; at tt the INL
  error fell to 0.012 LSB, the AM-PM error rose to 0.30 deg, and the model's 64 codes
  took 25.5 s in place of 12.7 s.
- **Switch width (the design review's R19).** `make design` now sweeps the switch
  width with r_opt and Cu (danvera.model.switchwidth). On the tt run's parameters
  (e815252, standing in for both corners; `make design` itself, which runs the bench
  at tt and ss_hot and then about 240 s of sweeps, was not run) the as-built point
  (25 ohm, 60 fF) draws 20.2 mW of gate drive against 5.2 mW lost in the switches at
  code 63; half as wide, 10.1 against 6.1 mW, with code 8 5.0 deg behind code 63; 1.5
  times as wide, 30.3 against 4.8 mW and 56.5 mW of supply.
- **Cost.** The bench took 54.1 s of CPU at tt before (9f108b7, `/usr/bin/time signoff
  sim ... model --corner tt`) and 143.3 s after (3a07a75; 152.5 s at e815252, 129.0 s at
  6b23307 and 115.7 s at ss_cold there, on a shared machine whose load moves a run by
  10 to 20 %): the transistor runs of codes 8, 32 and 63 take 44 to 53 s, the timing
  deck's two transients about 61 s, the model's 64 codes 26 s. The timing deck runs on KLU, which gives Sparse
  1.3's 61 figures to six digits in 60.8 s against 75.0 s (scratch copy, tt).
- **The 1.7 V corners.** The first run at ss_hot and ss_cold stopped in the bench:
  the switch deck swept each drain over the supply, 0 to 1.7 V there, short of the
  model's last break at 1.8 V, and the bench refused the curve. The drain sweeps now
  span 1.9 V at every corner (an off switch sees more than VDD across it). With that,
  at the four corners (`signoff sim signoff/danvera.toml model --corner
  tt,ss_hot,ss_cold,ff_cold`, extracted array, the phase generator and drivers as
  schematics): INL at code 32 against the transistors' 0.012 LSB (tt), 0.055 (ss_hot),
  0.042 (ss_cold; 0.274 against 0.231 LSB) and 0.002 LSB (ff_cold); AM-PM at code 8
  0.30, 0.26, 0.03 (-4.22 against -4.19 deg) and 0.10 deg; output power at code 32
  within 0.032 dB. The stretch row inl64_model reads 0.27 LSB at ss_cold, where the
  previous model read 0.12 LSB against the transistors' 0.23 at code 32. Over all 64
  codes the model reads AM-PM 5.06 deg at ss_cold at code 16, where the transistors read
  3.81 deg: the per-bit timing taken at codes 63 and 4 misses the carry from 15 to 16.

## Cost of the whole-amplifier transient

One `codes` run (8 codes, one transient each) cost 900 s of CPU at tt and 857 s at
ss_hot with Sparse 1.3 and steps of 5 ps (`signoff sim ... codes --samples 0`,
extracted array, on a shared 8-core machine under full load; extraction and projection
take about 11 s of it). The sign-off runs `codes` 36 times. Each setting below is one
`codes` run at tt and at ss_hot, extracted, against that reference; each cell reads
tt / ss_hot. The middle rows are the same decks run by ngspice alone.

| setting | CPU | largest INL change (LSB) | largest AM-PM change (deg) | Pout63 (dB) | Pout32 (dB) | eff63 (points) | Ps63 (mW) |
|---|---|---|---|---|---|---|---|
| Sparse 1.3, 5 ps (reference) | 900 / 857 s | | | | | | |
| KLU, 5 ps | 691 / 624 s | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| KLU, 10 ps | 346 / 340 s | 0.0027 / 0.0045 | 0.049 / 0.034 | -0.0004 / -0.0032 | -0.0003 / -0.0020 | -0.012 / -0.020 | +0.017 / +0.000 |
| KLU, 20 ps | 230 / 193 s | 0.016 / 0.052 | 0.114 / 0.139 | +0.0045 / -0.0163 | +0.0055 / -0.0038 | -0.079 / -0.121 | +0.190 / +0.036 |
| KLU, 8 ps, record from 7.99 cycles (built) | 375 / 378 s | 0.0020 / 0.0014 | 0.022 / 0.019 | +0.0006 / -0.0023 | +0.0010 / -0.0020 | -0.004 / -0.016 | +0.014 / +0.002 |
| as built, 10 cycles, 2 recorded (not built) | 311 / 295 s | 0.0021 / 0.0016 | 0.024 / 0.022 | +0.0006 / -0.0023 | +0.0011 / -0.0020 | -0.004 / -0.016 | +0.014 / +0.002 |

KLU gives the reference's figures to six digits. The built setting takes 2.4 times
less CPU at tt and 2.3 times less at ss_hot.

- **Steps of 20 ps.** AM-PM moved by 0.14 deg and INL by 0.05 LSB (ss_hot). Cause:
  the simulator's own error, not the projection's: the 5 ps records thinned to every
  second point read Pout within 0.0002 dB and AM-PM within 0.0002 deg of the full
  ones, and the error grows faster than the square of the step (0.024 deg at 10 ps
  against 0.139 at 20 ps, code 32, ss_hot). The record was also short: the first point
  fell 1.7 to 2.0 ps after cycle 8, and danvera.post refused 3.998 cycles. Fix: 8 ps,
  which keeps AM-PM within 0.022 deg of 5 ps at both corners.
- **Record starting after the window.** With `tstart` at exactly 8 cycles the first
  point fell 0.5 ps (5 ps steps) to 2 ps (20 ps steps) later, and the window was held
  at 3.9996 cycles. Fix: the record starts at 7.99 cycles; the window is 4 whole
  cycles and its first edge is interpolated.
- **Peaks at 8 ps.** The `stress` bench on the same fixture read its peaks up to 7 mV
  lower at 8 ps than at 5 ps (tt, extracted: switch VDS 1.993 against 2.000 V, plate
  below VSS 0.204 against 0.211 V). Fix: `stress` keeps 5 ps (`set maxstep = 5p`); on KLU it reads Sparse's peaks to
  six digits (tt, extracted: 2.00047 V) in about 132 s of ngspice CPU against 154 s.
- **Settling.** A run of 24 cycles at 10 ps recorded from t = 0 (tt and ss_hot,
  extracted) shows the amplitude at code 63 steady to 0.1 mV from cycle 5 (1.1685 V at
  tt, 1.0524 V at ss_hot): the cycle-to-cycle movement of 0.7 % at code 63 that an
  earlier design point showed is gone. Over windows of 4 cycles, from cycles 5 to 9 on
  Pout63 moves by less than 0.001 dB and INL by less than 0.002 LSB. AM-PM keeps a slow tail of
  about 10 cycles: from cycles 8 to 12 to cycles 20 to 24 it moves by -0.008 deg at tt
  and -0.020 deg at ss_hot (worst code, 4.337 to 4.317 deg). Eight cycles to
  settle and 4 recorded stay. 8 settled and 2 recorded (10 cycles) read within
  0.003 deg and 0.0002 LSB of them (last table row, ngspice alone, about 17 % less
  time); it needs danvera.post's window of 2 cycles, and the stress peaks over 2
  cycles, which no run has checked.

**Two recorded cycles, and the code pins set by alter.** Mismatch at every corner makes
36 `codes` runs. The sign-off run of 2026-12-22 with 4 settle and 4 recorded cycles took
315 core-minutes, and its `codes` folders held about two thirds of the run's job time
(wall times of the run's folders, under a full machine). Each setting below
is one `codes` run at tt and ss_hot on the extracted array, all three started together
on the same machine (`signoff sim ... codes --corner tt,ss_hot -j 2`, CPU of both
corners), against the 4 + 4 cycles of the sign-off run; each cell reads tt / ss_hot:

| setting | CPU | Pout63 (dB) | Pout32 (dB) | INL (LSB) | AM-PM (deg) | eff63 (points) | H2 (dB) |
|---|---|---|---|---|---|---|---|
| 4 settle, 4 recorded (reference) | 620 s | | | | | | |
| 4 settle, 2 recorded | 514 s | -0.0003 / -0.0041 | -0.0002 / -0.0043 | +0.0002 / -0.0007 | +0.006 / +0.004 | -0.003 / -0.021 | -0.05 / -0.07 |
| as above, code pins set by alter (built) | 490 s | the same to six digits | | | | | |
| 3 settle, 2 recorded | | -0.014 / -0.040 | -0.014 / -0.042 | -0.001 / -0.004 | +0.028 / -0.013 | -0.09 / -0.20 | -0.90 / -0.85 |
| 3 settle, 1 recorded | | -0.026 / -0.071 | -0.027 / -0.073 | -0.002 / -0.002 | +0.045 / -0.031 | -0.18 / -0.35 | -1.59 / -1.50 |

A record of 12 cycles from t = 0 at code 63, ss_hot, shows why three cycles are too few:
the first cycle holds the phase generator's latency, and the amplitude then reads 0.908,
1.082, 1.121, 1.129, 1.1306 and 1.1309 V over cycles 1 to 6, a fifth of the error left
after each cycle. H2, 40 dB under the carrier, takes the decaying envelope's leakage
into its bin and moves by 0.9 dB when the window starts at cycle 3. Four cycles to
settle stay, and the window is 2 cycles. `alterparam` with `reset` re-read the netlist for
every code; `alter` on the six pin sources gives the same figures and saves 5 % more.
The `stress` peaks over 2 cycles read within 0.1 mV of 4 cycles (tt and ff_cold) and
`function` within 0.003 LSB.

**The code step.** `step` ran three transients of 26 cycles at 5 ps steps on Sparse 1.3
and took 1530 s of CPU at ss_cold and ff_cold together. On KLU with each code held for 6
cycles in place of 10, 8 and 8 it took 990 s, started beside the reference. Held for 5
cycles, it reads the reference's margins within 0.23 ps, its crowbar within 0.001
points and its settling counts exactly (`signoff sim ... step --corner ss_cold,ff_cold`);
at steps of 8 ps the rising-edge launch's crowbar fell from 0.50 to 0.28 % at ss_cold,
so the steps stay at 5 ps.

## INL bow at the slow corners

**The bow comes from the short pull-up phase; open.** At ss_hot the INL is a bow that
peaks at code 32 (`codes`, ss_hot, extracted array: 0.14, 0.24, 0.41, 0.62, 0.49 LSB at
codes 4, 8, 16, 32, 48), and under mismatch it reaches 0.40 to 0.93 LSB there against
0.10 to 0.12 at ff_cold. Each split below is one `codes` run at ss_hot on a scratch
copy of the sources (not committed); "ideal lines" drives every bit's PGI and NGI from
bit 5's driver, always selected into bit 5's load, through ideal switches on the code,
so that the bits cannot skew, and its supply figures carry that extra driver. The
CLK runs lengthen the carrier's high time at the fixture; `phasegen` at ss_hot read UP
high 392, 512 and 555 ps and DNB low 661, 542 and 499 ps at +0, +100 and +134 ps, and
the table's phases are interpolated from these.

| run | array | change | INL at 4 / 8 / 16 / 32 / 48 (LSB) | AM-PM worst | Pout63 | eff63 |
|---|---|---|---|---|---|---|
| as built | extracted | none | 0.14 / 0.24 / 0.41 / 0.62 / 0.49 | 4.31 deg | 10.45 dBm | 26.3 % |
| L1 at resonance | extracted | 7.6 nH, 4.37 ohm | 0.14 / 0.24 / 0.42 / 0.63 / 0.50 | 4.66 deg | 10.20 dBm | 25.5 % |
| ideal lines | extracted | no skew between bits | 0.14 / 0.25 / 0.45 / 0.65 / 0.54 | 6.37 deg | 10.54 dBm | 25.5 % |
| ideal lines, late pfet turn-off | extracted | as above, pfets off 30 ps later | 0.07 / 0.12 / 0.21 / 0.29 / 0.23 | 4.63 deg | 10.64 dBm | 25.4 % |
| CLK high +56 ps | extracted | UP high about 460 ps, DNB low about 590 ps | 0.05 / 0.08 / 0.14 / 0.24 / 0.21 | 3.78 deg | 11.02 dBm | 28.4 % |
| CLK high +112 ps | extracted | UP high = DNB low, about 527 ps | -0.01 / -0.02 / -0.03 / 0.00 / 0.03 | 3.31 deg | 11.21 dBm | 29.0 % |
| as built | schematic | none | 0.11 / 0.20 / 0.36 / 0.51 / 0.44 | 2.37 deg | 10.59 dBm | 29.8 % |
| half switches | schematic | unit switches and final inverters halved | 0.23 / 0.44 / 0.80 / 1.29 / 1.30 | 9.65 deg | 9.58 dBm | 33.1 % |

Cause. The phase generator holds UP high for 392 ps and DNB low for 661 ps at ss_hot
(`phasegen`), because UP's rise waits for DND, behind the minimum-width nfet of the
first delay inverter (section Phase generator, Unequal edges). The bottom plates are
then high for 404 to 428 ps, a duty D of 0.37 to 0.39, where a unit's fundamental, 2 VDD / pi
sin(pi D), moves by pi cot(pi D) / T = 0.12 % for each picosecond of its pulse width;
at D = 0.5 it does not move to first order. The plates' pulse width falls with the code
(as built, extracted: falling mid-swing crossing 391 ps after the window start at codes
15 and 16, 381 at 32, 371 at 48, 363 at 63; rising crossing within 11 ps), because the
pull-down edge comes early at high codes: the selected plates float for the 30 ps
between the pfets' and the nfets' gate edges (UP-fall to DNB-fall 37.8 ps, the other
edge 1.7 ps) while the tank current, in proportion to the code, moves them, and an
nfet at low code slews its own unit's charge, Cu VDD (1 - n/63), in saturation at
small overdrive. The 5 to 19 ps of width between codes 16 to 48 and code 63 account
for 64 to 83 % of the bow through sin(pi D) alone; the CLK +56 ps run (D = 0.44, the
cotangent 0.48 times, the width change 0.80 times) reads 0.39 times the bow at code
32, as that product predicts. Mismatch acts the same way: a bit whose driver or
final inverters shift its pulse width by 1 ps moves code 32 by 0.02 LSB at D = 0.37.
At +112 ps the plates are high for 549 to 565 ps (D = 0.50 to 0.52) and their width
still falls by 10 ps from code 16 to 63, but the fundamental no longer follows it.
The same run with 8 mismatch samples reads INL 0.033 to 0.097 LSB and AM-PM 2.95 to
3.79 deg, against 0.40 to 0.93 LSB as built.
Neither skew between bits (ideal lines: no change) nor the tuning of L1 makes the bow.
Half-width switches slew for longer (41 ps of width between codes 15 and 63) and
double it.

Fix, to be built: a phase generator whose two phases are equal at every corner, so
that D is 0.5 less the non-overlaps: two legs of the same circuit, each phase started
by its own NAND and ended by its own clock edge through the same number of stages, with
equal non-overlaps on both edges, which also shortens the float at the pull-down edge.
A CLK duty trim is no cure: it needs 112 ps at ss_hot and 70 ps at ss_cold.
At ss_cold a second cause remains, not isolated: equal UP and DNB phases (+70 ps)
read INL 0.22 LSB and +100 ps 0.19 LSB (`codes`, ss_cold, extracted), against 0.57 as
built, although at +100 ps the plates are already high for 587 to 603 ps (D = 0.54),
where the pulse width would bend the line the other way. With equal
phases the supply power at code 63 rises (45.5 against 42.2 mW at ss_hot, extracted),
and tt has 0.9 mW of room against 50 mW, so the design point must also take the switch
stress, crowbar, AM-PM and supply rows through it again.

## Design point with equal phases

Equal phases removed the INL bow, so the switch width was chosen against the supply
power, the efficiency and AM-PM, at the Cu of 60 fF that the array is drawn for. The
runs are `codes` on the extracted array at ss_hot, each with the switches and final
inverters scaled together, the bit drivers resized for the new unit inputs, and the
clock's high time 100 ps longer in the fixture as a stand-in for equal phases until the
new phase generator existed (the last row has it):

| point | Pout63 | eff63 | Ps63 | INL | AM-PM | eff32 |
|---|---|---|---|---|---|---|
| as built: 1x, L1 7.0 nH, previous phase generator | 10.45 dBm | 26.3 % | 49.07 mW (tt) | 0.62 LSB | 4.31 deg | 13.8 % |
| 0.5x, previous phase generator | 9.38 dBm | 29.1 % | 29.7 mW | 1.40 LSB | 13.25 deg | 15.8 % |
| 0.5x, clock +100 ps | 10.21 dBm | 32.1 % | 32.6 mW | 0.27 LSB | 11.16 deg | 17.0 % |
| 0.75x, clock +100 ps | 10.88 dBm | 31.1 % | 43.9 mW (tt) | 0.10 LSB | 6.21 deg | 16.5 % |
| 0.75x, L1 6.6 nH, clock +100 ps | 10.98 dBm | 31.3 % | 40.0 mW | 0.09 LSB | 5.73 deg | 16.7 % |
| 0.75x, Cu 45 fF, L1 9.45 nH, clock +100 ps | 10.40 dBm | 28.8 % | 42.9 mW (tt) | 0.09 LSB | 5.13 deg | 15.7 % |
| 0.875x, clock +100 ps | 11.07 dBm | 30.2 % | 42.4 mW | 0.07 LSB | 4.64 deg | 15.95 % |
| 0.875x, equal-phase generator (built) | 11.07 dBm | 30.1 % | 47.25 mW (tt) | 0.04 LSB | 4.31 deg (4.51 at ss_cold) | 15.9 % |

**Narrow switches slew.** Halving the switches saved 19 mW of gate drive but took AM-PM
to 11 to 13 deg. At low codes each selected switch slews its own unit's charge,
Cu VDD (1 - n/63), at its saturation current, so the low codes' edges come late by that
time over the switch's width. Tuning further below resonance (6.6 nH) and smaller units
(45 fF) each bought back only 0.5 to 1.1 deg, and the smaller units cost 2.3 points of
efficiency in the longer L1's loss. So the width sets AM-PM, and 0.875 times is the
narrowest that keeps AM-PM under 5 deg at the slow corners with about 0.5 deg to spare.
The targets of 45 mW at tt and 4 deg at the worst corner are missed by 2.3 mW and about
0.5 deg, and are not rows.

**Stress at the new point.** With the narrower switches and the new phase generator,
whose UP-fall to DNB-fall non-overlap is 14.6 ps at ff_cold against 9.4 ps before, the
plate rose further above VDD at code 63. Attempts, `stress` and `bitdrv` at ff_cold,
extracted array, 0.875x switches (tt in brackets):

| attempt | above VDD | below VSS | off-switch VDS | crowbar | cost |
|---|---|---|---|---|---|
| A: PG pfet 10.9 um (scaled with the rest) | 0.334 V (0.282) | 0.138 V (0.115) | 2.228 V (2.077) | | |
| B: as A, L1 7.3 nH | 0.325 V | 0.131 V | 2.219 V | | no gain: the float is not the tank current's |
| C: PG pfet 6.51 um, a slower PG rise | 0.171 V (0.179) | 0.074 V (0.059) | 2.066 V (1.974) | 4.48 % | crowbar over 3 %; H2 33.9 dB at ss_cold |
| D: PG pfet 3.9 um | 0.089 V | 0.057 V | 1.985 V | not run, above C's | |
| E: PG pfet 8.75 um | 0.283 V | 0.080 V | 2.177 V | 2.34 % | H2 35.5 dB at ss_cold |

A slower PG rise keeps the pfet on while the nfet turns on, so the plate at code 63
has nowhere to float, and D meets the plate rows with 0.089 V above VDD. The same
overlap is crowbar current and stretches the plate's high time, which raises H2, so
every point that gains on stress loses the crowbar row or H2 first. A is built: it
keeps the crowbar and H2 rows with room, and the stress rows stay open with their best
figure from the built point. A cure needs the outgoing switch to turn off slowly only
while the plate would float, which a gate-drive change inside the unit cell would give,
not a sizing.

**Four settle cycles.** The sign-off run of the 0.875x design point took 352
core-minutes with 8 settle cycles, over CI's 200. The fixture now settles for 4 cycles
and records 4. `codes` at ss_cold, extracted, moved from 8 to 4 settle cycles as
follows: AM-PM 4.516 to 4.524 deg, INL 0.216 to 0.214 LSB, Pout63 11.222 to 11.235 dBm,
H2 38.77 to 38.71 dB. The AM-PM change is within the 0.05 deg allowed; the Pout63 change
of 0.013 dB is over the 0.01 dB aimed at. CI's CPU time with the settings below is in the
README: 92 core-minutes for a fresh clone of b457017 (24 min 32 s wall, short
phase-generator runs of other work beside it for part of the run), within the 200;
102 core-minutes for 55adec4, which adds the phase generator's mismatch samples. An earlier CI of 021a7f3 read 219 core-minutes while other work
loaded the machine: a simulation's CPU time grows with the load (one `codes` run at tt,
93 s alone, 101 to 109 s with four at once on an idle machine).

## Phase generator latch

**Built as cut H.** The specification's phase generator is a cross-coupled NAND latch: a
splitter gives CT and CB, NAND A takes CT and NAND B's output NB, NAND B takes CB and
NAND A's output NA, and the legs buffer NA to UP and NB to DNB. UP's high time is then
CT's and CB's falling edges apart, less one NAND fall, and so is DNB's low time, so the
clock's duty at the splitter sets the phases' duty, and the non-overlap at the NANDs is
one NAND fall by construction. Each cut below was run on the `phasegen` bench at the
four corners (schematic, on a scratch branch), then on `bitdrv` and `codes` at ss_cold
with the extracted array. Duty is UP's high time less DNB's low time; "UP-fall edge" is
UP's fall to DNB's fall, "DNB-rise edge" DNB's rise to UP's rise, both at mid-swing.

| cut | duty tt / ss_hot / ss_cold / ff_cold (ps) | UP-fall edge | DNB-rise edge | power, tt |
|---|---|---|---|---|
| A: taps at the NAND outputs, CB through a pass gate and an inverter, UP three inverters, DNB a pass gate and two inverters | -14.0 / -11.9 / -48.0 / -14.1 | 4.7 to 16.0 ps | 27.5 to 39.8 ps | 1.73 mW |
| B: DNB four inverters, no pass gate in the leg | 19.2 / 27.5 / 6.3 / 16.2 | 27.7 to 47.7 ps | 0.2 to 4.7 ps | 1.77 mW |
| C: B with the last stages widened to the inner stages' delay (UP 15/33 um, DNB 8/17.6 um) and CB's nfet 1.2 um | 6.4 / 3.8 / 8.4 / 4.8 | 21.4 to 40.0 ps | 8.2 to 10.4 ps | 1.88 mW |
| D: C with 6 um NAND stacks, the legs' first inverters three times wider and 8 um NAND clock pfets | -9.1 / -21.9 / -6.3 / -4.4 | 20.3 to 53.6 ps | 5.2 to 18.5 ps | 2.11 mW |
| E: D with the splitter 1.5 times wider and stacked nfets in each leg's first inverter, trimmed | 4.3 / 5.3 / 0.1 / 0.5 | 1.8 to 14.1 ps | 1.5 to 13.9 ps | 2.22 mW |
| F: E with the last stages back at 11/24 and 5.7/12.4 um | 11.5 / 16.3 / -3.6 / 9.7 | 14.3 to 32.5 ps | 5.1 to 14.3 ps | 2.13 mW |
| G: last stages 0.8 times F's, every inner stage about as slow, trimmed | 5.6 / 1.2 / -4.4 / 7.1 | 9.8 to 32.2 ps | 2.2 to 12.8 ps | 2.00 mW |
| H (built): G with CT's nfet 5.4 um and CB's nfet 3.045 um | 5.3 / 0.4 / -2.6 / 6.0 | 9.8 to 32.2 ps | 2.3 to 13.0 ps | 2.01 mW |

- **Parity.** In cut A the duty at ss_cold sits 34 ps from the other corners. A probe of
  every stage from ss_hot to ss_cold (1.7 V, 85 and -40 C) shows the pfet edges slowing
  against the nfet edges by 12 to 20 ps a stage: UP's three inverters leave one such
  stage unpaired (-18 ps), and in the DNB leg the pass gate's rise (+16 ps) and the last
  pfet (+20 ps) add to it. Wider pass gates, or stronger last pfets, moved the gap by
  at most 6 ps. With four inverters in the DNB leg each pair cancels if its two stages
  have the same delay; the last stages, which drive the drivers' NAND inputs, were
  about twice as slow as the inner ones until widened (cut C: 2.2 ps between ss_hot and
  ss_cold).
- **Mismatch.** Cut C with 6 um NAND stacks, in 8 samples, read the duty from -23 to +7 ps at ss_cold (sigma
  10.7 ps). Per-stage probes in the same samples put most of the spread in the legs'
  first inverters (12.2 and 11.2 ps over the samples, 1 um nfets driven by the NANDs'
  slow edges), then the NANDs' rises (120 ps at ss_cold behind 3 um pfets). Three
  times wider first inverters left 16.5 ps; 8 um clock pfets (NAND rise 60 ps) left
  12.6 ps, -11.7 to +0.8 ps about a nominal -6.3 ps.
- **Non-overlap.** The floor is one NAND fall: 34 to 39 ps at tt, 41 to 46 at ss_cold,
  51 at ss_hot and 25 at ff_cold (cuts D and E), so each edge's non-overlap is that fall less the leg's
  turn-off lag, and it scales about 4 times from ff_cold to ss_hot. A stacked nfet pair
  in each leg's first inverter (cut E) lags the turn-off edges by a stack fall and
  brings both edges near the NAND and NOR generator's.
- **Whole amplifier, ss_cold (`codes`, extracted array).** The NAND and NOR generator reads
  AM-PM 4.53 deg with the UP-fall edge 25.8 ps and the DNB-rise edge 0.08 ps. Cut E:
  AM-PM 5.57 deg, H2 45.1 dB below the carrier, eff63 31.2 %; its crowbar at ff_cold is
  2.70 % (`bitdrv`), the UP-fall edge there being 1.8 ps. E with DNB's fall 11 ps later
  (UP-fall edge 23.5 ps at ss_cold): 5.70 deg, H2 37.1 dB. Cut F: 5.06 deg, H2 41.5 dB,
  eff63 31.6 %, and at the gates the dead times sit within about 4 ps of the NAND and NOR generator's on both
  edges (`bitdrv`, ss_cold). F with the drivers' DNB NAND nfets at 0.7 times, so that
  NG falls later: 5.34 deg, crowbar 2.0 % at ss_cold and 2.2 % at ff_cold, path spread
  37 ps. AM-PM thus grew with UP's and DNB's faster edges (cut E against F, which
  also differ in their non-overlaps, about 0.5 deg) and with the DNB-rise edge's non-overlap (F against the NAND and NOR generator, 5 ps and about
  0.5 deg), which the latch must keep above zero in every sample.

- **AM-PM and the supply.** With the fixture's supply resistor at 0.1 mohm in place of
  0.1 ohm (scratch copies, `codes`, ss_cold, extracted array) the NAND and NOR generator reads
  AM-PM 5.28 deg and a latch cut (F's generator with its turn-off lag trimmed, DNB-rise
  edge 2.0 ps) 5.30 deg, against 4.53 and 4.88 deg with 0.1 ohm. So the circuits'
  own AM-PM is the same with either generator, and over 5 deg at ss_cold; the 0.1 ohm
  takes off 0.75 deg with the NAND and NOR generator and 0.42 deg with the latch. The droop at
  high codes (about 2.5 mV of average at code 63) slows the generator and delays code
  63, against which the low codes lag; the NAND and NOR generator's 640 ps of CLK-to-UP
  delay at ss_cold responds more than the latch's 350 ps. That is a property of the fixture's supply,
  not a design margin. The built cut G reads 4.65 deg at ss_cold with the ideal supply
  against 4.18 deg with 0.1 ohm: within the 5 deg with either, as its slow edges lower
  the circuits' own AM-PM.

- **AM-PM and the edges of UP and DNB.** Latch cuts with about the same non-overlaps
  read AM-PM at ss_cold in the order of their UP and DNB edges (10 to 90 %, `phasegen`,
  ss_cold; `codes`, ss_cold, extracted array, 0.1 ohm supply):

  | generator | UP rise / fall | DNB rise / fall | UP-fall edge | DNB-rise edge | AM-PM |
  |---|---|---|---|---|---|
  | last stages 1.26 times cut F's (UP 13.8/30.2 um) | 110 / 71 ps | 127 / 72 ps | 18.3 ps | 3.2 ps | 5.55 deg (5.95 with an ideal supply) |
  | last stages as cut F's (UP 11/24 um), trimmed | 139 / 84 ps | 167 / 87 ps | 22.8 ps | 6.0 ps | 4.88 deg |
  | the NAND and NOR generator | 138 / 82 ps | 170 / 93 ps | 25.8 ps | 0.08 ps | 4.53 deg |
  | last stages 0.8 times cut F's | 186 / 96 ps | 217 / 105 ps | 30.2 ps | -2.9 ps | 4.10 deg |
  | the same with the inner stages and the turn-off lag trimmed (below) | | | 23.7 ps | 5.7 ps | 4.04 deg |

  Slower phases cut AM-PM by about 0.75 deg for 25 to 35 ps of UP's rise, beyond what
  the supply accounts for. But a leg whose last stage is slower than the stage before
  it brings back the duty's drift at ss_cold (the pair's rise-against-fall terms no
  longer cancel): with the last stages at 0.8 times and the inner stages trimmed by
  a search over five widths (34 runs of `phasegen` at the four corners), the duty
  still spread from -7.3 ps (ss_cold) to +5.1 ps (tt), and with the sample spread of
  the earlier cuts at ss_cold (about -6 to +5 ps about nominal) it would pass 10 ps
  there. That cut's AM-PM of 4.04 deg at ss_cold, with both edges apart, is the best
  latch so far. Slow, equal stages in both legs, or a duty trim that tracks
  temperature, are the next attempts.

**Cut G.** Searches over the inner stages' and the turn-off lags' widths with
the last stages slow (64 `phasegen` runs at the four corners) left the duty spread over
the corners at about 10.5 ps: the inner stages slower than the last ones turn the
ss_cold drift around, and faster ones bring it back. Cut G reads, with
8 samples at every corner (`signoff sim signoff/danvera.toml phasegen --samples 8`,
schematic): duty -4.4 ps (ss_cold) to +7.1 ps (ff_cold) nominal and -10.15 to +9.08 ps
over the samples, 0.15 ps over the row in ss_cold sample 3; the non-overlap's shorter
edge 0.89 ps at least (ff_cold sample 6); 2.00 mW at tt. Its parent cut (the DNB leg's third
inverter 1.1 times wider, CB's nfet 3.00 um) read AM-PM 4.10 deg at ss_cold and 3.83 deg at ss_hot (`codes`, extracted
array), H2 43.7 and 47.7 dB below the carrier, eff63 31.7 and 29.9 %, and no crowbar
at ss_cold. It is built, and misses the duty row by 0.15 ps in one sample, so the next
attempt is the sample spread at ss_cold (sigma 4.3 ps, spread over the NANDs, the
splitter and every leg stage alike). The splitter and the NANDs 1.5 times wider on cut G took that sigma only
to 3.9 ps, moved the duty at ff_cold to +13.3 ps and took 2.20 mW at tt.

Widths of cut G, in um, L = 0.15 um (nfet / pfet; cut H has 5.4 / 10 and CB's nfet
3.045): splitter CT path 1.5 / 3.75 and 4 / 10; CB pass gate 1.5 / 3.75, CB inverter 2.77 / 10; each NAND two stacked nfets of
6, clock pfet 8, feedback pfet 0.42; UP leg: first inverter two stacked nfets of 2.74
and a pfet of 6.6, then 1.90 / 4.73 and 8.8 / 19.2; DNB leg: first inverter two stacked
nfets of 3.00 and a pfet of 8.09, then 2.47 / 5.43, 2.04 / 3.93 and 4.56 / 9.92.

Widths of the 4.04 deg cut, in um, L = 0.15 um (nfet / pfet): splitter CT path 1.5 / 3.75 and
4 / 10; CB pass gate 1.5 / 3.75, CB inverter 2.81 / 10; each NAND two stacked nfets of
6, clock pfet 8, feedback pfet 0.42; UP leg: first inverter two stacked nfets of 2.59
and a pfet of 6.6, then 2.01 / 5.02 and 8.8 / 19.2; DNB leg: first inverter two stacked
nfets of 3.07 and a pfet of 8.09, then 2.63 / 5.79, 2.44 / 4.70 and 4.56 / 9.92. The
bit drivers' code chain is two inverters shorter with it (CLK to UP about 350 ps at
ss_cold against 640), which the `step` rows have not yet judged. It takes 2.02 mW at tt (`phasegen`).

Cut G was built first. The sign-off run of 2026-12-23 (`signoff run signoff/danvera.toml`,
extracted array) holds every locked row with it: AM-PM 4.18 deg at ss_cold (4.53 before)
and 4.57 deg in the worst sample, H2 at least 38.8 dB below the carrier in every
sample, the non-overlap at least 0.89 ps in every sample, eff63 28.5 % at ff_cold and
Ps63 47.5 mW at tt. The duty row misses by 0.15 ps in ss_cold sample 3 and stays in
signoff/pending with these cuts as its attempts; the power row reads 2.00 mW. With the
latch the code chain is two inverters shorter, and the `step` rows hold (margins 92 ps
at ff_cold and 195 ps at ss_hot at least).

**Cut H (built).** The duty's nominal drift from ss_cold to ff_cold (11.5 ps in cut G)
and its sample spread at ss_cold (-5.7 to +5.6 ps about nominal, against -2.5 to +2.0
ps at ff_cold) left no room for a plain offset. One width at a time 1.2 times wider
(`phasegen`, ss_cold and ff_cold, schematic) moves the duty by -1.9 and -4.1 ps for
CT's nfet, +9.4 and +6.8 ps for CB's nfet (scaled from a 5 % step), -11.9 and -7.1 ps
for CB's pfet, -17.9 and -11.5 ps for CT's first pfet, and by 5 to 21 ps with ss_cold
moving 1.25 to 1.8 times as much as ff_cold for every leg stage: CT's nfet is the one
stage that moves ff_cold more than ss_cold. CT's nfet at 1.35 times
(5.4 um) with CB's nfet at 1.10 times (3.045 um) takes the drift to 8.6 ps (-2.6 ps at
ss_cold to +6.0 ps at ff_cold) and reads, with 8 samples at every corner (`signoff sim
signoff/danvera.toml phasegen --samples 8`, schematic): duty -8.43 ps (ss_cold sample 7)
to +8.46 ps (tt sample 1), non-overlap at least 0.98 ps (ff_cold), 2.01 mW at tt; the
sign-off run of 2026-12-23 on cut H gives the same. The two faults of the splitter and
NAND A stay caught on it (CB's nfet typed 1.045 um: 129.6 ps of duty at ss_hot; NAND
A's feedback nfet typed 60 um: -30.9 ps of non-overlap at ss_cold). The same run holds
every locked row: AM-PM 4.19 deg at ss_cold and 4.57 deg in the worst sample, H2 at
least 39.5 dB below the carrier in every sample, eff63 28.5 % at ff_cold, Ps63 47.5 mW
at tt.

The duty at the crossings is cut H's open point: at ff, 1.7 V, 85 C it reads 20.7 ps
nominal (`make crossings`), 14.7 ps above ff_cold, while from ss_cold to ss_hot it moves
by 3 ps. A probe of each stage's high and low times (ff_highrc_cold against ff_hot_1v7,
schematic) puts the rise in the legs: their rise-against-fall terms grow with
temperature by 12.5 ps in the UP leg and 4.9 ps in the DNB leg at ff, as they do by
11.6 and 12.1 ps at ss, where the NANDs' low times move the other way by 20.8 ps and
cancel them; at ff the NANDs' term moves by 2.9 ps only. Supply alone moves the duty by
at most 3.1 ps from 1.7 to 1.9 V (`phasegen --at vdd=1.7,1.8,1.9`, tt, ss_hot,
ff_cold). H2 at that crossing reads 50.7 dB below the carrier. A leg whose terms do not
grow with temperature (stage pairs matched in their pfet-to-nfet ratio as well as in
their delay) is the next attempt.

**Phase generator rows under mismatch.** phase_duty, phasegen_nonoverlap, h2 and
ampm_mismatch read the 8 mismatch samples at every corner, with nominal rows beside the
first three. On the NAND and NOR generator before the latch (`signoff sim signoff/danvera.toml phasegen
--samples 8`, schematic): duty -20.8 to +58.2 ps at tt, -40.6 to +88.9 at ss_hot, -41.1
to +85.2 at ss_cold, -13.8 to +38.0 at ff_cold; the non-overlap's smallest edge 2.66 to
7.51 ps at tt, 1.37 to 10.06 at ss_hot, -3.95 to 2.09 at ss_cold, 0.06 to 2.94 at
ff_cold. The `codes` samples (CI of b457017): H2 28.9 dB (ss_cold sample 8), 29.5
(ss_hot), 31.4 (tt), 31.7 dB (ff_cold) at worst; AM-PM 5.05 deg (ss_cold sample 1),
4.79 (ss_hot), 2.25 (tt), 1.04 deg (ff_cold). The planted phase generator faults name
the nominal rows; on the latch they are NAND A's feedback nfet typed 60 um for 6 um
(phasegen_nonoverlap_nominal, -31.0 ps at ss_cold) and the splitter's CB inverter nfet
typed 0.77 um for 2.77 um (phase_duty_nominal, 200 ps at ss_hot) on cut G, and on cut H
1.045 um for 3.045 um (129.6 ps at ss_hot).

## Phase generator layout

The phase generator is drawn by layout/phasegen.py (`make layout`), 24.5 x 18.2 um
(446.9 um^2, signoff's phasegen.area_um2). Its nfets stand in one row and its pfets in
another, each device with the schematic's fingers. From left to right come the CT
path, the CB path, NAND A, NAND B, the UP leg and the DNB leg. The channel between the
rows, 2.57 um high, holds the gate bars and five met2 track levels. CLK enters on met2
at the left edge, UP and DNB leave on met2 at the right edge, and the met1 rails (VSS
at the bottom, VDD at the top) run the whole width. The NAND is one cell placed twice,
and both splitter paths and both NANDs repeat at one pitch of 3.28 um.
`signoff run signoff/phasegen.toml` holds the extraction into fixed loads
(benches/phasegen_cell.sp) at the four corners: SIGNOFF PASS. Both DRC decks and LVS
passed from the first cut. Each column is placed at its least clearance from the x
extents of its layers, and no two nets share a track level where they overlap. The
failures below were all in the extracted timing. Figures are from `phasegen_cell`
unless named.

**Fixed loads.** A scratch copy of the `phasegen` bench with a sense source in UP and
DNB (schematic) puts the six drivers' charge per swing at 202 fF on UP and 115 fF on
DNB at tt, and 186 to 205 and 106 to 117 fF over the corners. As fixed capacitors of
the tt values they read the schematic's duty at 10.26 ps, against 5.26 ps into the
drivers (`phasegen`, tt). UP's high time comes out 2.4 ps longer and DNB's low time
2.5 ps shorter, because a NAND2 input does not draw its charge as a linear capacitor
does. No one value on UP matched both of its edges (a sweep of 160 to 202 fF). A duty
row of 10 ps would fail on the schematic itself at tt, so the block's row is the
non-overlap (at least 0 ps at every corner), and the duty is printed beside it.

**Duty moved by split fingers.** The first cut drew every device in fingers of at most
3 um (nfets) and 5 um (pfets) and read a duty of 15.2 ps at tt and 19.3 ps at ff_cold
on the extraction. With every wiring capacitor removed, its devices alone read 12.59
ps against the schematic's 9.02 ps at ff_cold. The kit's models are binned by finger
width (W/nf), so a 5.4 um nfet drawn as two 2.7 um fingers is another device. Each
device now has the schematic's fingers. The extracted devices alone then read 8.58 ps
at ff_cold and 10.29 ps at tt.

**Latch nodes and CLK coupled.** NA and NB on neighbouring tracks over the NANDs and
the UP leg coupled 3.2 fF. They now run two levels apart, and 1.6 fF is left. ct1
took 0.89 fF from CLK through the first inverter's gate riser beside its drain and the
CLK track above ct1's. ct1 swings against CLK, so that coupling counts about twice.
CLK now runs on the pfet bars' level with no riser at the pfet gate, which leaves 0.49
fF.

**The duty's and the non-overlap's sensitivity to wiring.** Each net's wiring was
removed in turn from the extraction (ff_cold, legs interleaved). On the splitter and
the latch the two sides pull the duty opposite ways, by unequal amounts: per fF, ct1
+4.1 ps, cb1 -2.4 ps, CT +1.7 ps, CB -2.7 ps, NA +1.0 ps and NB -1.4 ps. The legs set
the DNB-rise edge's non-overlap, +1.4 to +1.6 ps per fF on up1 and up2 and -1.7 ps
per fF on dn0, dn1 and dn1b. The DNB leg has one inner net more, so its wiring delays
DNB's rise against UP's.

**Legs interleaved.** With the legs' stages interleaved (u1, v0, u2, v1, u3, v1b, v2),
so that NA and NB stay short, each inner net of one leg ran beside one of the other
leg, and the DNB-rise edge's non-overlap fell to 0.11 ps at ff_cold. Each leg in one
piece gives 0.78 ps there and 0.5 ps more duty at ff_cold, and is built.

The built layout against its schematic on the same bench (`signoff run
signoff/phasegen.toml` for the extraction, `signoff sim signoff/phasegen.toml
phasegen_cell --schematic` at each corner):

| corner | duty, schematic / extracted | UP-fall edge | DNB-rise edge | power | CLK to UP's rise |
|---|---|---|---|---|---|
| tt | 10.26 / 11.69 ps | 23.42 / 31.80 ps | 9.69 / 8.64 ps | 2.01 / 2.23 mW | 308 / 358 ps |
| ss_hot | 9.23 / 9.40 ps | 32.31 / 42.19 ps | 12.98 / 11.19 ps | 1.80 / 2.00 mW | 391 / 456 ps |
| ss_cold | 0.21 / 5.51 ps | 28.65 / 38.74 ps | 6.39 / 4.48 ps | 1.76 / 1.96 mW | 388 / 454 ps |
| ff_cold | 9.02 / 10.64 ps | 9.71 / 15.25 ps | 2.57 / 0.78 ps | 2.21 / 2.46 mW | 238 / 276 ps |

The wiring comes to 90.1 fF (signoff's phasegen.wiring_fF). Each net's extracted
capacitance, couplings included, is NA 8.34 fF, NB 8.92 fF, CT 6.16 fF, CB 5.53 fF, UP
6.96 fF and DNB 3.15 fF (`signoff extract signoff/phasegen.toml phasegen`). CT and CB
are equally long but run on different levels beside different nets, and differ by
0.63 fF. The drawn block costs 1.8 ps of the DNB-rise edge at
ff_cold, where the amplifier's sample rows read 0.89 ps on the schematic, and adds 38
to 66 ps from CLK to UP, which the `step` rows will judge once the amplifier takes
the extraction.

## Drawn blocks in the amplifier's rows

The phase generator and the drivers are drawn and signed off alone, but the amplifier's
rows still simulate their schematics: with their extractions in every row, AM-PM at
ss_cold goes over the specification's 5 deg in every attempt so far. Each attempt ran
`codes` at ss_cold (extracted array; the blocks as named), against 4.19 deg for the
schematic blocks (the sign-off run of the latch with its duty trim):

| attempt | phase generator | drivers | AM-PM, ss_cold | other figures |
|---|---|---|---|---|
| 1: the drawn cells as they are | cut H, extracted | schematic sizes, extracted | 6.10 deg | H2 36.1 dB below the carrier; `bitdrv` at tt: skew 28.5 ps, path spread 13.3 ps, dead time 16.4 ps, phase generator 2.39 mW |
| 2: drivers resized for their extraction | cut H, extracted | resized, extracted | 7.20 deg | H2 34.6 dB at ff_cold; `bitdrv`: skew 4.05 to 11.36 ps, path spread at most 8.2 ps, dead time 33.2 ps at ss_cold; phase generator 2.30 mW at tt |
| 3: 2 with the phase generator trimmed for its extraction (below) | trimmed, extracted | resized, extracted | 6.84 deg | H2 38.8 dB at ff_cold; dead time 20.3 ps at ss_cold; duty and non-overlap held in 8 samples at every corner |
| 3, the phase generator's schematic | trimmed, schematic | resized, extracted | 6.79 deg | |
| 3, the drivers' schematic | trimmed, extracted | resized, schematic | 6.20 deg | |
| 3, both schematics | trimmed, schematic | resized, schematic | 6.16 deg | |
| cut H with the resized drivers, both schematics | cut H, schematic | resized, schematic | 6.21 deg | H2 39.8 dB |

- **Resized drivers** (attempt 2): each node's load from the drivers' extraction in place of
  the 8 fF estimate; the inverters at a fanout of 5.4 (at 3.5 with the NAND2 at 4 the
  drivers' UP and DNB gates grew from 160 and 92 um to 224 and 133 um, and the phase
  generator read 2.80 mW and -0.78 ps of non-overlap at tt), every NGI nfet at 0.8 of the
  rule, bit 0's NGI inverter 1.6 times and PGI inverter 1.15 times, the NAND2s' code pfets
  1.05 um; the cell 95.0 x 30.3 um. They meet path_spread and the skew at ss_hot, and
  lower the drivers' power from 11.3 to 9.7 mW at tt, but on their schematic alone they
  take AM-PM from 4.19 to 6.2 deg: the slower edges at the units' inputs make each
  bit's gate timing follow the code's load on UP and DNB and the supply's droop more.
- **Phase generator trimmed for its extraction** (attempt 3): the legs' first
  inverters' stacked nfets (UP 0.64 times, DNB 1.25 times), UP's first pfet 0.7 times, DNB's
  first pfet 1.1 times, CT's nfet 1.4 times and CB's trim 0.935 times cut H's. Into the
  resized drivers it reads (`phasegen`, extracted) duty within 5.1 ps nominal,
  non-overlap 5.7 ps at ff_cold on the DNB-rise edge and 25.2 ps at ss_cold on the
  UP-fall edge, 2.31 mW at tt; an earlier trim of it held the duty within -6.7 to
  +7.0 ps and the non-overlap above 3.3 ps in 8 samples at every corner.
- **What sets AM-PM here.** Both the drawn blocks' wiring (attempt 1, 6.10 deg) and
  the drivers' slower edges (the last row, 6.21 deg) add about 2 deg at ss_cold, the
  phase generator's trim or extraction about 0.6 deg. The state-space model with every
  bit's own timing finds the gates switching 5 to 11 ps earlier at low codes than at
  code 63, mostly from the phase generator's load (section State-space model): a
  driver that is faster from UP and DNB to the gates, so that the code's load on UP and
  DNB moves less of the gate timing, is the next attempt.
- **Attempt 4: each bit's wiring trim.** Attempt 1's phases at each code (`codes`,
  ss_cold, the drivers extracted, the phase generator's schematic) against the
  schematic's: code 15 (bits 0 to 3) 2.65 deg and code 8 (bit 3) 1.6 deg further behind
  code 63, code 16 (bit 4) unmoved, code 32 (bit 5) 1.67 deg and code 48 1.0 deg ahead.
  Solved for each bit's delay against code 63's weighted mean, that is bits 0 to 2 about
  12 ps and bit 3 about 5 ps behind bit 4, and bit 5 5 ps ahead: the drawn wiring slows
  the small bits, as into fixed loads (Bit driver layout). The drivers with each bit's
  NAND2s and inverters at a trim of the rule's widths, with the phase generator's
  schematic (`codes`, ss_cold, the drivers and the phase generator extracted, cut H):
  trims 1.35, 1.35, 1.3, 1.15, 1.0 and 0.92 (bits 0 to 5) read AM-PM 4.10 deg; 1.5, 1.5,
  1.45, 1.2, 1.03 and 0.9 read 3.64 deg (code 16 the worst), against 4.19 deg with the
  schematic blocks. With those drivers, the wiring between blocks from the core's
  placement (2.5 and 4.8 um for UP and DNB, 11 to 22 um a bit line, layout/core.py) and
  the phase generator trimmed for its drawn cell (DNB's stacked first nfets 1.15 times,
  UP's first pfet 0.9 times, CT's nfet 1.4 times and CB's trim 1.01 times cut H's),
  `signoff run signoff/danvera.toml` with all three blocks extracted in every row
  (2026-12-23, not yet landed) reads: every locked transistor row met at the four
  corners (the model's below), with
  Pout63 11.06 dBm (ss_hot), eff63 27.6 % (ff_cold), Ps63 48.6 mW (tt), INL 0.29 LSB and
  0.32 LSB in every sample (ss_cold), AM-PM 3.85 deg and 4.46 deg in every sample
  (ss_cold), H2 36.2 dB and 35.6 dB in every sample (ff_cold); the phases apart in every
  sample (3.6 ps at least, ff_cold), the dead time 36.8 ps (ss_cold), crowbar 1.8 %
  (ff_cold), step margins 48 ps at least (ss_cold). Open there: the duty, -15.3 ps in
  ss_cold sample 5 (the extraction renumbers the devices, so the samples draw other
  mismatch: sample 5 moves the UP leg's second and third stages by 7 ps, the NANDs by
  4 ps; nominal -3.7 to +5.0 ps); bit skew 18.0 ps and path spread 14.5 ps (ss_cold);
  the phase generator 2.35 mW at tt; switch_vds 2.27 V and the plate 0.38 V above VDD
  (ff_cold); eff32 14.9 % (ff_cold, stretch). Widening the UP leg's second stage 1.8
  times to lower its mismatch took both edges' non-overlap below zero (-7.1 ps at
  ff_cold), so the legs' stages are to be widened together, with their turn-off lag.
  The same run's model rows: INL at code 32 within 0.054 LSB and AM-PM at code 8
  within 0.50 deg of the transistors at tt, ss_hot and ff_cold, output power within
  0.031 dB; at ss_cold the `model` bench had not finished after 30 minutes with the
  three blocks extracted and a second sign-off run sharing the machine, so its rows
  gave no value there. Its faults: the CB patch no longer applies to the trimmed
  splitter, and NAND A's feedback nfet typed 60 um no longer takes the non-overlap
  below zero (the trim leaves 5.5 ps at ff_cold nominal), so both phase generator
  faults are to be planted again on that design; the run ends SIGNOFF FAIL for those
  and the model's time-out, which landing it must mend first.

## Open rows and their attempts

Five project rows stay open on the 0.875x design point with equal phases, each listed in
signoff/pending with its best figure. Their attempts, gathered from the sections above,
are on the design points named in each row; the sign-off run of 2026-12-22 on the
present design gives the last row of each table (worst corner, extracted array).

Bit-to-bit skew, at most 5 ps (`bitdrv`):

| attempt | design point | skew, worst corner |
|---|---|---|
| NAND2 and three inverters, spare delay in a minimum first stage | first drivers, schematic | 33 ps (ss_hot) |
| scaled copies of one design with 8 fF of fixed load | schematic | 9.03 ps (ff_cold) |
| every finger in the 1 to 3 um bin | schematic | 7.91 ps (ss_hot) |
| drivers sized for the extracted lines | extracted array | 16.9 ps (ss_cold) |
| as above, with 4 fF of tile coupling a unit (built) | extracted array | 11.9 ps (ss_cold) |
| as above, with 8 fF a unit | extracted array | 6.5 ps at tt, phase generator 1.96 mW |
| 0.875x switches, equal phases (present design) | extracted array | 11.0 ps (ss_hot) |

Pfet and nfet paths inside a bit, at most 10 ps (`bitdrv`):

| attempt | design point | spread, worst corner |
|---|---|---|
| NAND2 and three inverters | first drivers, schematic | 26 ps |
| every finger in the 1 to 3 um bin | schematic | 9.97 ps (ss_cold) |
| drivers sized for the extracted lines | extracted array | 13.9 ps (ss_hot) |
| as above, with 4 fF a unit (built) | extracted array | 12.7 ps (ss_hot) |
| as above, with 8 fF a unit | extracted array | 10.3 ps (tt) |
| 0.875x switches, equal phases (present design) | extracted array | 11.8 ps (ss_hot) |

Phase generator power at tt, at most 1.5 mW (`phasegen`):

| attempt | circuit | power |
|---|---|---|
| DNB buffer half the UP buffer, no balance load | first latch, first drivers | 1.45 mW |
| latch trimmed for the switch stress | latch, drivers for the schematic lines | 1.499 mW |
| the same latch into the drivers for the extracted lines | latch | 1.80 mW |
| NAND and NOR of one clock pair, delay line kept | gate version | 1.80 mW |
| the same without the delay line, front end at two thirds | gate version | 1.69 mW |
| latch for equal phases | latch | 2.13 mW |
| 0.875x switches, equal phases (present design) | gate version | 1.72 mW |

The phase generator's power follows the drivers' NAND2 inputs on UP and DNB (about 164
and 76 fF), which grew with the drivers for the extracted lines, while the skew and the
spread follow the drawn bit lines and each unit's input stub. Both are taken up again
when the drivers are drawn and sized for their own extraction.

The switch stress rows (switch_vds and bot_above_vdd) have their attempts in the
sections Switch stress (design points 1 to 3) and Design point with equal phases
(attempts A to E).
