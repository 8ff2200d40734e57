"""State-space model of the Danvera amplifier.

amplifier the figures at any code: output and supply power, efficiency, INL, AM-PM
network   Kirchhoff's equations of the series-tuned array between two switch events
steady    the switch schedule over one carrier period and its periodic steady state
matching  the Cm and L2 formulas that present r_opt at X, with coils of a given Q
params    the parameter file that the model bench writes at each corner
bench     the command bench `model`: block runs, the model at 64 codes, code 32 on transistors
design    the design command: r_opt and the unit capacitance, from the typical and slow corners
"""
