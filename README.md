# Danvera

Danvera is a 6-bit switched-capacitor RF power amplifier for the transmit path of a
915 MHz ISM radio on SKY130, run from one 1.8 V supply (1.7 to 1.9 V, -40 to 85 C).
The amplitude code of a polar transmitter drives its six bit pins directly, and it
delivers 11.8 dBm into 50 ohm at code 63. The array holds 63 unit capacitors of 100 fF
in binary-weighted groups. The bottom plates of the n selected units switch between
VDD and ground at the carrier, the others stay grounded, so the fundamental on the
shared top plate is 2 VDD / pi times n / 63. L1 tunes the array in series, and an
L2 and Cm low-pass network transforms 50 ohm down to 25 ohm. L1 sits below resonance,
so the loop stays capacitive at every corner, which keeps AM-PM within 5 deg.

```
          UP, DNB               PGI[k], NGI[k]          TOP          X
CLK --> phasegen ----> bitdrv x6 ----------> array ------> L1 ----> L2 --+--> RFOUT --> 50 ohm
                                                                         |
B[5:0] -------------------^                                              Cm
                                                                         |
                                                                        VSS
```

| block | file | what it holds |
|---|---|---|
| `phasegen` | ip/phasegen.spice | input inverter, cross-coupled NAND latch, equal buffers to UP and DNB |
| `bitdrv` | ip/bitdrv.spice | PGI = B.UP and NGI = B.DNB, a NAND2 and an inverter each, scaled per bit |
| `array` | ip/array.spice | 63 `unit` cells (MIM capacitor, pfet and nfet switch, final inverters), 37 dummies |
| `outnet` | ip/outnet.spice | L1 and L2 as lumped coils of Q = 10, Cm as three MIM capacitors |
| `danvera` | ip/danvera.spice | the top level, with the bit drivers' sizes |

## Results

From `signoff run signoff/danvera.toml` on 2026-12-21 (SIGNOFF OPEN), on schematic
netlists, at the four locked corners (tt 1.8 V 27 C; ss 1.7 V 85 C and -40 C; ff 1.9 V
-40 C) and 8 mismatch samples at tt. The worst corner is shown; every figure is from
the schematic.

| figure | limit | result | where | bench | status |
|---|---|---|---|---|---|
| output amplitude follows codes 21 and 42 | at most 1 LSB | 0.15 LSB | ss_hot | `function` | met |
| output power at code 63 | at least 8 dBm | 11.68 dBm (11.81 at tt) | ss_hot | `codes` | met |
| overall efficiency at code 63 | at least 25 % | 31.7 % (33.1 at tt) | ff_cold | `codes` | met |
| INL at codes 4 to 63 | at most 0.75 LSB | 0.14 LSB | ss_hot | `codes` | met |
| INL under mismatch, 8 samples | at most 0.75 LSB | 0.08 LSB | tt | `codes` | met |
| AM-PM, codes 8 to 63 | at most 5 deg | 3.84 deg (1.75 at tt) | ss_cold | `codes` | met |
| carrier leakage at code 0 | at least 45 dB | 133.7 dB | ss_hot | `codes` | met |
| supply power at code 63 | at most 50 mW | 45.8 mW | tt | `codes` | met |
| model against transistors at code 32 | at most 0.5 dB | not measured | | `model` | open: the model is not built yet |
| stretch: efficiency at code 32 | at least 15 % | 16.0 % | ff_cold | `codes` | met |
| stretch: INL over 64 codes, model | at most 0.5 LSB | not measured | | `model` | the model is not built yet |

The leakage figure has no substrate or wiring coupling, since the schematic has none.
The project's own rows on the blocks come from the architecture's budgets (its section Budgets and its timing list): dead time (29.5 ps
at most, ss_cold), crowbar charge (0.02 %), bit skew (9.0 ps at ff_cold, open against
5 ps), path spread (9.4 ps), TOP parasitic (50 fF), divider ratio (0.991), impedance
at X (25.02 + j0.02 ohm at tt) and phase generator power (1.45 mW at tt). Every miss
and every part not built yet is listed in signoff/pending with its reason. The
datasheet is docs/datasheet.md; the design's failures, with the AM-PM attempts, are in
docs/design-notes.md; the review findings R1 to R10 and the runs that show them are in
docs/review.md.

## Sign-off

The project needs the machine's `signoff` command (`signoff help`), which judges what
the project builds: it runs the benches at every corner and mismatch sample and holds
each figure to the specification's limits, which signoff/danvera.limits.toml copies
unchanged. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the list in signoff/pending.

## Use

Set up the Python environment (numpy, scipy, pytest and matplotlib, pinned in requirements.txt),
then run the test command, which is what CI runs:

```
make setup
make check
```

`make check` runs the unit tests of the measurement code and then `signoff run` on
every configuration in signoff/. `make run` simulates the whole amplifier at tt and
prints its table. `make tables` remakes the sizing tables in tables/ from the decks
in benches/tables/, and `make plots` the datasheet's curves in docs/plots/ from every
code at tt (about 3 minutes on 8 cores).

The whole-amplifier benches drive CLK from a 50 ohm source with 50 ps edges, the code
pins through 50 ohm and VDD through 0.1 ohm, and load RFOUT with 50 ohm. Each code is
a transient of its own: 8 carrier cycles to settle, then 4 whole cycles recorded at
steps of at most 5 ps. danvera.post projects v(RFOUT) on the carrier's cosine and sine
(A = |I - jQ|), takes the phase against the CLK source, and takes supply and carrier
power as -mean(v i) over the same cycles.

| run | time, 8 cores |
|---|---|
| one code of the whole amplifier (a transient of 12 cycles) | about 13 s alone, 20 s with 8 runs side by side |
| `signoff run signoff/danvera.toml` | 4 min 52 s |
| CI (`.ci/run`), a fresh clone | 5 min 40 s |
