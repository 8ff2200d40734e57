Danvera model: the array with its wiring at the carrier frequency

.include ip/danvera.spice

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
xwire pgi0 pgi1 pgi2 pgi3 pgi4 pgi5 ngi0 ngi1 ngi2 ngi3 ngi4 ngi5 top 0 wires

* test current into the top plate, and a DC path for it (1 Gohm against 40 ohm)
itest 0 top dc 0 ac 1
rleak top 0 1g

.save v(vdd) v(top) v(xdut.xb5_0.bot)

.control
set num_threads=1
op
let vlevel = v(vdd)
set vddlevel = "$&vlevel"

* every nfet on (PGI low keeps the pfets off): impedance at TOP
ac lin 3 910e6 920e6
meas ac ztop_n_re find vr(top) at=915e6
meas ac ztop_n_im find vi(top) at=915e6
echo "ztop_n_re = $&ztop_n_re"
echo "ztop_n_im = $&ztop_n_im"

* every pfet on
alter vpgi dc = $vddlevel
alter vngi dc = $vddlevel
ac lin 3 910e6 920e6
meas ac ztop_p_re find vr(top) at=915e6
meas ac ztop_p_im find vi(top) at=915e6
echo "ztop_p_re = $&ztop_p_re"
echo "ztop_p_im = $&ztop_p_im"

* bottom plates driven through the pfets, TOP open: the TOP parasitic's divider
alter itest ac = 0
alter vsupply ac = 1
ac lin 3 910e6 920e6
meas ac vtop find vm(top) at=915e6
meas ac vbot find vm(xdut.xb5_0.bot) at=915e6
let divider = vtop / vbot
echo "divider = $&divider"

* both switches off (PGI low, NGI high), TOP driven: a floating plate follows TOP
* by Cu / (Cu + Cb)
alter vsupply ac = 0
alter itest ac = 1
alter vpgi dc = 0
alter vngi dc = $vddlevel
ac lin 3 910e6 920e6
meas ac vtop_off find vm(top) at=915e6
meas ac vbot_off find vm(xdut.xb5_0.bot) at=915e6
let follow = vbot_off / vtop_off
echo "follow = $&follow"
.endc
.end
