Danvera array at the carrier frequency

* supply, AC only for the divider run
vsupply vdd 0 dc {vdd} ac 0

* gate levels through about the bit drivers' output resistance
vpgi pgi 0 dc 0
vngi ngi 0 dc 0
rpgi0 pgi pgi0 100
rpgi1 pgi pgi1 100
rpgi2 pgi pgi2 100
rpgi3 pgi pgi3 100
rpgi4 pgi pgi4 100
rpgi5 pgi pgi5 100
rngi0 ngi ngi0 100
rngi1 ngi ngi1 100
rngi2 ngi ngi2 100
rngi3 ngi ngi3 100
rngi4 ngi ngi4 100
rngi5 ngi ngi5 100

xdut vdd 0 pgi0 pgi1 pgi2 pgi3 pgi4 pgi5 ngi0 ngi1 ngi2 ngi3 ngi4 ngi5 top array

* test current into the top plate
itest 0 top dc 0 ac 1
* DC path for the floating top plate, 1 Gohm against 28 ohm of reactance
rleak top 0 1g

.save v(vdd) v(top) v(xdut.xb5_0.bot)

.control
set num_threads=1
let w0 = 2 * pi * 915e6

* supply level for the gate sources
op
let vlevel = v(vdd)
set vddlevel = "$&vlevel"

* every nfet on, impedance at TOP
alter vpgi dc = 0
alter vngi dc = 0
ac lin 3 910e6 920e6
meas ac rtop_nfet find vr(top) at=915e6
meas ac xtop_nfet find vi(top) at=915e6
let ctop_pf = -1e12 / (w0 * xtop_nfet)
let rser_ohm = rtop_nfet
echo "ctop_pf = $&ctop_pf"
set ctop_value = "$&ctop_pf"
echo "rser_ohm = $&rser_ohm"

* every pfet on, impedance at TOP
alter vpgi dc = $vddlevel
alter vngi dc = $vddlevel
ac lin 3 910e6 920e6
meas ac rtop_pfet find vr(top) at=915e6
let rser_pfet_ohm = rtop_pfet
echo "rser_pfet_ohm = $&rser_pfet_ohm"

* bottom plates driven through the pfets, top plate open
alter itest ac = 0
alter vsupply ac = 1
ac lin 3 910e6 920e6
meas ac vtop find vm(top) at=915e6
meas ac vbot find vm(xdut.xb5_0.bot) at=915e6
let divider = vtop / vbot
let ctop_par_ff = (1 - divider) * $ctop_value * 1000
echo "divider = $&divider"
echo "ctop_par_ff = $&ctop_par_ff"
.endc
.end
