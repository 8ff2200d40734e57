* Danvera phase generator

* UP is high in the pull-up phase and DNB low in the pull-down phase. Each phase
* starts on a falling NAND output (UPN, DNN), so the two NAND outputs share one
* sense while UP and DNB have opposite senses. The odd inversion is the first
* delay inverter of the DNN leg: UP leaves the latch at UPN and DNB at DNP, each
* through a three-stage buffer of equal fanouts. Each edge's non-overlap is one NAND
* fall plus one delay-inverter rise, less the slower end of the other phase.
* The non-overlap is short on purpose: the switches overlap by up to 16 ps at their
* thresholds at ff_cold, within the crowbar limit, so that a bottom plate at code 63
* does not float while the outgoing switch's gate charge drives it beyond the rails.
.subckt phasegen VDD VSS CLK UP DNB

* input inverter, the only load on CLK
xclk_n CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 2 fF on CLK
xclk_p CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet

* true clock for the UP NAND
* One inversion after CLKB, so that CLKB always leads and the latch, not the
* input, times both edges.
xclkd_n CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclkd_p CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet

* UP NAND, UPN = not(CLKD and DND); the late input DND on the nfet next to the output
xnu_na UPN DND nu_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast fall starts UP
xnu_nb nu_stack CLKD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the stacked nfet
xnu_pa UPN DND VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow rise ends UP late
xnu_pb UPN CLKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow rise ends UP late

* DN NAND, DNN = not(CLKB and UPN); UPN reaches it directly
xnd_na DNN UPN nd_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ non-overlap trim, UP-fall to DNB-fall edge
xnd_nb nd_stack CLKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the stacked nfet
xnd_pa DNN UPN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the UP NAND
xnd_pb DNN CLKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the UP NAND

* delay inverters of the DNN leg
xd1_n DNP DNN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow fall ends DNB late
xd1_p DNP DNN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast rise starts DNB
xd2_n DND DNP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fall not timed
xd2_p DND DNP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ non-overlap trim, DNB-rise to UP-rise edge

* UP buffer, fanout about 3.3 to 4 a stage into about 185 fF
xu1_n up1 UPN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ light load on the latch
xu1_p up1 UPN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ twice the nfet
xu2_n up2 up1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ fanout 3.3
xu2_p up2 up1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 $ twice the nfet
xu3_n UP up2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ six NAND inputs, 164 fF, and route
xu3_p UP up2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ twice the nfet

* DNB buffer, the UP buffer's fanouts into its own 96 fF
* The drivers' DNB gates are about half their UP gates, since NGI carries the
* smaller load, so this buffer is about half the UP buffer's width.
xv1_n dn1 DNP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about half the UP buffer
xv1_p dn1 DNP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about half the UP buffer
xv2_n dn2 dn1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.9 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ about half the UP buffer
xv2_p dn2 dn1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.8 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ about half the UP buffer
xv3_n DNB dn2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.2 nf=2 ad=0.899 as=1.798 pd=6.78 ps=13.56 $ about half the UP buffer
xv3_p DNB dn2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12.4 nf=2 ad=1.798 as=3.596 pd=12.98 ps=25.96 $ about half the UP buffer

* routes to the six drivers
cup UP VSS 20f $ estimated wire load, about 150 um of metal 2 at 0.13 fF/um
cdnb DNB VSS 20f $ estimated wire load, about 150 um of metal 2 at 0.13 fF/um
.ends phasegen
