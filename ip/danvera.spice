* Danvera top level

* route from each bit driver to the array's edge, fF, which the drivers' sizes carry
.param cedge=5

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

* bit drivers, each path sized for its units and route
xbd VDD VSS B0 B1 B2 B3 B4 B5 UP DNB PGI0 PGI1 PGI2 PGI3 PGI4 PGI5 NGI0 NGI1 NGI2 NGI3 NGI4 NGI5 drivers

* switched-capacitor array
xarr VDD VSS PGI0 PGI1 PGI2 PGI3 PGI4 PGI5 NGI0 NGI1 NGI2 NGI3 NGI4 NGI5 TOP array
xwire PGI0 PGI1 PGI2 PGI3 PGI4 PGI5 NGI0 NGI1 NGI2 NGI3 NGI4 NGI5 TOP VSS wires

* series tuning and matching to the load
xout TOP RFOUT VSS outnet
.ends danvera
