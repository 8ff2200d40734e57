# Design review

The plan was reviewed once, before any circuit existed, and fixed. Each finding below
has the run or test that shows the fault gone, and its status. Figures are from the
sign-off run named in the README, on the schematic.

| finding | severity | fix | shown by | status |
|---|---|---|---|---|
| R1. Dead time makes AM-PM and INL depend on the code | high | dead time by conduction at the gates, about 20 ps at tt, at most 40 ps at the slow corners, at least 0 at ff_cold with overlap bounded by crowbar charge | `bitdrv` rows dead_time and crowbar (28.2 ps at ss_cold, -2.1 ps and 0.003 % at ff_cold); `codes` rows ampm and inl | shown for the dead time and INL. AM-PM is missed at ss_cold and ss_hot for another cause (design notes, AM-PM). The model's sweep against dead time waits for the model |
| R2. Dummy capacitors hung on TOP | high | both plates of every dummy on VSS, TOP's parasitic budgeted at 0.1 pF | `array_ac` rows top_parasitic (50 fF) and top_divider (0.991 or more); `codes` row pout63 at ss_hot (11.4 dBm) | shown on the schematic; LVS with no dummy on TOP waits for the layout |
| R3. The reference paper's model is a different network | high | the model written for the series network, empty groups dropped, ideal switches as a limit | model tests at n = 0, 1, 62, 63 and Cp = 0; `model` row model_pout32 | pending: the model is not built yet |
| R4. L2 and Cm were the lossless values | medium | the Q = 10 formulas: 4.33 nH and 3.84 pF | `outnet_ac` rows x_resistance and x_reactance (25.02 + j0.02 ohm at tt) | shown; the model's impedance test waits for the model |
| R5. The model bench would compare a re-derived design | medium | the model evaluates the as-built values with Cu, TOP parasitic and Cm at the corner | `model` row model_pout32 at ff_cold and ss_hot; a planted change of Cm | pending: the model is not built yet |
| R6. Bit skew from routes that don't scale with the weight | high | each bit's last stage sized for its units and its route; code 15 in the AM-PM set | `bitdrv` row bit_skew; `codes` includes code 15 | partly shown: 1.2 ps at tt and 3.1 ps at ss_cold, missed at ff_cold (9.3 ps) and ss_hot (5.9 ps) |
| R7. Figure definitions that pass a failing design | high | magnitude maxima of INL and wrapped phase, A = \|I - jQ\|, one f0, Ps = -mean(v i) | tests/test_measure.py and tests/test_post.py | shown |
| R8. The code window against a falling-edge launch | medium | window "UP low at the NAND inputs" with 10 ps margin, stated for every corner | `step` bench with a kit flip-flop at ff_cold and ss_cold | pending: the window's edges are in the datasheet from `phasegen`; the `step` bench is not built yet |
| R9. Dead time at mid-swing, unequal UP and DNB parity | medium | conduction thresholds per edge, equal parity | `bitdrv` prints both definitions per edge at every corner | shown: UP and DNB leave the latch through equal buffers |
| R10. Driver power underestimated | budget | budget corrected | `codes` rows ps63 (46.3 mW at tt) and eff63 (34.1 % or more) | shown; the phase generator is over its own budget (phasegen_power, pending) |
