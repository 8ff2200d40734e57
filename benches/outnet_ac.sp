Danvera output network at the carrier frequency

xdut top rfout 0 outnet

* load
rload rfout 0 50

* test current into the top plate node
itest 0 top dc 0 ac 1

.save v(xdut.x) v(rfout)

.control
set num_threads=1
let w0 = 2 * pi * 915e6
ac lin 3 910e6 920e6

* impedance at X, the series current through L1 is the test current
meas ac rx find vr(xdut.x) at=915e6
meas ac xx find vi(xdut.x) at=915e6
let rx_ohm = rx
let xx_ohm = xx
echo "rx_ohm = $&rx_ohm"
echo "xx_ohm = $&xx_ohm"

* matching capacitor from its current, the test current less the load's
meas ac vout_real find vr(rfout) at=915e6
meas ac vout_imag find vi(rfout) at=915e6
let cm_pf = -1e12 * vout_imag / (vout_real^2 + vout_imag^2) / w0
echo "cm_pf = $&cm_pf"
.endc
.end
