Inverter and NAND2 delay against size and fanout
.include kit.spice

* Size and fanout under test; names differ from the subcircuit parameters,
* because ngspice would read wn inside an instance line as the new value
.param size=1 fanout=4

* Inverter, pfet 2.5 times the nfet for near-equal edges
.subckt inverter a y vdd vss wn=1 wp=2.5
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* NAND2, switching input on the nfet next to the output
.subckt nand2 a b y vdd vss wn=2 wp=2.5
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Supply and 50 ps edges through 50 ohm
vdd vdd 0 1.8
vin source 0 pulse(0 1.8 100p 50p 50p 550p 1200p)
rin source in 50

* Inverter under test, its input and load currents sensed
xshape1 in a1 vdd 0 inverter wn={size} wp={2.5*size}
vcin1 a1 a1_dut 0
xinv a1_dut y1 vdd 0 inverter wn={size} wp={2.5*size}
vcload1 y1 y1_load 0
xload1 y1_load z1 vdd 0 inverter wn={size*fanout} wp={2.5*size*fanout}
xnext1 z1 zz1 vdd 0 inverter wn={size*fanout} wp={2.5*size*fanout}

* NAND2 under test, same input and load
xshape2 in a2 vdd 0 inverter wn={size} wp={2.5*size}
vcin2 a2 a2_dut 0
xnand a2_dut vdd y2 vdd 0 nand2 wn={2*size} wp={2.5*size}
vcload2 y2 y2_load 0
xload2 y2_load z2 vdd 0 inverter wn={size*fanout} wp={2.5*size*fanout}
xnext2 z2 zz2 vdd 0 inverter wn={size*fanout} wp={2.5*size*fanout}

.tran 0.5p 2.4n

.control
echo "cell,wn_um,wp_um,cin_ff,load_ff,fanout,rise_ps,fall_ps" > invdelay.csv
foreach size 0.42 1 2 4
  foreach fo 1 2 3 4 6 8
    alterparam size = $size
    alterparam fanout = $fo
    reset
    run
    * Inverter: delays 50 % to 50 % in the second period
    meas tran fall1 trig v(a1) val=0.9 rise=2 targ v(y1) val=0.9 fall=2
    meas tran rise1 trig v(a1) val=0.9 fall=2 targ v(y1) val=0.9 rise=2
    * Input and load capacitance as charge over swing on one edge
    meas tran qin1 integ i(vcin1) from=1.3n to=1.9n
    meas tran qload1 integ i(vcload1) from=1.3n to=1.9n
    * NAND2: the same
    meas tran fall2 trig v(a2) val=0.9 rise=2 targ v(y2) val=0.9 fall=2
    meas tran rise2 trig v(a2) val=0.9 fall=2 targ v(y2) val=0.9 rise=2
    meas tran qin2 integ i(vcin2) from=1.3n to=1.9n
    meas tran qload2 integ i(vcload2) from=1.3n to=1.9n
    let wnv = $size
    let wpv = 2.5*$size
    let wnn = 2*$size
    let cin1 = abs(qin1)/1.8*1e15
    let cl1 = abs(qload1)/1.8*1e15
    let fo1 = cl1/cin1
    let r1 = rise1*1e12
    let f1 = fall1*1e12
    let cin2 = abs(qin2)/1.8*1e15
    let cl2 = abs(qload2)/1.8*1e15
    let fo2 = cl2/cin2
    let r2 = rise2*1e12
    let f2 = fall2*1e12
    echo "inverter,$&wnv,$&wpv,$&cin1,$&cl1,$&fo1,$&r1,$&f1" >> invdelay.csv
    echo "nand2,$&wnn,$&wpv,$&cin2,$&cl2,$&fo2,$&r2,$&f2" >> invdelay.csv
    destroy all
  end
end
.endc
.end
