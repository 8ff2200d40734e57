* Danvera output network

.subckt outnet TOP RFOUT VSS
* Coils are lumped with Q = 10 because they sit outside the drawn core.

* series tuning coil, below resonance on purpose
* 7.6 nH would resonate the extracted array's 3.97 pF with TOP's wiring at 915 MHz (7.9
* nH its schematic's 3.83 pF). At 7.0 nH the loop stays capacitive by 3.6 ohm (5 ohm on
* the schematic), so the tank current opposes the bottom plates' edges at high
* codes and delays them as much as the low codes' edges are delayed by their switches.
* Closer to resonance the bottom plates swing less beyond the rails, but AM-PM grows.
l1 TOP COIL1 7.0n
r1 COIL1 X 4.024 $ w0 L1 / 10

* matching coil
l2 X COIL2 4.33n
r2 COIL2 RFOUT 2.49 $ w0 L2 / 10

* matching capacitor, 3.84 pF as three 25.15 um squares (kit generator limit 30 um a side)
xcm1 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25.15 l=25.15 $ 2 fF/um^2 x 25.3^2 = 1.28 pF
xcm2 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25.15 l=25.15 $ 1.28 pF
xcm3 RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25.15 l=25.15 $ 1.28 pF
.ends outnet
