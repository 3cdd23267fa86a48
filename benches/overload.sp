suisigma overload: dc input of 1.2 full scale for 100 clocks from reset, then a step to 0.3

.param period = {1/11.264e6}
.param tfirst = 20n
.param fullscale = 0.9
.param over = 1.2
.param level = 0.3
.param step = 100

* the input steps 1 ns after the falling edge ahead of rising edge step, in 1 ns
.param tstep = {tfirst + (step - 0.5)*period + 1n}

* supply, references and clock from the outside world
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10
vclk clk_src 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50

* differential input around vcmi
vinp inp_src 0 pwl(0 {vcmi + over*fullscale/2} {tstep} {vcmi + over*fullscale/2} {tstep + 1n} {vcmi + level*fullscale/2})
rinp inp_src inp 50
vinn inn_src 0 pwl(0 {vcmi - over*fullscale/2} {tstep} {vcmi - over*fullscale/2} {tstep + 1n} {vcmi - level*fullscale/2})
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
save v(bitp) v(bitn)

let period = 1/11.264e6
let tfirst = 20e-9
let step = 100
let search = 100
let window = 400
let level = 0.3
let tstop = tfirst + (step + search + window + 2)*period
echo "t_first $&tfirst" > params.txt
echo "step $&step" >> params.txt
echo "search $&search" >> params.txt
echo "window $&window" >> params.txt
echo "level $&level" >> params.txt

tran 0.1n $&tstop 0 5n
wrdata overload.txt v(bitp) v(bitn)
.endc
.end
