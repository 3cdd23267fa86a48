suisigma modulator: dc inputs at +0.3 and -0.3 of full scale, 50 clocks settling then 400 counted

.param period = {1/11.264e6}
.param tfirst = 20n
.param level = 0.3
.param fullscale = 0.9

* supply, references and clock from the outside world
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10
vclk clk_src 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50

* differential dc input around vcmi
vinp inp_src 0 {vcmi + level*fullscale/2}
rinp inp_src inp 50
vinn inn_src 0 {vcmi - level*fullscale/2}
rinn inn_src inn 50

.include cells/modulator.spice
xmod inp inn clk vrefp vrefn bitp bitn vdd 0 modulator

* decimator input and its routing
cbitp bitp 0 10f
cbitn bitn 0 10f

* reset state: both integrating capacitors discharged, comparator holding a zero
.ic v(xmod.x1p)={vcmi} v(xmod.x1n)={vcmi} v(xmod.xint1.sump)={vcmi} v(xmod.xint1.sumn)={vcmi}
.ic v(xmod.x2p)={vcmi} v(xmod.x2n)={vcmi} v(xmod.xint2.sump)={vcmi} v(xmod.xint2.sumn)={vcmi}
.ic v(bitp)=0 v(bitn)={vdd} v(xmod.xcmp.sr_q)=0 v(xmod.xcmp.sr_qb)={vdd}
.ic v(xmod.xcmp.lq_m)={vdd} v(xmod.xcmp.lq_k)=0 v(xmod.xcmp.lqb_m)=0 v(xmod.xcmp.lqb_k)={vdd}
.ic v(xmod.xcmp.outn)={vdd} v(xmod.xcmp.outp)={vdd} v(xmod.xcmp.fn)={vdd} v(xmod.xcmp.fp)={vdd}

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bitp) v(bitn) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(vdd_src) i(vsup)

let period = 1/11.264e6
let tfirst = 20e-9
let settle = 50
let count = 400
let tbegin = tfirst + settle*period
let tend = tfirst + (settle + count)*period
let tstop = tfirst + (settle + count + 1.5)*period
echo "t_first $&tfirst" > params.txt
echo "settle $&settle" >> params.txt
echo "count $&count" >> params.txt

* positive input
tran 0.1n $&tstop 0 5n
wrdata pos.txt v(bitp) v(bitn)
let cm1 = (v(xmod.x1p) + v(xmod.x1n))/2
let cm2 = (v(xmod.x2p) + v(xmod.x2n))/2
let idd = -i(vsup)
meas tran cm1_pos avg cm1 from=$&tbegin to=$&tend
meas tran cm2_pos avg cm2 from=$&tbegin to=$&tend
meas tran idd_pos avg idd from=$&tbegin to=$&tend
let vhalf = v(vdd_src)[0]/2
echo "vhalf $&vhalf" >> params.txt
echo "cm1_pos $&cm1_pos" >> params.txt
echo "cm2_pos $&cm2_pos" >> params.txt
echo "idd_pos $&idd_pos" >> params.txt

* negative input, from the same reset state
alterparam level = -0.3
reset
tran 0.1n $&tstop 0 5n
wrdata neg.txt v(bitp) v(bitn)
let cm1 = (v(xmod.x1p) + v(xmod.x1n))/2
let cm2 = (v(xmod.x2p) + v(xmod.x2n))/2
let idd = -i(vsup)
meas tran cm1_neg avg cm1 from=$&tbegin to=$&tend
meas tran cm2_neg avg cm2 from=$&tbegin to=$&tend
meas tran idd_neg avg idd from=$&tbegin to=$&tend
echo "cm1_neg $&cm1_neg" >> params.txt
echo "cm2_neg $&cm2_neg" >> params.txt
echo "idd_neg $&idd_neg" >> params.txt

.endc
.end
