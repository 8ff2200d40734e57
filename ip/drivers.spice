* Danvera bit drivers

* PGI = B.UP and NGI = B.DNB for each of the six bits, a NAND2 and one inverter in
* each path. Every bit is a scaled copy of one design: the inverter's fanout into its
* real load is 5.4 and the NAND's fanout into its real load is 4, in both paths of
* every bit. Equal fanouts give every bit and both paths the same delay and the same
* mix of rising and falling edges, so the skew holds across corners. A node's real
* load is what drives it from outside the cell and all that the extraction of this
* cell puts on it: its wiring (C-only, signoff extract) and the junctions of the
* drains on it, at the kit's tt junction parameters averaged over the swing (0.98
* fF/um2, 0.037 fF/um and 0.149 fF/um of gate edge in the nfet; 0.56, 0.080 and 0.160
* in the pfet). The inverter fanout is 5.4 and not 3.5 because a NAND2 at a fanout of 4
* into its real load and an inverter at 3.5 put 224 um of gate on UP and 133 um on
* DNB, where 160 and 92 um stood before: the phase generator, which drives them, then
* lost its non-overlap (-0.78 ps) and its duty (10.8 ps) and drew 2.80 mW (`phasegen`,
* tt). At 5.4 UP carries 149 um and DNB 85 um.
*
* Each path's inverter nfet is its load over 4.34 fF/um x 5.4 (the inverter's input
* is 4.34 fF per um of nfet with the pfet at 2.5 times). The load outside the cell is
* 2^k unit inputs (21.9 fF on PGI, 10.56 fF on NGI, each with 4 fF of coupling in its
* tile), the bit's line in the drawn array and 5 fF of route to the array's edge. The
* NAND's unit u is its load over 4 x 4.34 fF/um, its nfets 2u and its pfet on UP or
* DNB 3.3u; its pfet on the code input only holds a deselected bit's output high and
* is 1.05 um in every bit, so that its drain adds no load. The extracted loads, fF:
*
*   bit  PGI: outside wiring junction  NAND out: wiring junction  NGI: outside wiring junction  NAND out: wiring junction
*   5          853.4   29.4   38.0               23.6   21.0          462.6   15.5   18.9               13.7   13.0
*   4          436.6   16.4   19.4               14.0   13.2          236.5   10.6   12.9                9.9    9.2
*   3          239.3   11.5   13.6               10.3    9.5          138.4    6.4    6.3                6.7    5.6
*   2          133.0    6.9    6.8                7.0    5.8           82.8    5.4    5.6                5.0    3.9
*   1           80.3    6.4    5.9                5.2    4.0           54.0    4.6    4.3                4.4    3.1
*   0           42.2    5.0    3.7                4.3    2.8           27.4    3.9    3.1                3.9    2.5
*
* The fanouts alone left bit 0 29 ps late on the NG fall and the NG rise 10 ps ahead
* of the PG rise in every bit (`bitdrv`, ss_hot, everything extracted): the array's
* bit lines and final stages load the small bits' NGI more than the lines' capacitance
* says, and its NG nets rise faster than its PG nets. Runs at ss_hot with one stage
* widened at a time set the trims in the comments beside the devices: every NGI nfet at
* 0.8 of the rule's, bit 0's NGI inverter 1.6 times (its nfet 1.5 times) and its PGI
* inverter 1.15 times the rule's, bit 1's NGI pfet 1.15 times, bit 3's NGI nfet 0.93 and
* bit 4's 1.1 times, and bit 5's PGI pfet 1.05 and NGI pfet 0.97 times; each NAND2
* follows its inverter at a fanout of 4.
*
* The code pin drives one minimum inverter, and a chain of four inverters carries the
* code to the NAND2s' static inputs. The chain's delay is about the phase generator's
* CLK-to-UP delay and tracks it, so that a code launched on CLK's falling edge reaches
* the NAND2s while UP is low at every corner. The last stage's nfet drives the static
* inputs (2u of nfet and the 1.05 um pfet in each path, at 1.26 fF/um) at a fanout of 4
* over 4.34 fF/um, at least 0.42 um. The stage before it is bit 5's in every bit, and a
* pad of bit 5's last-stage nfet and 0.42 um, less the bit's own last-stage nfet, makes
* every bit's code5 load bit 5's, so that every bit's chain has the same delay.
*
* Every width is whole fingers on the 5 nm grid. A device under 14 um is one finger;
* a wider one is drawn in fingers of at least 7 um, where the kit's widest model bin
* starts, so that the drawn fingers simulate in the bin of the single device written
* here. Each device is written as one finger with that finger's junctions, as the
* kit's symbols give them; the extraction brings the drawn ones.
.subckt drivers VDD VSS B0 B1 B2 B3 B4 B5 UP DNB PGI0 PGI1 PGI2 PGI3 PGI4 PGI5 NGI0 NGI1 NGI2 NGI3 NGI4 NGI5

* bit 5

* code delay, one inverter at a fanout of 6
xbit5_code1_n bit5_code1 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pin's only load
xbit5_code1_p bit5_code1 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ equal edges per the delay table
xbit5_code1_cn VSS bit5_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ gate load, five inverter inputs with the pfet below
xbit5_code1_cp VDD bit5_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ gate load, holds the capacitance over the swing

* code taper to the static inputs, fanout 4
xbit5_code4_n bit5_code4 bit5_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fanout 4
xbit5_code4_p bit5_code4 bit5_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ equal edges
xbit5_code5_n bit5_code5 bit5_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 $ fanout 4 into bit 5's last stage
xbit5_code5_p bit5_code5 bit5_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63 $ equal edges
xbit5_code5_cn VSS bit5_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: bit 5's last stage is the load that the other bits' pads make up
xbit5_code5_cp VDD bit5_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ minimum, as above
xbit5_code_n bit5_code bit5_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.94 l=0.15 ad=0.8526 as=0.8526 pd=6.46 ps=6.46 $ fanout 4 into the static inputs
xbit5_code_p bit5_code bit5_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=7.35 l=0.15 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ equal edges

* UP gate at a fanout of 4 into its real load: nfets 2u, UP's pfet 3.3u
xbit5_up_na bit5_up_nand UP bit5_up_stack VSS sky130_fd_pr__nfet_01v8 w=25.38 l=0.15 ad=7.3602 as=7.3602 pd=51.34 ps=51.34 $ stack of two, fall as an inverter, 3 fingers of 8.46
xbit5_up_nb bit5_up_stack bit5_code VSS VSS sky130_fd_pr__nfet_01v8 w=25.38 l=0.15 ad=7.3602 as=7.3602 pd=51.34 ps=51.34 $ static code input at the foot, 3 fingers of 8.46
xbit5_up_pa bit5_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=41.875 l=0.15 ad=12.1437 as=12.1437 pd=84.33 ps=84.33 $ rise equal to the fall, 5 fingers of 8.375
xbit5_up_pb bit5_up_nand bit5_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ holds a deselected bit's output high, 1.05 um in every bit

* PGI inverter
xbit5_up_n PGI5 bit5_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=39.1 l=0.15 ad=11.339 as=11.339 pd=78.78 ps=78.78 $ fanout 5.4 into its real load, 5 fingers of 7.82
xbit5_up_p PGI5 bit5_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=102.9 l=0.15 ad=29.841 as=29.841 pd=206.38 ps=206.38 $ equal edges per the delay table, 14 fingers of 7.35, 1.05 times the rule's: PG fell 3 ps after the other bits at ss_hot

* DNB gate, the same proportions
xbit5_down_na bit5_down_nand DNB bit5_down_stack VSS sky130_fd_pr__nfet_01v8 w=13.03 l=0.15 ad=3.7787 as=3.7787 pd=26.64 ps=26.64 $ stack of two, fall as an inverter
xbit5_down_nb bit5_down_stack bit5_code VSS VSS sky130_fd_pr__nfet_01v8 w=13.03 l=0.15 ad=3.7787 as=3.7787 pd=26.64 ps=26.64 $ static code input at the foot
xbit5_down_pa bit5_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=21.495 l=0.15 ad=6.2336 as=6.2336 pd=43.57 ps=43.57 $ rise equal to the fall, 3 fingers of 7.165
xbit5_down_pb bit5_down_nand bit5_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ as UP's

* NGI inverter, nfet at 0.8 of the rule's in every bit, pfet at the rule's 2.5 times
xbit5_down_n NGI5 bit5_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=17.12 l=0.15 ad=4.9648 as=4.9648 pd=34.82 ps=34.82 $ fanout 5.4 into its real load, 2 fingers of 8.56, 0.82 of the rule's: at the rule's width NG rose 10 ps before PG at ss_hot
xbit5_down_p NGI5 bit5_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=51.94 l=0.15 ad=15.0626 as=15.0626 pd=104.46 ps=104.46 $ equal edges per the delay table, 7 fingers of 7.42, 0.97 times the rule's: NG fell 3 ps before the other bits at ss_hot

* bit 4, a scaled copy of bit 5 as are the bits below
xbit4_code1_n bit4_code1 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_code1_p bit4_code1 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit4_code1_cn VSS bit4_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbit4_code1_cp VDD bit4_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xbit4_code4_n bit4_code4 bit4_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_code4_p bit4_code4 bit4_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit4_code5_n bit4_code5 bit4_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xbit4_code5_p bit4_code5 bit4_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63
xbit4_code5_cn VSS bit4_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.695 l=0.15 ad=0.4915 as=0.4915 pd=3.97 ps=3.97
xbit4_code5_cp VDD bit4_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=4.24 l=0.15 ad=1.2296 as=1.2296 pd=9.06 ps=9.06
xbit4_code_n bit4_code bit4_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.665 l=0.15 ad=0.4829 as=0.4829 pd=3.91 ps=3.91
xbit4_code_p bit4_code bit4_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=4.155 l=0.15 ad=1.2049 as=1.2049 pd=8.89 ps=8.89
xbit4_up_na bit4_up_nand UP bit4_up_stack VSS sky130_fd_pr__nfet_01v8 w=13.215 l=0.15 ad=3.8323 as=3.8323 pd=27.01 ps=27.01
xbit4_up_nb bit4_up_stack bit4_code VSS VSS sky130_fd_pr__nfet_01v8 w=13.215 l=0.15 ad=3.8323 as=3.8323 pd=27.01 ps=27.01
xbit4_up_pa bit4_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=21.81 l=0.15 ad=6.3249 as=6.3249 pd=44.2 ps=44.2 $ 3 fingers of 7.27
xbit4_up_pb bit4_up_nand bit4_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit4_up_n PGI4 bit4_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.8464 as=5.8464 pd=40.9 ps=40.9 $ 2 fingers of 10.08
xbit4_up_p PGI4 bit4_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 ad=14.616 as=14.616 pd=101.38 ps=101.38 $ 7 fingers of 7.2
xbit4_down_na bit4_down_nand DNB bit4_down_stack VSS sky130_fd_pr__nfet_01v8 w=7.595 l=0.15 ad=2.2025 as=2.2025 pd=15.77 ps=15.77
xbit4_down_nb bit4_down_stack bit4_code VSS VSS sky130_fd_pr__nfet_01v8 w=7.595 l=0.15 ad=2.2025 as=2.2025 pd=15.77 ps=15.77
xbit4_down_pa bit4_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=12.535 l=0.15 ad=3.6351 as=3.6351 pd=25.65 ps=25.65
xbit4_down_pb bit4_down_nand bit4_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit4_down_n NGI4 bit4_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=9.8 l=0.15 ad=2.842 as=2.842 pd=20.18 ps=20.18 $ 0.88 of the rule's (0.8, and 1.1 for NG's rise at ss_hot)
xbit4_down_p NGI4 bit4_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=27.84 l=0.15 ad=8.0736 as=8.0736 pd=56.26 ps=56.26 $ 3 fingers of 9.28

* bit 3
xbit3_code1_n bit3_code1 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_code1_p bit3_code1 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit3_code1_cn VSS bit3_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbit3_code1_cp VDD bit3_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xbit3_code4_n bit3_code4 bit3_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_code4_p bit3_code4 bit3_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit3_code5_n bit3_code5 bit3_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xbit3_code5_p bit3_code5 bit3_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63
xbit3_code5_cn VSS bit3_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.31 l=0.15 ad=0.6699 as=0.6699 pd=5.2 ps=5.2
xbit3_code5_cp VDD bit3_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=5.775 l=0.15 ad=1.6747 as=1.6747 pd=12.13 ps=12.13
xbit3_code_n bit3_code bit3_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit3_code_p bit3_code bit3_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=2.625 l=0.15 ad=0.7612 as=0.7612 pd=5.83 ps=5.83
xbit3_up_na bit3_up_nand UP bit3_up_stack VSS sky130_fd_pr__nfet_01v8 w=7.895 l=0.15 ad=2.2895 as=2.2895 pd=16.37 ps=16.37
xbit3_up_nb bit3_up_stack bit3_code VSS VSS sky130_fd_pr__nfet_01v8 w=7.895 l=0.15 ad=2.2895 as=2.2895 pd=16.37 ps=16.37
xbit3_up_pa bit3_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=13.025 l=0.15 ad=3.7772 as=3.7772 pd=26.63 ps=26.63
xbit3_up_pb bit3_up_nand bit3_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit3_up_n PGI3 bit3_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=11.165 l=0.15 ad=3.2378 as=3.2378 pd=22.91 ps=22.91
xbit3_up_p PGI3 bit3_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=27.915 l=0.15 ad=8.0953 as=8.0953 pd=56.41 ps=56.41 $ 3 fingers of 9.305
xbit3_down_na bit3_down_nand DNB bit3_down_stack VSS sky130_fd_pr__nfet_01v8 w=4.47 l=0.15 ad=1.2963 as=1.2963 pd=9.52 ps=9.52
xbit3_down_nb bit3_down_stack bit3_code VSS VSS sky130_fd_pr__nfet_01v8 w=4.47 l=0.15 ad=1.2963 as=1.2963 pd=9.52 ps=9.52
xbit3_down_pa bit3_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=7.38 l=0.15 ad=2.1402 as=2.1402 pd=15.34 ps=15.34
xbit3_down_pb bit3_down_nand bit3_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit3_down_n NGI3 bit3_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=4.835 l=0.15 ad=1.4021 as=1.4021 pd=10.25 ps=10.25 $ 0.74 of the rule's (0.8, and 0.93 for NG's rise at ss_hot)
xbit3_down_p NGI3 bit3_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=16.25 l=0.15 ad=4.7125 as=4.7125 pd=33.08 ps=33.08 $ 2 fingers of 8.125

* bit 2
xbit2_code1_n bit2_code1 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_code1_p bit2_code1 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit2_code1_cn VSS bit2_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbit2_code1_cp VDD bit2_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xbit2_code4_n bit2_code4 bit2_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_code4_p bit2_code4 bit2_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit2_code5_n bit2_code5 bit2_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xbit2_code5_p bit2_code5 bit2_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63
xbit2_code5_cn VSS bit2_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.66 l=0.15 ad=0.7714 as=0.7714 pd=5.9 ps=5.9
xbit2_code5_cp VDD bit2_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=6.65 l=0.15 ad=1.9285 as=1.9285 pd=13.88 ps=13.88
xbit2_code_n bit2_code bit2_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xbit2_code_p bit2_code bit2_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xbit2_up_na bit2_up_nand UP bit2_up_stack VSS sky130_fd_pr__nfet_01v8 w=4.595 l=0.15 ad=1.3325 as=1.3325 pd=9.77 ps=9.77
xbit2_up_nb bit2_up_stack bit2_code VSS VSS sky130_fd_pr__nfet_01v8 w=4.595 l=0.15 ad=1.3325 as=1.3325 pd=9.77 ps=9.77
xbit2_up_pa bit2_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=7.585 l=0.15 ad=2.1996 as=2.1996 pd=15.75 ps=15.75
xbit2_up_pb bit2_up_nand bit2_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit2_up_n PGI2 bit2_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=6.255 l=0.15 ad=1.8139 as=1.8139 pd=13.09 ps=13.09
xbit2_up_p PGI2 bit2_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=15.64 l=0.15 ad=4.5356 as=4.5356 pd=31.86 ps=31.86 $ 2 fingers of 7.82
xbit2_down_na bit2_down_nand DNB bit2_down_stack VSS sky130_fd_pr__nfet_01v8 w=2.945 l=0.15 ad=0.854 as=0.854 pd=6.47 ps=6.47
xbit2_down_nb bit2_down_stack bit2_code VSS VSS sky130_fd_pr__nfet_01v8 w=2.945 l=0.15 ad=0.854 as=0.854 pd=6.47 ps=6.47
xbit2_down_pa bit2_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=4.855 l=0.15 ad=1.408 as=1.408 pd=10.29 ps=10.29
xbit2_down_pb bit2_down_nand bit2_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit2_down_n NGI2 bit2_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=3.22 l=0.15 ad=0.9338 as=0.9338 pd=7.02 ps=7.02 $ 0.8 of the rule's
xbit2_down_p NGI2 bit2_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=10.07 l=0.15 ad=2.9203 as=2.9203 pd=20.72 ps=20.72

* bit 1
xbit1_code1_n bit1_code1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_code1_p bit1_code1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit1_code1_cn VSS bit1_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbit1_code1_cp VDD bit1_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xbit1_code4_n bit1_code4 bit1_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_code4_p bit1_code4 bit1_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit1_code5_n bit1_code5 bit1_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xbit1_code5_p bit1_code5 bit1_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63
xbit1_code5_cn VSS bit1_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.82 l=0.15 ad=0.8178 as=0.8178 pd=6.22 ps=6.22
xbit1_code5_cp VDD bit1_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=7.05 l=0.15 ad=2.0445 as=2.0445 pd=14.68 ps=14.68
xbit1_code_n bit1_code bit1_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xbit1_code_p bit1_code bit1_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xbit1_up_na bit1_up_nand UP bit1_up_stack VSS sky130_fd_pr__nfet_01v8 w=3.035 l=0.15 ad=0.8801 as=0.8801 pd=6.65 ps=6.65
xbit1_up_nb bit1_up_stack bit1_code VSS VSS sky130_fd_pr__nfet_01v8 w=3.035 l=0.15 ad=0.8801 as=0.8801 pd=6.65 ps=6.65
xbit1_up_pa bit1_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=5.01 l=0.15 ad=1.4529 as=1.4529 pd=10.6 ps=10.6
xbit1_up_pb bit1_up_nand bit1_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit1_up_n PGI1 bit1_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=3.95 l=0.15 ad=1.1455 as=1.1455 pd=8.48 ps=8.48
xbit1_up_p PGI1 bit1_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=9.88 l=0.15 ad=2.8652 as=2.8652 pd=20.34 ps=20.34
xbit1_down_na bit1_down_nand DNB bit1_down_stack VSS sky130_fd_pr__nfet_01v8 w=2.295 l=0.15 ad=0.6655 as=0.6655 pd=5.17 ps=5.17
xbit1_down_nb bit1_down_stack bit1_code VSS VSS sky130_fd_pr__nfet_01v8 w=2.295 l=0.15 ad=0.6655 as=0.6655 pd=5.17 ps=5.17
xbit1_down_pa bit1_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=3.785 l=0.15 ad=1.0977 as=1.0977 pd=8.15 ps=8.15
xbit1_down_pb bit1_down_nand bit1_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit1_down_n NGI1 bit1_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=2.45 l=0.15 ad=0.7105 as=0.7105 pd=5.48 ps=5.48 $ 0.92 of the rule's: 1.15 times the rule's inverter, nfet at 0.8
xbit1_down_p NGI1 bit1_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=7.655 l=0.15 ad=2.2199 as=2.2199 pd=15.89 ps=15.89 $ 1.15 times the rule's: NG fell 6 ps after the other bits at ss_hot

* bit 0
xbit0_code1_n bit0_code1 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_code1_p bit0_code1 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit0_code1_cn VSS bit0_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbit0_code1_cp VDD bit0_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xbit0_code4_n bit0_code4 bit0_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_code4_p bit0_code4 bit0_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit0_code5_n bit0_code5 bit0_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xbit0_code5_p bit0_code5 bit0_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63
xbit0_code5_cn VSS bit0_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.935 l=0.15 ad=0.8511 as=0.8511 pd=6.45 ps=6.45
xbit0_code5_cp VDD bit0_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=7.34 l=0.15 ad=2.1286 as=2.1286 pd=15.26 ps=15.26
xbit0_code_n bit0_code bit0_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.425 l=0.15 ad=0.1232 as=0.1232 pd=1.43 ps=1.43
xbit0_code_p bit0_code bit0_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.065 l=0.15 ad=0.3088 as=0.3088 pd=2.71 ps=2.71
xbit0_up_na bit0_up_nand UP bit0_up_stack VSS sky130_fd_pr__nfet_01v8 w=2.025 l=0.15 ad=0.5872 as=0.5872 pd=4.63 ps=4.63
xbit0_up_nb bit0_up_stack bit0_code VSS VSS sky130_fd_pr__nfet_01v8 w=2.025 l=0.15 ad=0.5872 as=0.5872 pd=4.63 ps=4.63
xbit0_up_pa bit0_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=3.345 l=0.15 ad=0.97 as=0.97 pd=7.27 ps=7.27
xbit0_up_pb bit0_up_nand bit0_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit0_up_n PGI0 bit0_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=2.455 l=0.15 ad=0.7119 as=0.7119 pd=5.49 ps=5.49 $ 1.15 times the rule's: PG moved 9 ps after the other bits at ss_hot
xbit0_up_p PGI0 bit0_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=6.135 l=0.15 ad=1.7791 as=1.7791 pd=12.85 ps=12.85 $ 1.15 times the rule's, as above
xbit0_down_na bit0_down_nand DNB bit0_down_stack VSS sky130_fd_pr__nfet_01v8 w=1.735 l=0.15 ad=0.5031 as=0.5031 pd=4.05 ps=4.05
xbit0_down_nb bit0_down_stack bit0_code VSS VSS sky130_fd_pr__nfet_01v8 w=1.735 l=0.15 ad=0.5031 as=0.5031 pd=4.05 ps=4.05
xbit0_down_pa bit0_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=2.86 l=0.15 ad=0.8294 as=0.8294 pd=6.3 ps=6.3
xbit0_down_pb bit0_down_nand bit0_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit0_down_n NGI0 bit0_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.5 times the rule's, in an inverter 1.6 times the rule's: NG fell 29 ps after the other bits at ss_hot
xbit0_down_p NGI0 bit0_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=5.59 l=0.15 ad=1.6211 as=1.6211 pd=11.76 ps=11.76 $ 1.6 times the rule's, as above

.ends drivers
