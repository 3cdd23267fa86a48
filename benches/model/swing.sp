suisigma model blocks: each OTA's static transfer over its output swing

* Each integrator's input, dac port and forward input are driven alike, so
* no dc current flows in its resistors and its summing nodes sit at the
* drive, swept differentially about vcmi. The OTA's outputs settle where its
* own currents balance, loaded as in the modulator at dc: OTA1 by R2 into
* int2's summing node, which 400 kohm from each int2 output holds near a
* virtual ground, and OTA2 by nothing, because the comparator's inputs are
* gates. The sweep reaches past each OTA's saturation, and the offset is
* taken out where the output crosses zero.

vsup vdd 0 {vdd}
vcm cm 0 {vcmi}
vdiff diff 0 0
ep p cm diff 0 0.5
en n cm diff 0 -0.5

.subckt front p n x1p x1n cm vdd vss
xint1 p n p n x1p x1n x1p x1n vdd vss int1
xint2 x1p x1n cm cm cm cm x2p x2n x2p x2n vdd vss int2
rgp x2p xint2.sump 400k
rgn x2n xint2.sumn 400k
cw_x1p x1p vss 10f
cw_x1n x1n vss 10f
cw_x2p x2p vss 5f
cw_x2n x2n vss 5f
.ends front

.subckt back p n x2p x2n vdd vss
xint2 p n p n p n x2p x2n x2p x2n vdd vss int2
cw_x2p x2p vss 5f
cw_x2n x2n vss 5f
.ends back

xs1 p n x1p x1n cm vdd 0 front
xs2 p n x2p x2n vdd 0 back

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -30m 30m 0.1m
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
wrdata swing.txt x1 x2
.endc
.end
