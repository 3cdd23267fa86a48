suisigma model blocks: comparator decision time against its input, and the dac edge after the falling clock

* Decisions of alternating sign at 100, 10, 3 and 1 mV around vdd/2, from
* a 1 kohm source; the retimed bit drives the dac into the integrators' dac
* ports, as in the modulator. The drawn comparator's wiring gives it an
* offset of a few tenths of a millivolt, so no decision is asked below 1 mV.

.param tper = {1/11.264e6}

vsup vdd 0 {vdd}
vcm cm 0 {vcmi}
vclk clk_src 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
rclk clk_src clk 50

* input k holds from 10 ns after falling edge k - 1
vinp inp_src 0 pwl(
+ 0 {vdd/2+0.05}  {1*tper+10n} {vdd/2+0.05}
+ {1*tper+11n} {vdd/2-0.05}  {2*tper+10n} {vdd/2-0.05}
+ {2*tper+11n} {vdd/2+0.005}  {3*tper+10n} {vdd/2+0.005}
+ {3*tper+11n} {vdd/2-0.005}  {4*tper+10n} {vdd/2-0.005}
+ {4*tper+11n} {vdd/2+0.0015}  {5*tper+10n} {vdd/2+0.0015}
+ {5*tper+11n} {vdd/2-0.0015}  {6*tper+10n} {vdd/2-0.0015}
+ {6*tper+11n} {vdd/2+0.0005}  {7*tper+10n} {vdd/2+0.0005}
+ {7*tper+11n} {vdd/2-0.0005}
+ )
vinn inn_src 0 pwl(
+ 0 {vdd/2-0.05}  {1*tper+10n} {vdd/2-0.05}
+ {1*tper+11n} {vdd/2+0.05}  {2*tper+10n} {vdd/2+0.05}
+ {2*tper+11n} {vdd/2-0.005}  {3*tper+10n} {vdd/2-0.005}
+ {3*tper+11n} {vdd/2+0.005}  {4*tper+10n} {vdd/2+0.005}
+ {4*tper+11n} {vdd/2-0.0015}  {5*tper+10n} {vdd/2-0.0015}
+ {5*tper+11n} {vdd/2+0.0015}  {6*tper+10n} {vdd/2+0.0015}
+ {6*tper+11n} {vdd/2-0.0005}  {7*tper+10n} {vdd/2-0.0005}
+ {7*tper+11n} {vdd/2+0.0005}
+ )
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut inp inn clk q qb vdd 0 comparator

* dac into the integrators, which integrate its legs over the few clocks of the run
vrefp vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10
xdac q qb vrefp vrefn d1p d1n d2p d2n vdd 0 dac
xint1 cm cm d1p d1n x1p x1n x1p x1n vdd 0 int1
xint2 x1p x1n d2p d2n cm cm x2p x2n x2p x2n vdd 0 int2
cw_q q 0 5f
cw_qb qb 0 5f

* reset phase, last decision negative
.ic v(xdut.outn)={vdd} v(xdut.outp)={vdd} v(xdut.fn)={vdd} v(xdut.fp)={vdd}
.ic v(xdut.sr_q)=0 v(xdut.sr_qb)={vdd}
.ic v(xdut.lq_m)={vdd} v(xdut.lq_k)=0 v(q)=0
.ic v(xdut.lqb_m)=0 v(xdut.lqb_k)={vdd} v(qb)={vdd}

.options reltol=1e-4
.control
set num_threads=1
save v(clk) v(q) v(qb) v(xdut.sr_q) v(xdut.sr_qb) v(d1p) v(d1n) v(vdd) v(vrefp_src) v(vrefn_src)
let tper = 1/11.264e6
let tstop = 8.6*tper
tran 50p $&tstop

let half = v(vdd)[0]/2
let supply = v(vdd)[0]
let mid = (v(vrefp_src)[0] + v(vrefn_src)[0])/2
echo "supply $&supply" > comparator.txt
let k = 0
while k < 8
  let trise = tper/2 + k*tper
  let ta = trise - 2e-9
  let tb = trise + tper/2 - 2e-9
  meas tran tclkr when v(clk)=$&half rise=1 td=$&ta
  meas tran tsq when v(xdut.sr_q)=$&half cross=1 td=$&ta
  meas tran tsqb when v(xdut.sr_qb)=$&half cross=1 td=$&ta
  meas tran tclkf when v(clk)=$&half fall=1 td=$&tb
  meas tran td1p when v(d1p)=$&mid cross=1 td=$&tb
  meas tran td1n when v(d1n)=$&mid cross=1 td=$&tb
  let decided = tsq
  if tsqb > tsq
    let decided = tsqb
  end
  let dac = td1p
  if td1n > td1p
    let dac = td1n
  end
  let delay = decided - tclkr
  let dac_delay = dac - tclkf
  meas tran vsr find v(xdut.sr_q) at=$&tb
  echo "delay$&k $&delay" >> comparator.txt
  echo "dac_delay$&k $&dac_delay" >> comparator.txt
  echo "sr$&k $&vsr" >> comparator.txt
  let k = k + 1
end
.endc
.end
