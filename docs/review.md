# Design review

The plan was reviewed once, before any circuit existed, and fixed. Each finding below
has the run or test that shows the fault gone, and its status. Figures are from the
sign-off run named in the README, on the schematic. Two changes after the review have
not been reviewed in the same way: L1 below resonance (2.7 nH in place of 4.73 nH) and
switches 1.25 times the planned size, both for AM-PM (design notes, AM-PM).

| finding | severity | fix | shown by | status |
|---|---|---|---|---|
| R1. Dead time makes AM-PM and INL depend on the code | high | dead time by conduction at the gates, about 20 ps at tt, at most 40 ps at the slow corners, at least 0 at ff_cold with overlap bounded by crowbar charge | `bitdrv` rows dead_time and crowbar (29.5 ps at ss_cold; -4.1 ps and 0.02 % at ff_cold); `codes` rows ampm (3.84 deg at ss_cold) and inl | shown. The dead time is 7 to 10 ps at tt, below the architecture's 20 ps, since the offset from mid-swing to the thresholds shrinks at ss_cold. AM-PM had a second cause, the switches' slewing at low codes, met by L1 below resonance (design notes, AM-PM). The model's sweep against dead time waits for the model |
| R2. Dummy capacitors hung on TOP | high | both plates of every dummy on VSS, TOP's parasitic budgeted at 0.1 pF | `array_ac` rows top_parasitic (50 fF) and top_divider (0.991 or more); `codes` row pout63 at ss_hot (11.68 dBm) | shown on the schematic; LVS with no dummy on TOP waits for the layout |
| R3. The reference paper's model is a different network | high | the model written for the series network, empty groups dropped, ideal switches as a limit | model tests at n = 0, 1, 62, 63 and Cp = 0; `model` row model_pout32 | pending: the model is not built yet |
| R4. L2 and Cm were the lossless values | medium | the Q = 10 formulas: 4.33 nH and 3.84 pF | `outnet_ac` rows x_resistance and x_reactance (25.02 + j0.02 ohm at tt) | shown; the model's impedance test waits for the model |
| R5. The model bench would compare a re-derived design | medium | the model evaluates the as-built values with Cu, TOP parasitic and Cm at the corner | `model` row model_pout32 at ff_cold and ss_hot; a planted change of Cm | pending: the model is not built yet |
| R6. Bit skew from routes that don't scale with the weight | high | each bit's last stage sized for its units and its route; code 15 in the AM-PM set | `bitdrv` row bit_skew; `codes` includes code 15 | partly shown: 1.3 ps at tt and 3.0 ps at ss_cold; open at ff_cold (9.0 ps) and ss_hot (6.1 ps), where the kit's width bins move the bits apart |
| R7. Figure definitions that pass a failing design | high | magnitude maxima of INL and wrapped phase, A = \|I - jQ\|, one f0, Ps = -mean(v i) | tests/test_measure.py and tests/test_post.py | shown |
| R8. The code window against a falling-edge launch | medium | window "UP low at the NAND inputs" with 10 ps margin, stated for every corner | `step` bench with a kit flip-flop at ff_cold and ss_cold | pending: the window's edges are in the datasheet from `phasegen`; the `step` bench is not built yet |
| R9. Dead time at mid-swing, unequal UP and DNB parity | medium | conduction thresholds per edge, equal parity | `bitdrv` prints both definitions per edge at every corner | shown: UP and DNB leave the latch through equal buffers |
| R10. Driver power underestimated | budget | budget corrected | `codes` rows ps63 (45.8 mW at tt) and eff63 (31.7 % or more); `phasegen` row phasegen_power (1.45 mW) | shown |
