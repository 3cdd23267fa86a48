suisigma modulator: -6 dBFS coherent tone on transistors, bitstream for the sndr measurement

.param period = {1/11.264e6}
.param tfirst = 20n
.param settle = 512
.param count = 8192
.param tone_bin = 3
.param amplitude = 0.5
.param fullscale = 0.9
.param tone = {tone_bin/(count*period)}
.csparam settle = {settle}
.csparam count = {count}
.csparam tone_bin = {tone_bin}

* supply, references and clock from the outside world
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10
vclk clk_src 0 pulse(0 {vdd} {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50

* differential tone around vcmi
vinp inp_src 0 sin({vcmi} {amplitude*fullscale/2} {tone})
rinp inp_src inp 50
vinn inn_src 0 sin({vcmi} {-amplitude*fullscale/2} {tone})
rinn inn_src inn 50

.include cells/modulator.spice
xmod inp inn clk vrefp vrefn bitp bitn vdd 0 modulator
cbitp bitp 0 10f
cbitn bitn 0 10f

.ic v(xmod.x1p)={vcmi} v(xmod.x1n)={vcmi} v(xmod.xint1.sump)={vcmi} v(xmod.xint1.sumn)={vcmi}
.ic v(xmod.x2p)={vcmi} v(xmod.x2n)={vcmi} v(xmod.xint2.sump)={vcmi} v(xmod.xint2.sumn)={vcmi}
.ic v(bitp)=0 v(bitn)={vdd} v(xmod.xcmp.sr_q)=0 v(xmod.xcmp.sr_qb)={vdd}
.ic v(xmod.xcmp.lq_m)={vdd} v(xmod.xcmp.lq_k)=0 v(xmod.xcmp.lqb_m)=0 v(xmod.xcmp.lqb_k)={vdd}
.ic v(xmod.xcmp.outn)={vdd} v(xmod.xcmp.outp)={vdd} v(xmod.xcmp.fn)={vdd} v(xmod.xcmp.fp)={vdd}

* trapezoidal steps at the default reltol left a noise floor near -75 dB in band and once flipped a latch node; reltol 1e-4 removes both
.options interp reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bitp) v(bitn)

let period = 1/11.264e6
let tfirst = 20e-9
let tstop = tfirst + (settle + count + 1.5)*period
let tstep = period/8
echo "t_first $&tfirst" > params.txt
echo "settle $&settle" >> params.txt
echo "count $&count" >> params.txt
echo "tone_bin $&tone_bin" >> params.txt
echo "amplitude_fs 0.5" >> params.txt

tran $&tstep $&tstop 0 5n
wrdata tone.txt v(bitp) v(bitn)
.endc
.end
