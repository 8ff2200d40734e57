* Danvera bit drivers

* PGI = B.UP and NGI = B.DNB for each of the six bits, a NAND2 and one inverter in
* each path. Every bit is a scaled copy of one design: the inverter's fanout into its
* real load is 3.5 and the NAND's fanout into the inverter is 4, in both paths of
* every bit. Equal fanouts give every bit and both paths the same delay and the same
* mix of rising and falling edges, so the skew holds across corners.
*
* Each path's inverter nfet is its load over 4.34 fF/um x 3.5 (the inverter's input
* is 4.34 fF per um of nfet with the pfet at 2.5 times). The load is 2^k unit inputs
* (17.9 fF on PGI, 6.56 fF on NGI, each with 4 fF of coupling in its tile), the bit's
* line in the drawn array, 5 fF of route from the driver to the array's edge, and 8 fF
* for the driver's own parasitics that do not scale with its width. Without that term
* bit 0 lagged bit 5 by 10 ps at tt. The coupling term stands for the tile's input
* stub beside the PG and BOT tracks, which swing against it: without it the large
* bits lagged by 12.9 ps at tt on the extracted array, with it by 9.2 ps. The lines
* are each line's whole capacitance from the array's C-only extraction.
*
*   bit  PGI line  PGI load  PGI nfet  NGI line  NGI load  NGI nfet
*   5    147.6 fF  861.4 fF  56.72 um  119.7 fF  470.6 fF  30.98 um
*   4     81.2 fF  444.6 fF  29.26 um   62.5 fF  244.5 fF  16.09 um
*   3     59.1 fF  247.3 fF  16.28 um   48.9 fF  146.4 fF   9.635 um
*   2     40.4 fF  141.0 fF   9.28 um   35.6 fF   90.8 fF   5.98 um
*   1     31.5 fF   88.3 fF   5.815 um  27.9 fF   62.0 fF   4.085 um
*   0     15.3 fF   50.2 fF   3.305 um  11.8 fF   35.4 fF   2.33 um
*
* The code pin drives one minimum inverter, and a chain of four inverters carries the
* code to the NAND2s' static inputs, about 110 fF for bit 5. The chain's delay is
* about the phase generator's CLK-to-UP delay and tracks it, so that a code launched
* on CLK's falling edge reaches the NAND2s while UP is low at every corner. The last
* stage's nfet is 0.0962 um per um of the two inverter nfets, at least 0.42 um: the
* static inputs carry 1.325 um of gate for each um of those nfets, at 1.26 fF/um,
* over 4 x 4.34 fF/um. The stage before it is bit 5's in every bit, and a gate load of 6.85 um less
* the last stage's nfet (at least 0.42 um) pads code5 to bit 5's load, so that every
* bit's chain has the same delay.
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
xbit5_code_n bit5_code bit5_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=8.435 l=0.15 ad=2.4461 as=2.4461 pd=17.45 ps=17.45 $ fanout 4 into the static inputs
xbit5_code_p bit5_code bit5_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=21.09 l=0.15 ad=6.1161 as=6.1161 pd=42.76 ps=42.76 $ equal edges, 3 fingers of 7.03

* UP gate, nfets twice and pfets 3.3 times a quarter of the inverter
xbit5_up_na bit5_up_nand UP bit5_up_stack VSS sky130_fd_pr__nfet_01v8 w=28.36 l=0.15 ad=8.2244 as=8.2244 pd=57.3 ps=57.3 $ stack of two, fall as an inverter, 4 fingers of 7.09
xbit5_up_nb bit5_up_stack bit5_code VSS VSS sky130_fd_pr__nfet_01v8 w=28.36 l=0.15 ad=8.2244 as=8.2244 pd=57.3 ps=57.3 $ static code input at the foot, 4 fingers of 7.09
xbit5_up_pa bit5_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=46.77 l=0.15 ad=13.5633 as=13.5633 pd=94.12 ps=94.12 $ rise equal to the fall, 6 fingers of 7.795
xbit5_up_pb bit5_up_nand bit5_code VDD VDD sky130_fd_pr__pfet_01v8 w=46.77 l=0.15 ad=13.5633 as=13.5633 pd=94.12 ps=94.12 $ same as UP's pfet, 6 fingers of 7.795

* PGI inverter
xbit5_up_n PGI5 bit5_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=56.72 l=0.15 ad=16.4488 as=16.4488 pd=114.02 ps=114.02 $ fanout 3.5 into units and route, 8 fingers of 7.09
xbit5_up_p PGI5 bit5_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=141.8 l=0.15 ad=41.122 as=41.122 pd=284.18 ps=284.18 $ equal edges per the delay table, 20 fingers of 7.09

* DNB gate, the same proportions
xbit5_down_na bit5_down_nand DNB bit5_down_stack VSS sky130_fd_pr__nfet_01v8 w=15.49 l=0.15 ad=4.4921 as=4.4921 pd=31.56 ps=31.56 $ stack of two, fall as an inverter, 2 fingers of 7.745
xbit5_down_nb bit5_down_stack bit5_code VSS VSS sky130_fd_pr__nfet_01v8 w=15.49 l=0.15 ad=4.4921 as=4.4921 pd=31.56 ps=31.56 $ static code input at the foot, 2 fingers of 7.745
xbit5_down_pa bit5_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=25.56 l=0.15 ad=7.4124 as=7.4124 pd=51.7 ps=51.7 $ rise equal to the fall, 3 fingers of 8.52
xbit5_down_pb bit5_down_nand bit5_code VDD VDD sky130_fd_pr__pfet_01v8 w=25.56 l=0.15 ad=7.4124 as=7.4124 pd=51.7 ps=51.7 $ same as DNB's pfet, 3 fingers of 8.52

* NGI inverter
xbit5_down_n NGI5 bit5_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=30.98 l=0.15 ad=8.9842 as=8.9842 pd=62.54 ps=62.54 $ fanout 3.5 into units and route, 4 fingers of 7.745
xbit5_down_p NGI5 bit5_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=77.44 l=0.15 ad=22.4576 as=22.4576 pd=155.46 ps=155.46 $ equal edges per the delay table, 11 fingers of 7.04

* bit 4, a scaled copy of bit 5 as are the bits below
xbit4_code1_n bit4_code1 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_code1_p bit4_code1 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit4_code1_cn VSS bit4_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbit4_code1_cp VDD bit4_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xbit4_code4_n bit4_code4 bit4_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit4_code4_p bit4_code4 bit4_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit4_code5_n bit4_code5 bit4_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xbit4_code5_p bit4_code5 bit4_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63
xbit4_code5_cn VSS bit4_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.485 l=0.15 ad=0.7206 as=0.7206 pd=5.55 ps=5.55
xbit4_code5_cp VDD bit4_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=6.215 l=0.15 ad=1.8023 as=1.8023 pd=13.01 ps=13.01
xbit4_code_n bit4_code bit4_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=4.365 l=0.15 ad=1.2658 as=1.2658 pd=9.31 ps=9.31
xbit4_code_p bit4_code bit4_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=10.91 l=0.15 ad=3.1639 as=3.1639 pd=22.4 ps=22.4
xbit4_up_na bit4_up_nand UP bit4_up_stack VSS sky130_fd_pr__nfet_01v8 w=14.63 l=0.15 ad=4.2427 as=4.2427 pd=29.84 ps=29.84 $ 2 fingers of 7.315
xbit4_up_nb bit4_up_stack bit4_code VSS VSS sky130_fd_pr__nfet_01v8 w=14.63 l=0.15 ad=4.2427 as=4.2427 pd=29.84 ps=29.84 $ 2 fingers of 7.315
xbit4_up_pa bit4_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=24.15 l=0.15 ad=7.0035 as=7.0035 pd=48.88 ps=48.88 $ 3 fingers of 8.05
xbit4_up_pb bit4_up_nand bit4_code VDD VDD sky130_fd_pr__pfet_01v8 w=24.15 l=0.15 ad=7.0035 as=7.0035 pd=48.88 ps=48.88 $ 3 fingers of 8.05
xbit4_up_n PGI4 bit4_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=29.26 l=0.15 ad=8.4854 as=8.4854 pd=59.1 ps=59.1 $ 4 fingers of 7.315
xbit4_up_p PGI4 bit4_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=73.15 l=0.15 ad=21.2135 as=21.2135 pd=146.88 ps=146.88 $ 10 fingers of 7.315
xbit4_down_na bit4_down_nand DNB bit4_down_stack VSS sky130_fd_pr__nfet_01v8 w=8.045 l=0.15 ad=2.333 as=2.333 pd=16.67 ps=16.67
xbit4_down_nb bit4_down_stack bit4_code VSS VSS sky130_fd_pr__nfet_01v8 w=8.045 l=0.15 ad=2.333 as=2.333 pd=16.67 ps=16.67
xbit4_down_pa bit4_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=13.275 l=0.15 ad=3.8497 as=3.8497 pd=27.13 ps=27.13
xbit4_down_pb bit4_down_nand bit4_code VDD VDD sky130_fd_pr__pfet_01v8 w=13.275 l=0.15 ad=3.8497 as=3.8497 pd=27.13 ps=27.13
xbit4_down_n NGI4 bit4_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=16.09 l=0.15 ad=4.6661 as=4.6661 pd=32.76 ps=32.76 $ 2 fingers of 8.045
xbit4_down_p NGI4 bit4_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=40.225 l=0.15 ad=11.6653 as=11.6653 pd=81.03 ps=81.03 $ 5 fingers of 8.045

* bit 3
xbit3_code1_n bit3_code1 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_code1_p bit3_code1 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit3_code1_cn VSS bit3_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbit3_code1_cp VDD bit3_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xbit3_code4_n bit3_code4 bit3_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit3_code4_p bit3_code4 bit3_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit3_code5_n bit3_code5 bit3_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xbit3_code5_p bit3_code5 bit3_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63
xbit3_code5_cn VSS bit3_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=4.355 l=0.15 ad=1.263 as=1.263 pd=9.29 ps=9.29
xbit3_code5_cp VDD bit3_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=10.89 l=0.15 ad=3.1581 as=3.1581 pd=22.36 ps=22.36
xbit3_code_n bit3_code bit3_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.495 l=0.15 ad=0.7236 as=0.7236 pd=5.57 ps=5.57
xbit3_code_p bit3_code bit3_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=6.235 l=0.15 ad=1.8081 as=1.8081 pd=13.05 ps=13.05
xbit3_up_na bit3_up_nand UP bit3_up_stack VSS sky130_fd_pr__nfet_01v8 w=8.14 l=0.15 ad=2.3606 as=2.3606 pd=16.86 ps=16.86
xbit3_up_nb bit3_up_stack bit3_code VSS VSS sky130_fd_pr__nfet_01v8 w=8.14 l=0.15 ad=2.3606 as=2.3606 pd=16.86 ps=16.86
xbit3_up_pa bit3_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=13.43 l=0.15 ad=3.8947 as=3.8947 pd=27.44 ps=27.44
xbit3_up_pb bit3_up_nand bit3_code VDD VDD sky130_fd_pr__pfet_01v8 w=13.43 l=0.15 ad=3.8947 as=3.8947 pd=27.44 ps=27.44
xbit3_up_n PGI3 bit3_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=16.28 l=0.15 ad=4.7212 as=4.7212 pd=33.14 ps=33.14 $ 2 fingers of 8.14
xbit3_up_p PGI3 bit3_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=40.7 l=0.15 ad=11.803 as=11.803 pd=81.98 ps=81.98 $ 5 fingers of 8.14
xbit3_down_na bit3_down_nand DNB bit3_down_stack VSS sky130_fd_pr__nfet_01v8 w=4.82 l=0.15 ad=1.3978 as=1.3978 pd=10.22 ps=10.22
xbit3_down_nb bit3_down_stack bit3_code VSS VSS sky130_fd_pr__nfet_01v8 w=4.82 l=0.15 ad=1.3978 as=1.3978 pd=10.22 ps=10.22
xbit3_down_pa bit3_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=7.95 l=0.15 ad=2.3055 as=2.3055 pd=16.48 ps=16.48
xbit3_down_pb bit3_down_nand bit3_code VDD VDD sky130_fd_pr__pfet_01v8 w=7.95 l=0.15 ad=2.3055 as=2.3055 pd=16.48 ps=16.48
xbit3_down_n NGI3 bit3_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=9.635 l=0.15 ad=2.7941 as=2.7941 pd=19.85 ps=19.85
xbit3_down_p NGI3 bit3_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=24.09 l=0.15 ad=6.9861 as=6.9861 pd=48.76 ps=48.76 $ 3 fingers of 8.03

* bit 2
xbit2_code1_n bit2_code1 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_code1_p bit2_code1 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit2_code1_cn VSS bit2_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbit2_code1_cp VDD bit2_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xbit2_code4_n bit2_code4 bit2_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2_code4_p bit2_code4 bit2_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit2_code5_n bit2_code5 bit2_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xbit2_code5_p bit2_code5 bit2_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63
xbit2_code5_cn VSS bit2_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=5.38 l=0.15 ad=1.5602 as=1.5602 pd=11.34 ps=11.34
xbit2_code5_cp VDD bit2_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=13.455 l=0.15 ad=3.9019 as=3.9019 pd=27.49 ps=27.49
xbit2_code_n bit2_code bit2_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.47 l=0.15 ad=0.4263 as=0.4263 pd=3.52 ps=3.52
xbit2_code_p bit2_code bit2_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=3.67 l=0.15 ad=1.0643 as=1.0643 pd=7.92 ps=7.92
xbit2_up_na bit2_up_nand UP bit2_up_stack VSS sky130_fd_pr__nfet_01v8 w=4.64 l=0.15 ad=1.3456 as=1.3456 pd=9.86 ps=9.86
xbit2_up_nb bit2_up_stack bit2_code VSS VSS sky130_fd_pr__nfet_01v8 w=4.64 l=0.15 ad=1.3456 as=1.3456 pd=9.86 ps=9.86
xbit2_up_pa bit2_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=7.66 l=0.15 ad=2.2214 as=2.2214 pd=15.9 ps=15.9
xbit2_up_pb bit2_up_nand bit2_code VDD VDD sky130_fd_pr__pfet_01v8 w=7.66 l=0.15 ad=2.2214 as=2.2214 pd=15.9 ps=15.9
xbit2_up_n PGI2 bit2_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=9.28 l=0.15 ad=2.6912 as=2.6912 pd=19.14 ps=19.14
xbit2_up_p PGI2 bit2_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=23.205 l=0.15 ad=6.7294 as=6.7294 pd=46.99 ps=46.99 $ 3 fingers of 7.735
xbit2_down_na bit2_down_nand DNB bit2_down_stack VSS sky130_fd_pr__nfet_01v8 w=2.99 l=0.15 ad=0.8671 as=0.8671 pd=6.56 ps=6.56
xbit2_down_nb bit2_down_stack bit2_code VSS VSS sky130_fd_pr__nfet_01v8 w=2.99 l=0.15 ad=0.8671 as=0.8671 pd=6.56 ps=6.56
xbit2_down_pa bit2_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=4.935 l=0.15 ad=1.4311 as=1.4311 pd=10.45 ps=10.45
xbit2_down_pb bit2_down_nand bit2_code VDD VDD sky130_fd_pr__pfet_01v8 w=4.935 l=0.15 ad=1.4311 as=1.4311 pd=10.45 ps=10.45
xbit2_down_n NGI2 bit2_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=5.98 l=0.15 ad=1.7342 as=1.7342 pd=12.54 ps=12.54
xbit2_down_p NGI2 bit2_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=14.95 l=0.15 ad=4.3355 as=4.3355 pd=30.48 ps=30.48 $ 2 fingers of 7.475

* bit 1
xbit1_code1_n bit1_code1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_code1_p bit1_code1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit1_code1_cn VSS bit1_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbit1_code1_cp VDD bit1_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xbit1_code4_n bit1_code4 bit1_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1_code4_p bit1_code4 bit1_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit1_code5_n bit1_code5 bit1_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xbit1_code5_p bit1_code5 bit1_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63
xbit1_code5_cn VSS bit1_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=5.9 l=0.15 ad=1.711 as=1.711 pd=12.38 ps=12.38
xbit1_code5_cp VDD bit1_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=14.75 l=0.15 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ 2 fingers of 7.375
xbit1_code_n bit1_code bit1_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xbit1_code_p bit1_code bit1_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=2.38 l=0.15 ad=0.6902 as=0.6902 pd=5.34 ps=5.34
xbit1_up_na bit1_up_nand UP bit1_up_stack VSS sky130_fd_pr__nfet_01v8 w=2.905 l=0.15 ad=0.8424 as=0.8424 pd=6.39 ps=6.39
xbit1_up_nb bit1_up_stack bit1_code VSS VSS sky130_fd_pr__nfet_01v8 w=2.905 l=0.15 ad=0.8424 as=0.8424 pd=6.39 ps=6.39
xbit1_up_pa bit1_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=4.795 l=0.15 ad=1.3905 as=1.3905 pd=10.17 ps=10.17
xbit1_up_pb bit1_up_nand bit1_code VDD VDD sky130_fd_pr__pfet_01v8 w=4.795 l=0.15 ad=1.3905 as=1.3905 pd=10.17 ps=10.17
xbit1_up_n PGI1 bit1_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=5.815 l=0.15 ad=1.6864 as=1.6864 pd=12.21 ps=12.21
xbit1_up_p PGI1 bit1_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=14.53 l=0.15 ad=4.2137 as=4.2137 pd=29.64 ps=29.64 $ 2 fingers of 7.265
xbit1_down_na bit1_down_nand DNB bit1_down_stack VSS sky130_fd_pr__nfet_01v8 w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
xbit1_down_nb bit1_down_stack bit1_code VSS VSS sky130_fd_pr__nfet_01v8 w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
xbit1_down_pa bit1_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=3.37 l=0.15 ad=0.9773 as=0.9773 pd=7.32 ps=7.32
xbit1_down_pb bit1_down_nand bit1_code VDD VDD sky130_fd_pr__pfet_01v8 w=3.37 l=0.15 ad=0.9773 as=0.9773 pd=7.32 ps=7.32
xbit1_down_n NGI1 bit1_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=4.085 l=0.15 ad=1.1846 as=1.1846 pd=8.75 ps=8.75
xbit1_down_p NGI1 bit1_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=10.205 l=0.15 ad=2.9594 as=2.9594 pd=20.99 ps=20.99

* bit 0
xbit0_code1_n bit0_code1 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_code1_p bit0_code1 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit0_code1_cn VSS bit0_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xbit0_code1_cp VDD bit0_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xbit0_code4_n bit0_code4 bit0_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit0_code4_p bit0_code4 bit0_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xbit0_code5_n bit0_code5 bit0_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8
xbit0_code5_p bit0_code5 bit0_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63
xbit0_code5_cn VSS bit0_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=6.31 l=0.15 ad=1.8299 as=1.8299 pd=13.2 ps=13.2
xbit0_code5_cp VDD bit0_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=15.77 l=0.15 ad=4.5733 as=4.5733 pd=32.12 ps=32.12 $ 2 fingers of 7.885
xbit0_code_n bit0_code bit0_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 ad=0.1566 as=0.1566 pd=1.66 ps=1.66
xbit0_code_p bit0_code bit0_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.355 l=0.15 ad=0.3929 as=0.3929 pd=3.29 ps=3.29
xbit0_up_na bit0_up_nand UP bit0_up_stack VSS sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xbit0_up_nb bit0_up_stack bit0_code VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
xbit0_up_pa bit0_up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w=2.725 l=0.15 ad=0.7903 as=0.7903 pd=6.03 ps=6.03
xbit0_up_pb bit0_up_nand bit0_code VDD VDD sky130_fd_pr__pfet_01v8 w=2.725 l=0.15 ad=0.7903 as=0.7903 pd=6.03 ps=6.03
xbit0_up_n PGI0 bit0_up_nand VSS VSS sky130_fd_pr__nfet_01v8 w=3.305 l=0.15 ad=0.9585 as=0.9585 pd=7.19 ps=7.19
xbit0_up_p PGI0 bit0_up_nand VDD VDD sky130_fd_pr__pfet_01v8 w=8.26 l=0.15 ad=2.3954 as=2.3954 pd=17.1 ps=17.1
xbit0_down_na bit0_down_nand DNB bit0_down_stack VSS sky130_fd_pr__nfet_01v8 w=1.165 l=0.15 ad=0.3378 as=0.3378 pd=2.91 ps=2.91
xbit0_down_nb bit0_down_stack bit0_code VSS VSS sky130_fd_pr__nfet_01v8 w=1.165 l=0.15 ad=0.3378 as=0.3378 pd=2.91 ps=2.91
xbit0_down_pa bit0_down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xbit0_down_pb bit0_down_nand bit0_code VDD VDD sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
xbit0_down_n NGI0 bit0_down_nand VSS VSS sky130_fd_pr__nfet_01v8 w=2.33 l=0.15 ad=0.6757 as=0.6757 pd=5.24 ps=5.24
xbit0_down_p NGI0 bit0_down_nand VDD VDD sky130_fd_pr__pfet_01v8 w=5.82 l=0.15 ad=1.6878 as=1.6878 pd=12.22 ps=12.22

.ends drivers
