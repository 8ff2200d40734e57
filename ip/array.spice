* Danvera unit array

.subckt unit VDD VSS PGI NGI TOP
* unit capacitor, 2 fF/um^2 over (5.327+0.15)^2 = 60 fF
* 60 fF in place of the planned 100 fF: each selected switch slews less charge at low codes,
* which buys the AM-PM that the short non-overlap and the tuning near resonance spend on
* keeping the bottom plates near the rails. The dummies below are the same size.
xcap TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
* bottom-plate parasitic, estimate: met3 plate 52 um^2 at 12.4 aF/um^2 and 29 um of edge at 41 aF/um,
* plus about 15 um of met1 down to the switch drains, about 3.2 fF, rounded up
cbot BOT VSS 4f

* switches, 127 ohm each at tt from the on-resistance table
* Sized 1.25 times the 160 ohm of the architecture's first sizing: at code 8 each switch slews its own
* unit against a TOP that the other units hold, in saturation, and the later
* edge costs AM-PM. 1.25 times took AM-PM at code 8 from -5.8 to -4.1 deg at tt.
xswp BOT PG VDD VDD sky130_fd_pr__pfet_01v8 w=25.5 l=0.15 nf=6 ad=3.698 as=4.93 pd=27.24 ps=36.32 $ 3260 ohm*um / 128 ohm, six 4.25 um fingers, drains inside
xswn BOT NG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 760 ohm*um / 127 ohm

* final inverters, scaled with the switches for the same 27 to 37 ps gate edges
xpgp PG PGI VDD VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=2 ad=1.813 as=3.625 pd=13.08 ps=26.16 $ PG rise, pfet off, matched to NG rise
xpgn PG PGI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PG fall, pfet on, matched to NG fall
xngp NG NGI VDD VDD sky130_fd_pr__pfet_01v8 w=4.25 l=0.15 nf=1 ad=1.233 as=1.233 pd=9.08 ps=9.08 $ NG rise, nfet on
xngn NG NGI VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 nf=1 ad=0.508 as=0.508 pd=4.08 ps=4.08 $ NG fall, nfet off
* gate links, estimated wire load: about 10 um of li1 or met1 from inverter to gate at 0.1 fF/um
cpg PG VSS 1f
cng NG VSS 1f
.ends unit

.subckt array VDD VSS PGI0 PGI1 PGI2 PGI3 PGI4 PGI5 NGI0 NGI1 NGI2 NGI3 NGI4 NGI5 TOP
* Every unit is its own instance, so that each draws its own mismatch.

* bit 0, 1 unit
xb0_0 VDD VSS PGI0 NGI0 TOP unit

* bit 1, 2 units
xb1_0 VDD VSS PGI1 NGI1 TOP unit
xb1_1 VDD VSS PGI1 NGI1 TOP unit

* bit 2, 4 units
xb2_0 VDD VSS PGI2 NGI2 TOP unit
xb2_1 VDD VSS PGI2 NGI2 TOP unit
xb2_2 VDD VSS PGI2 NGI2 TOP unit
xb2_3 VDD VSS PGI2 NGI2 TOP unit

* bit 3, 8 units
xb3_0 VDD VSS PGI3 NGI3 TOP unit
xb3_1 VDD VSS PGI3 NGI3 TOP unit
xb3_2 VDD VSS PGI3 NGI3 TOP unit
xb3_3 VDD VSS PGI3 NGI3 TOP unit
xb3_4 VDD VSS PGI3 NGI3 TOP unit
xb3_5 VDD VSS PGI3 NGI3 TOP unit
xb3_6 VDD VSS PGI3 NGI3 TOP unit
xb3_7 VDD VSS PGI3 NGI3 TOP unit

* bit 4, 16 units
xb4_0 VDD VSS PGI4 NGI4 TOP unit
xb4_1 VDD VSS PGI4 NGI4 TOP unit
xb4_2 VDD VSS PGI4 NGI4 TOP unit
xb4_3 VDD VSS PGI4 NGI4 TOP unit
xb4_4 VDD VSS PGI4 NGI4 TOP unit
xb4_5 VDD VSS PGI4 NGI4 TOP unit
xb4_6 VDD VSS PGI4 NGI4 TOP unit
xb4_7 VDD VSS PGI4 NGI4 TOP unit
xb4_8 VDD VSS PGI4 NGI4 TOP unit
xb4_9 VDD VSS PGI4 NGI4 TOP unit
xb4_10 VDD VSS PGI4 NGI4 TOP unit
xb4_11 VDD VSS PGI4 NGI4 TOP unit
xb4_12 VDD VSS PGI4 NGI4 TOP unit
xb4_13 VDD VSS PGI4 NGI4 TOP unit
xb4_14 VDD VSS PGI4 NGI4 TOP unit
xb4_15 VDD VSS PGI4 NGI4 TOP unit

* bit 5, 32 units
xb5_0 VDD VSS PGI5 NGI5 TOP unit
xb5_1 VDD VSS PGI5 NGI5 TOP unit
xb5_2 VDD VSS PGI5 NGI5 TOP unit
xb5_3 VDD VSS PGI5 NGI5 TOP unit
xb5_4 VDD VSS PGI5 NGI5 TOP unit
xb5_5 VDD VSS PGI5 NGI5 TOP unit
xb5_6 VDD VSS PGI5 NGI5 TOP unit
xb5_7 VDD VSS PGI5 NGI5 TOP unit
xb5_8 VDD VSS PGI5 NGI5 TOP unit
xb5_9 VDD VSS PGI5 NGI5 TOP unit
xb5_10 VDD VSS PGI5 NGI5 TOP unit
xb5_11 VDD VSS PGI5 NGI5 TOP unit
xb5_12 VDD VSS PGI5 NGI5 TOP unit
xb5_13 VDD VSS PGI5 NGI5 TOP unit
xb5_14 VDD VSS PGI5 NGI5 TOP unit
xb5_15 VDD VSS PGI5 NGI5 TOP unit
xb5_16 VDD VSS PGI5 NGI5 TOP unit
xb5_17 VDD VSS PGI5 NGI5 TOP unit
xb5_18 VDD VSS PGI5 NGI5 TOP unit
xb5_19 VDD VSS PGI5 NGI5 TOP unit
xb5_20 VDD VSS PGI5 NGI5 TOP unit
xb5_21 VDD VSS PGI5 NGI5 TOP unit
xb5_22 VDD VSS PGI5 NGI5 TOP unit
xb5_23 VDD VSS PGI5 NGI5 TOP unit
xb5_24 VDD VSS PGI5 NGI5 TOP unit
xb5_25 VDD VSS PGI5 NGI5 TOP unit
xb5_26 VDD VSS PGI5 NGI5 TOP unit
xb5_27 VDD VSS PGI5 NGI5 TOP unit
xb5_28 VDD VSS PGI5 NGI5 TOP unit
xb5_29 VDD VSS PGI5 NGI5 TOP unit
xb5_30 VDD VSS PGI5 NGI5 TOP unit
xb5_31 VDD VSS PGI5 NGI5 TOP unit

* dummies, both plates on VSS: one spare grid position and a ring of 36 around the 8 x 8 grid
xdummy1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy29 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy31 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy32 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy33 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy34 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy35 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy36 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327
xdummy37 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=5.327 l=5.327

* top plate, estimated wire load: met4 strips over the grid, about 450 um of 2 um line outside the caps
* (900 um^2 at 8.4 aF/um^2 and 900 um of edge at 37 aF/um, 41 fF), plus about 100 um of 4 um met4 to L1 (11 fF)
ctop TOP VSS 50f

* bit routes, estimated wire load: 20 fF of trunk plus 1 fF per unit served, both lines of every bit
cpgi0 PGI0 VSS 21f
cngi0 NGI0 VSS 21f
cpgi1 PGI1 VSS 22f
cngi1 NGI1 VSS 22f
cpgi2 PGI2 VSS 24f
cngi2 NGI2 VSS 24f
cpgi3 PGI3 VSS 28f
cngi3 NGI3 VSS 28f
cpgi4 PGI4 VSS 36f
cngi4 NGI4 VSS 36f
cpgi5 PGI5 VSS 52f
cngi5 NGI5 VSS 52f
.ends array
