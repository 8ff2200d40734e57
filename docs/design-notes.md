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

**Bench faults.** ngspice's control language has no max() or min() of two values
(vecmax and vecmin of a vector serve). A DC sweep of the threshold copies solved the
whole amplifier with gmin stepping at every point and had not finished after 11
minutes at ff_cold; the thresholds now come from slow gate ramps inside the transient.
At 50 mV across the copies the thresholds read 0.67 and 0.81 V at tt; the switch turns
on with the supply across it, so the copies now have the full supply.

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
