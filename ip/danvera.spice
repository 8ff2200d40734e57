* Danvera top level

* bit driver sizes
* Each path's inverter nfet width is its load over 4.34 fF/um x 3.5: 2^k unit
* inputs (17.9 fF on PGI, 6.6 fF on NGI, each with 4 fF of coupling in its tile),
* the bit's line in the drawn array, its route from the driver to the array's edge,
* and 8 fF for the driver's own parasitics that do not scale with its width.
* Without that term bit 0 lagged bit 5 by 10 ps at tt.
* The coupling term stands for the tile's input stub beside the PG and BOT tracks,
* which swing against it: without it the large bits lagged by 12.9 ps at tt on the
* extracted array, with it by 9.2 ps.
.param cpgi_unit={17.9+ctile} cngi_unit={6.56+ctile} ctile=4 cedge=5 cfixed=8 inverter_ff_um=4.34 fanout=3.5

* bit lines in the drawn array, fF, each line's whole capacitance from its C-only
* extraction (signoff extract signoff/array.toml array)
.param pline0=15.3 pline1=31.5 pline2=40.4 pline3=59.1 pline4=81.2 pline5=147.6
.param nline0=11.8 nline1=27.9 nline2=35.6 nline3=48.9 nline4=62.5 nline5=119.7

.param wpgi0={(1*cpgi_unit+pline0+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wpgi1={(2*cpgi_unit+pline1+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wpgi2={(4*cpgi_unit+pline2+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wpgi3={(8*cpgi_unit+pline3+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wpgi4={(16*cpgi_unit+pline4+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wpgi5={(32*cpgi_unit+pline5+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wngi0={(1*cngi_unit+nline0+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wngi1={(2*cngi_unit+nline1+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wngi2={(4*cngi_unit+nline2+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wngi3={(8*cngi_unit+nline3+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wngi4={(16*cngi_unit+nline4+cedge+cfixed)/(inverter_ff_um*fanout)}
.param wngi5={(32*cngi_unit+nline5+cedge+cfixed)/(inverter_ff_um*fanout)}

* wiring outside the drawn array, estimated
* Each bit's two lines run about 40 um of metal 2 from the drivers to the array's
* edge at about 0.12 fF/um; TOP runs about 100 um of 4 um metal 4 to L1.
.subckt wires PGI0 PGI1 PGI2 PGI3 PGI4 PGI5 NGI0 NGI1 NGI2 NGI3 NGI4 NGI5 TOP VSS
cpgi0 PGI0 VSS {cedge*1e-15}
cpgi1 PGI1 VSS {cedge*1e-15}
cpgi2 PGI2 VSS {cedge*1e-15}
cpgi3 PGI3 VSS {cedge*1e-15}
cpgi4 PGI4 VSS {cedge*1e-15}
cpgi5 PGI5 VSS {cedge*1e-15}
cngi0 NGI0 VSS {cedge*1e-15}
cngi1 NGI1 VSS {cedge*1e-15}
cngi2 NGI2 VSS {cedge*1e-15}
cngi3 NGI3 VSS {cedge*1e-15}
cngi4 NGI4 VSS {cedge*1e-15}
cngi5 NGI5 VSS {cedge*1e-15}
ctop TOP VSS 11f
.ends wires

* UP and DNB from the phase generator to the six drivers, estimated: about 150 um of
* metal 2 each at 0.13 fF/um
.subckt phaseroute UP DNB VSS
cup UP VSS 20f
cdnb DNB VSS 20f
.ends phaseroute

.subckt danvera VDD VSS CLK B0 B1 B2 B3 B4 B5 RFOUT

* non-overlapping phases
xpg VDD VSS CLK UP DNB phasegen
xpgroute UP DNB VSS phaseroute

* bit drivers
xbd0 VDD VSS B0 UP DNB PGI0 NGI0 bitdrv wpgi={wpgi0} wngi={wngi0}
xbd1 VDD VSS B1 UP DNB PGI1 NGI1 bitdrv wpgi={wpgi1} wngi={wngi1}
xbd2 VDD VSS B2 UP DNB PGI2 NGI2 bitdrv wpgi={wpgi2} wngi={wngi2}
xbd3 VDD VSS B3 UP DNB PGI3 NGI3 bitdrv wpgi={wpgi3} wngi={wngi3}
xbd4 VDD VSS B4 UP DNB PGI4 NGI4 bitdrv wpgi={wpgi4} wngi={wngi4}
xbd5 VDD VSS B5 UP DNB PGI5 NGI5 bitdrv wpgi={wpgi5} wngi={wngi5}

* switched-capacitor array
xarr VDD VSS PGI0 PGI1 PGI2 PGI3 PGI4 PGI5 NGI0 NGI1 NGI2 NGI3 NGI4 NGI5 TOP array
xwire PGI0 PGI1 PGI2 PGI3 PGI4 PGI5 NGI0 NGI1 NGI2 NGI3 NGI4 NGI5 TOP VSS wires

* series tuning and matching to the load
xout TOP RFOUT VSS outnet
.ends danvera
