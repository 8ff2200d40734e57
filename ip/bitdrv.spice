* Danvera bit driver

* PGI = B.UP and NGI = B.DNB, each a NAND2 and one inverter. Every bit is a scaled
* copy of one design: the inverter's fanout into its real load is 3.5 and the NAND's
* fanout into the inverter is 4, in both paths of every bit. Equal fanouts give every
* bit and both paths the same delay and the same mix of rising and falling edges,
* so the skew holds across corners. wpgi and wngi are the inverters' nfet widths in
* um, C / (4.34 fF/um x 3.5) for a load C (the inverter's input is 4.34 fF per um of
* nfet with the pfet at 2.5 times). Single fingers, junctions as the kit's symbols.
.subckt bitdrv VDD VSS B UP DNB PGI NGI wpgi=47.1 wngi=19.75

* UP gate, nfets twice and pfets 3.3 times a quarter of the inverter
xup_na up_nand UP up_stack VSS sky130_fd_pr__nfet_01v8 w={wpgi/2} l=0.15 ad={0.145*wpgi} as={0.145*wpgi} pd={wpgi+0.58} ps={wpgi+0.58} $ stack of two, fall as an inverter
xup_nb up_stack B VSS VSS sky130_fd_pr__nfet_01v8 w={wpgi/2} l=0.15 ad={0.145*wpgi} as={0.145*wpgi} pd={wpgi+0.58} ps={wpgi+0.58} $ static code input at the foot
xup_pa up_nand UP VDD VDD sky130_fd_pr__pfet_01v8 w={0.825*wpgi} l=0.15 ad={0.239*wpgi} as={0.239*wpgi} pd={1.65*wpgi+0.58} ps={1.65*wpgi+0.58} $ rise equal to the fall
xup_pb up_nand B VDD VDD sky130_fd_pr__pfet_01v8 w={0.825*wpgi} l=0.15 ad={0.239*wpgi} as={0.239*wpgi} pd={1.65*wpgi+0.58} ps={1.65*wpgi+0.58} $ same as UP's pfet

* PGI inverter
xup_n PGI up_nand VSS VSS sky130_fd_pr__nfet_01v8 w={wpgi} l=0.15 ad={0.29*wpgi} as={0.29*wpgi} pd={2*wpgi+0.58} ps={2*wpgi+0.58} $ fanout 3.5 into units and route
xup_p PGI up_nand VDD VDD sky130_fd_pr__pfet_01v8 w={2.5*wpgi} l=0.15 ad={0.725*wpgi} as={0.725*wpgi} pd={5*wpgi+0.58} ps={5*wpgi+0.58} $ equal edges per the delay table

* DNB gate, the same proportions
xdown_na down_nand DNB down_stack VSS sky130_fd_pr__nfet_01v8 w={wngi/2} l=0.15 ad={0.145*wngi} as={0.145*wngi} pd={wngi+0.58} ps={wngi+0.58} $ stack of two, fall as an inverter
xdown_nb down_stack B VSS VSS sky130_fd_pr__nfet_01v8 w={wngi/2} l=0.15 ad={0.145*wngi} as={0.145*wngi} pd={wngi+0.58} ps={wngi+0.58} $ static code input at the foot
xdown_pa down_nand DNB VDD VDD sky130_fd_pr__pfet_01v8 w={0.825*wngi} l=0.15 ad={0.239*wngi} as={0.239*wngi} pd={1.65*wngi+0.58} ps={1.65*wngi+0.58} $ rise equal to the fall
xdown_pb down_nand B VDD VDD sky130_fd_pr__pfet_01v8 w={0.825*wngi} l=0.15 ad={0.239*wngi} as={0.239*wngi} pd={1.65*wngi+0.58} ps={1.65*wngi+0.58} $ same as DNB's pfet

* NGI inverter
xdown_n NGI down_nand VSS VSS sky130_fd_pr__nfet_01v8 w={wngi} l=0.15 ad={0.29*wngi} as={0.29*wngi} pd={2*wngi+0.58} ps={2*wngi+0.58} $ fanout 3.5 into units and route
xdown_p NGI down_nand VDD VDD sky130_fd_pr__pfet_01v8 w={2.5*wngi} l=0.15 ad={0.725*wngi} as={0.725*wngi} pd={5*wngi+0.58} ps={5*wngi+0.58} $ equal edges per the delay table
.ends bitdrv
