* Danvera bit driver

* PGI = B.UP and NGI = B.DNB, each a NAND2 and one inverter. Every bit is a scaled
* copy of one design: the inverter's fanout into its real load is 3.5 and the NAND's
* fanout into the inverter is 4, in both paths of every bit. Equal fanouts give every
* bit and both paths the same delay and the same mix of rising and falling edges,
* so the skew holds across corners. wpgi and wngi are the inverters' nfet widths in
* um, C / (4.34 fF/um x 3.5) for a load C (the inverter's input is 4.34 fF per um of
* nfet with the pfet at 2.5 times). Single fingers, junctions as the kit's symbols.
*
* The code pin drives one minimum inverter, and a chain of four inverters carries the
* code to the NAND2s' static inputs, about 110 fF for bit 5. The chain's delay is
* about the phase generator's CLK-to-UP delay and tracks it, so that a code launched
* on CLK's falling edge reaches the NAND2s while UP is low at every corner.
.subckt bitdrv VDD VSS B UP DNB PGI NGI wpgi=47.1 wngi=19.75
.param wcode={max(0.42, 0.0962*(wpgi+wngi))} wpad={max(0.42, 6.85-wcode)}

* code delay, one inverter at a fanout of 6
xcode1_n code1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pin's only load
xcode1_p code1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ equal edges per the delay table
xcode1_cn VSS code1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ gate load, five inverter inputs with the pfet below
xcode1_cp VDD code1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ gate load, holds the capacitance over the swing

* code taper to the static inputs, fanout 4
* The last stage's nfet is 0.0962 um per um of wpgi + wngi: the static inputs are
* 1.325 (wpgi + wngi) um of gate at 1.26 fF/um, over 4 x 4.34 fF/um. The stage
* before it is bit 5's in every bit, and a gate load pads code5 to bit 5's load, so
* every bit's chain has the same delay.
xcode4_n code4 code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fanout 4
xcode4_p code4 code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ equal edges
xcode5_n code5 code4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.61 l=0.15 ad=0.4669 as=0.4669 pd=3.8 ps=3.8 $ fanout 4 into bit 5's last stage
xcode5_p code5 code4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.025 l=0.15 ad=1.1673 as=1.1673 pd=8.63 ps=8.63 $ equal edges
xcode5_cn VSS code5 VSS VSS sky130_fd_pr__nfet_01v8 w={wpad} l=0.15 ad={0.29*wpad} as={0.29*wpad} pd={2*wpad+0.58} ps={2*wpad+0.58} $ pads to bit 5's last stage
xcode5_cp VDD code5 VDD VDD sky130_fd_pr__pfet_01v8 w={2.5*wpad} l=0.15 ad={0.725*wpad} as={0.725*wpad} pd={5*wpad+0.58} ps={5*wpad+0.58} $ pads as above
xcode_n code code5 VSS VSS sky130_fd_pr__nfet_01v8 w={wcode} l=0.15 ad={0.29*wcode} as={0.29*wcode} pd={2*wcode+0.58} ps={2*wcode+0.58} $ fanout 4 into the static inputs
xcode_p code code5 VDD VDD sky130_fd_pr__pfet_01v8 w={2.5*wcode} l=0.15 ad={0.725*wcode} as={0.725*wcode} pd={5*wcode+0.58} ps={5*wcode+0.58} $ equal edges

* UP gate, nfets twice and pfets 3.3 times a quarter of the inverter
xup_na up_nand UP up_stack VSS sky130_fd_pr__nfet_01v8 w={wpgi/2} l=0.15 ad={0.145*wpgi} as={0.145*wpgi} pd={wpgi+0.58} ps={wpgi+0.58} $ stack of two, fall as an inverter
xup_nb up_stack code VSS VSS sky130_fd_pr__nfet_01v8 w={wpgi/2} l=0.15 ad={0.145*wpgi} as={0.145*wpgi} pd={wpgi+0.58} ps={wpgi+0.58} $ static code input at the foot
xup_pa up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w={0.825*wpgi} l=0.15 ad={0.239*wpgi} as={0.239*wpgi} pd={1.65*wpgi+0.58} ps={1.65*wpgi+0.58} $ rise equal to the fall
xup_pb up_nand code VDD VDD sky130_fd_pr__pfet_01v8 w={0.825*wpgi} l=0.15 ad={0.239*wpgi} as={0.239*wpgi} pd={1.65*wpgi+0.58} ps={1.65*wpgi+0.58} $ same as UP's pfet

* PGI inverter
xup_n PGI up_nand VSS VSS sky130_fd_pr__nfet_01v8 w={wpgi} l=0.15 ad={0.29*wpgi} as={0.29*wpgi} pd={2*wpgi+0.58} ps={2*wpgi+0.58} $ fanout 3.5 into units and route
xup_p PGI up_nand VDD VDD sky130_fd_pr__pfet_01v8 w={2.5*wpgi} l=0.15 ad={0.725*wpgi} as={0.725*wpgi} pd={5*wpgi+0.58} ps={5*wpgi+0.58} $ equal edges per the delay table

* DNB gate, the same proportions
xdown_na down_nand DNB down_stack VSS sky130_fd_pr__nfet_01v8 w={wngi/2} l=0.15 ad={0.145*wngi} as={0.145*wngi} pd={wngi+0.58} ps={wngi+0.58} $ stack of two, fall as an inverter
xdown_nb down_stack code VSS VSS sky130_fd_pr__nfet_01v8 w={wngi/2} l=0.15 ad={0.145*wngi} as={0.145*wngi} pd={wngi+0.58} ps={wngi+0.58} $ static code input at the foot
xdown_pa down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w={0.825*wngi} l=0.15 ad={0.239*wngi} as={0.239*wngi} pd={1.65*wngi+0.58} ps={1.65*wngi+0.58} $ rise equal to the fall
xdown_pb down_nand code VDD VDD sky130_fd_pr__pfet_01v8 w={0.825*wngi} l=0.15 ad={0.239*wngi} as={0.239*wngi} pd={1.65*wngi+0.58} ps={1.65*wngi+0.58} $ same as DNB's pfet

* NGI inverter
xdown_n NGI down_nand VSS VSS sky130_fd_pr__nfet_01v8 w={wngi} l=0.15 ad={0.29*wngi} as={0.29*wngi} pd={2*wngi+0.58} ps={2*wngi+0.58} $ fanout 3.5 into units and route
xdown_p NGI down_nand VDD VDD sky130_fd_pr__pfet_01v8 w={2.5*wngi} l=0.15 ad={0.725*wngi} as={0.725*wngi} pd={5*wngi+0.58} ps={5*wngi+0.58} $ equal edges per the delay table
.ends bitdrv
