* Danvera phase generator

* A cross-coupled NAND latch. UP is high in the pull-up phase and DNB low in the
* pull-down phase.
*
*   CLK - splitter -+- CT - NAND A (CT, NB) - NA -+- three inverters ---------- UP
*                   |                             +- NAND B
*                   +- CB - NAND B (CB, NA) - NB -+- pass gate, two inverters - DNB
*                                                 +- NAND A
*
* NA is low in the pull-up phase and NB in the pull-down phase. Each NAND falls only
* when the other leg's output has risen, so NA and NB never overlap low: the non-overlap
* at the NANDs is one NAND fall. Each leg's tap is its NAND's own output, with no delay
* inverter before it: the legs' inverters delay the phases to UP and DNB, outside the
* loop, so the loop's floor is as short as a NAND allows.
*
* Each phase starts on the other NAND's rise, which is its own clock's fall, and ends on
* its own clock's fall: UP's high time and DNB's low time are CT's and CB's falling edges
* apart, less one NAND fall each. The duty error is twice the skew between CT's and CB's
* falls, and the two NANDs' rises: these stages are wide, so that mismatch moves them
* little, and there is no delay line before them.
*
* The legs end their phases late: UP's fall and DNB's rise, the edges that turn the
* switches off, come later than the edges that turn them on, by about the NAND's fall,
* so that the switches' conduction dead time stays as short as with no latch. The stages
* that carry those edges (the nfets of the UP leg's first and last inverters, the pfet of
* its middle one; the pfets of the DNB leg's inverters' second stage, the nfet of its
* first) are the narrow ones of each inverter.
.subckt phasegen VDD VSS CLK UP DNB

* splitter: CT = CLK through two inverters, CB = CLK through a pass gate and one
* inverter, so that CT and CB cross at about the same instant
xs1_n ct1 CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide for mismatch: CT's fall is its pfet's rise here
xs1_p ct1 CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ 2.5 times, equal edges
xs2_n CT ct1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2.5 into NAND A's clock input
xs2_p CT ct1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10.0 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2.5 times, equal edges
xt1_n cb1 VDD CLK VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always-on pass gate: the delay of the first inverter
xt1_p cb1 VSS CLK VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ pass gate, pfet half
xt2_n CB cb1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as the CT inverter
xt2_p CB cb1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10.0 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as the CT inverter

* NAND A, NA = not(CT and NB); the late input NB on the nfet next to the output
xna_na NA NB na_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of two, a fall as fast as the rise
xna_nb na_stack CT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock at the foot, already on when NB arrives
xna_pa NA CT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ ends the phase on CT's fall: wide for mismatch
xna_pb NA NB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: NB falls only when NA is already high

* NAND B, NB = not(CB and NA), the same
xnb_na NB NA nb_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as NAND A
xnb_nb nb_stack CB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.0 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as NAND A
xnb_pa NB CB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as NAND A
xnb_pb NB NA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as NAND A

* UP leg, three inverters into about 185 fF, fanout about 3.3 a stage
xu1_n up1 NA u1_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ stacked: a slow fall
xu1_nb u1_stack NA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ stacked
xu1_p up1 NA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.6 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ 2.2 times the nfet
xu2_n up2 up1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ fanout 3.3
xu2_p up2 up1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.224 nf=2 ad=1.192 as=2.385 pd=8.804 ps=17.61 $ 2.2 times the nfet
xu3_n UP up2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=11.0 nf=4 ad=1.595 as=2.393 pd=12.16 ps=18.24 $ six NAND inputs, 164 fF, and route
xu3_p UP up2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24.0 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 2.2 times the nfet

* DNB leg, a pass gate for the UP leg's extra inversion, then two inverters with the
* UP leg's fanouts into about 96 fF
xv0_n dn0 NB v0_stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.551 nf=1 ad=1.32 as=1.32 pd=9.682 ps=9.682 $ stacked: a slow fall
xv0_nb v0_stack NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.551 nf=1 ad=1.32 as=1.32 pd=9.682 ps=9.682 $ stacked
xv0_p dn0 NB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.091 nf=1 ad=2.346 as=2.346 pd=16.76 ps=16.76 $ first of four
xv1_n dn1 dn0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3.3 into the last stage
xv1_p dn1 dn0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 2.2 times the nfet
xv1b_n dn1b dn1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.998 nf=1 ad=1.159 as=1.159 pd=8.576 ps=8.576 $ third
xv1b_p dn1b dn1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.7 nf=1 ad=2.233 as=2.233 pd=15.98 ps=15.98 $ third
xv2_n DNB dn1b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5.7 nf=2 ad=0.8265 as=1.653 pd=6.28 ps=12.56 $ six NAND inputs, 76 fF, and route
xv2_p DNB dn1b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12.4 nf=2 ad=1.798 as=3.596 pd=12.98 ps=25.96 $ 2.2 times the nfet

* routes to the six drivers
cup UP VSS 20f $ estimated wire load, about 150 um of metal 2 at 0.13 fF/um
cdnb DNB VSS 20f $ estimated wire load, about 150 um of metal 2 at 0.13 fF/um
.ends phasegen
