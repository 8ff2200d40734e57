* Danvera phase generator

* A cross-coupled NAND latch. UP is high in the pull-up phase and DNB low in the
* pull-down phase.
*
*   CLK - splitter -+- CT - NAND A (CT, NB) - NA -+- three inverters --- UP
*                   |                             +- NAND B
*                   +- CB - NAND B (CB, NA) - NB -+- four inverters ---- DNB
*                                                 +- NAND A
*
* NA is low in the pull-up phase and NB in the pull-down phase. Each NAND falls only
* after the other's output has risen, so NA and NB are never low together: the
* non-overlap at the NANDs is one NAND fall. Each NAND's output is its own leg's tap,
* with no inverter before it, so that the floor is as short as a NAND allows; the legs'
* inverters are the delay inverters, outside the loop.
*
* Each phase starts when the other NAND rises, on the other clock's fall, and ends on
* its own clock's fall: UP's high time and DNB's low time are CT's and CB's falling
* edges apart, less one NAND fall each. The splitter and the NANDs' rises are wide, so
* that mismatch moves them little, and nothing stands before the splitter.
*
* Parity: UP is three inversions from NA and DNB four from NB. A pass gate in the DNB
* leg, in place of its fourth inverter, moved the duty by 34 ps between ss_hot and
* ss_cold, since its rise follows the pfet; with inverters only, each leg's stages
* come in pairs whose rise-against-fall terms cancel when the two stages of a pair have
* about the same delay (design notes, Phase generator latch).
*
* Turn-off lag: each leg's first inverter pulls down through two stacked nfets, so the
* edges that turn the switches off (UP's fall, DNB's rise) come later than the edges
* that turn them on by about a stack's fall, which tracks the NAND's fall. The
* non-overlap at UP and DNB is then 2 to 13 ps on the DNB-rise edge and 10 to 32 ps
* on the UP-fall edge (`phasegen`), and above zero in every mismatch sample.
*
* The last stages are kept small, and every inner stage about as slow as the last one:
* UP's and DNB's slow edges leave AM-PM lower than fast ones do, and equal stages keep
* the duty from drifting at ss_cold (design notes, Phase generator latch).
.subckt phasegen VDD VSS CLK UP DNB

* splitter: CT = CLK through two inverters, CB = CLK through a pass gate and one
* inverter, so that CT and CB cross at about the same instant
xs1_n ct1 CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first of CT's two; wide for mismatch
xs1_p ct1 CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ CT's fall starts on this pfet's rise
xs2_n CT ct1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5.4 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ CT's fall ends UP's phase: 5.4 um, since this nfet moves the duty twice as much at ff_cold as at ss_cold and with the CB trim takes 3 ps off the duty's drift over the corners
xs2_p CT ct1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10.0 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ into NAND A's clock input, 14 um of gate, at a fanout of 1 for a fast rise
xt1_n cb1 VDD CLK VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always-on pass gate, the first inverter's delay
xt1_p cb1 VSS CLK VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ pass gate, pfet half
xt2_n CB cb1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.045 nf=1 ad=0.883 as=0.883 pd=6.67 ps=6.67 $ duty trim: CB's fall against CT's fall, set for the duty's spread over the corners and samples
xt2_p CB cb1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10.0 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as CT's inverter

* NAND A, NA = not(CT and NB); the late input NB on the nfet next to the output
xna_na NA NB na_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of two: its fall is the non-overlap floor
xna_nb na_stack CT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock at the foot, already on when NB arrives
xna_pa NA CT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ ends the phase on CT's fall: wide, a fast rise holds the duty under mismatch
xna_pb NA NB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: NB falls only when NA is already high

* NAND B, NB = not(CB and NA), the same
xnb_na NB NA nb_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as NAND A
xnb_nb nb_stack CB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as NAND A
xnb_pa NB CB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as NAND A
xnb_pb NB NA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as NAND A

* UP leg, three inverters into about 185 fF
xu1_n up1 NA u1_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.74 nf=1 ad=0.7946 as=0.7946 pd=6.06 ps=6.06 $ stacked pull-down: UP's fall comes late, by a stack's fall
xu1_nb u1_stack NA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.74 nf=1 ad=0.7946 as=0.7946 pd=6.06 ps=6.06 $ the stack's foot
xu1_p up1 NA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.6 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ wide for mismatch: the first stage on the NAND's slow edge
xu2_n up2 up1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.897 nf=1 ad=0.5501 as=0.5501 pd=4.374 ps=4.374 $ about the last stage's delay, so their rise-against-fall terms cancel
xu2_p up2 up1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.727 nf=2 ad=0.6854 as=1.371 pd=5.307 ps=10.61 $ about 2.5 times the nfet
xu3_n UP up2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8.8 nf=4 ad=1.276 as=1.914 pd=9.96 ps=14.94 $ six NAND inputs, 164 fF, and route
xu3_p UP up2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=19.2 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54 $ 2.2 times the nfet

* DNB leg, four inverters into about 96 fF, in two pairs of about equal delay
xv0_n dn0 NB v0_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.004 nf=1 ad=0.8712 as=0.8712 pd=6.588 ps=6.588 $ stacked pull-down: DNB's rise comes late, by a stack's fall
xv0_nb v0_stack NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.004 nf=1 ad=0.8712 as=0.8712 pd=6.588 ps=6.588 $ the stack's foot
xv0_p dn0 NB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.091 nf=1 ad=2.346 as=2.346 pd=16.76 ps=16.76 $ wide for mismatch, as the UP leg's first stage
xv1_n dn1 dn0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.469 nf=1 ad=0.716 as=0.716 pd=5.518 ps=5.518 $ leg balance: both DNB edges against UP's
xv1_p dn1 dn0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=5.431 nf=1 ad=1.575 as=1.575 pd=11.44 ps=11.44 $ about 2.2 times the nfet
xv1b_n dn1b dn1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.041 nf=1 ad=0.5919 as=0.5919 pd=4.662 ps=4.662 $ about the last stage's delay
xv1b_p dn1b dn1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.93 nf=1 ad=1.14 as=1.14 pd=8.44 ps=8.44 $ about 2 times the nfet
xv2_n DNB dn1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.56 nf=2 ad=0.6612 as=1.322 pd=5.14 ps=10.28 $ six NAND inputs, 76 fF, and route
xv2_p DNB dn1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=9.92 nf=2 ad=1.438 as=2.877 pd=10.5 ps=21.0 $ 2.2 times the nfet
.ends phasegen
