suisigma modulator start-up: supply ramped from 0 V in 1 us, clock running, zero input

.param period = {1/11.264e6}
.param tfirst = 20n
.param ramp = 1u

* supply ramp and fixed references from the outside world
vsup vdd_src 0 pwl(0 0 {ramp} {vdd})
rsup vdd_src vdd 0.5
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10
vinp inp_src 0 {vcmi}
rinp inp_src inp 50
vinn inn_src 0 {vcmi}
rinn inn_src inn 50

* clock driver on the ramping supply, so its swing follows vdd
vclk clk_raw 0 pulse(0 1.8 {tfirst - 50p} 100p 100p {period/2 - 100p} {period})
xbufn1 clk_b clk_raw 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp1 clk_b clk_raw vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn2 clk_drv clk_b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp2 clk_drv clk_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rclk clk_drv clk 50

.include cells/modulator.spice
xmod inp inn clk vrefp vrefn bitp bitn vdd 0 modulator
cbitp bitp 0 10f
cbitn bitn 0 10f

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bitp) v(bitn) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(vdd)

let period = 1/11.264e6
let tfirst = 20e-9
let ramp_end = 1e-6
let clocks = 100
let tstop = ramp_end + (clocks + 1)*period
echo "t_first $&tfirst" > params.txt
echo "ramp_end $&ramp_end" >> params.txt
echo "clocks $&clocks" >> params.txt

* every node starts at 0 V with the supply
tran 0.1n $&tstop 0 5n uic
let cm1 = (v(xmod.x1p) + v(xmod.x1n))/2
let cm2 = (v(xmod.x2p) + v(xmod.x2n))/2
let vdd_node = v(vdd)
wrdata startup.txt v(bitp) v(bitn) cm1 cm2 vdd_node
let vfinal = v(vdd)[length(v(vdd)) - 1]
echo "vdd $&vfinal" >> params.txt
.endc
.end
