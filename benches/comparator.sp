comparator testbench: 18 decisions of alternating sign at 300, 30, 10, 3 and 1 mV, common mode vdd/2, 0.8 V and 1.0 V
.param tper={1/11.264e6}

* supplies and clock
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
Rclk clk_src clk 50

* inputs change 10 ns after each falling edge
* decision k (from 0) is taken at the rising edge near (k + 1/2) tper, positive for even k
Vinp inp_src 0 PWL(
+ 0 {vdd/2+0.15}  {1*tper+10n} {vdd/2+0.15}
+ {1*tper+11n} {vdd/2-0.15}  {2*tper+10n} {vdd/2-0.15}
+ {2*tper+11n} {vdd/2+0.015}  {3*tper+10n} {vdd/2+0.015}
+ {3*tper+11n} {vdd/2-0.015}  {4*tper+10n} {vdd/2-0.015}
+ {4*tper+11n} {vdd/2+0.005}  {5*tper+10n} {vdd/2+0.005}
+ {5*tper+11n} {vdd/2-0.005}  {6*tper+10n} {vdd/2-0.005}
+ {6*tper+11n} {vdd/2+0.0015}  {7*tper+10n} {vdd/2+0.0015}
+ {7*tper+11n} {vdd/2-0.0015}  {8*tper+10n} {vdd/2-0.0015}
+ {8*tper+11n} {vdd/2+0.0005}  {9*tper+10n} {vdd/2+0.0005}
+ {9*tper+11n} {vdd/2-0.0005}  {10*tper+10n} {vdd/2-0.0005}
+ {10*tper+11n} {0.8+0.005}  {11*tper+10n} {0.8+0.005}
+ {11*tper+11n} {0.8-0.005}  {12*tper+10n} {0.8-0.005}
+ {12*tper+11n} {0.8+0.0005}  {13*tper+10n} {0.8+0.0005}
+ {13*tper+11n} {0.8-0.0005}  {14*tper+10n} {0.8-0.0005}
+ {14*tper+11n} {1.0+0.005}  {15*tper+10n} {1.0+0.005}
+ {15*tper+11n} {1.0-0.005}  {16*tper+10n} {1.0-0.005}
+ {16*tper+11n} {1.0+0.0005}  {17*tper+10n} {1.0+0.0005}
+ {17*tper+11n} {1.0-0.0005}
+ )
Vinn inn_src 0 PWL(
+ 0 {vdd/2-0.15}  {1*tper+10n} {vdd/2-0.15}
+ {1*tper+11n} {vdd/2+0.15}  {2*tper+10n} {vdd/2+0.15}
+ {2*tper+11n} {vdd/2-0.015}  {3*tper+10n} {vdd/2-0.015}
+ {3*tper+11n} {vdd/2+0.015}  {4*tper+10n} {vdd/2+0.015}
+ {4*tper+11n} {vdd/2-0.005}  {5*tper+10n} {vdd/2-0.005}
+ {5*tper+11n} {vdd/2+0.005}  {6*tper+10n} {vdd/2+0.005}
+ {6*tper+11n} {vdd/2-0.0015}  {7*tper+10n} {vdd/2-0.0015}
+ {7*tper+11n} {vdd/2+0.0015}  {8*tper+10n} {vdd/2+0.0015}
+ {8*tper+11n} {vdd/2-0.0005}  {9*tper+10n} {vdd/2-0.0005}
+ {9*tper+11n} {vdd/2+0.0005}  {10*tper+10n} {vdd/2+0.0005}
+ {10*tper+11n} {0.8-0.005}  {11*tper+10n} {0.8-0.005}
+ {11*tper+11n} {0.8+0.005}  {12*tper+10n} {0.8+0.005}
+ {12*tper+11n} {0.8-0.0005}  {13*tper+10n} {0.8-0.0005}
+ {13*tper+11n} {0.8+0.0005}  {14*tper+10n} {0.8+0.0005}
+ {14*tper+11n} {1.0-0.005}  {15*tper+10n} {1.0-0.005}
+ {15*tper+11n} {1.0+0.005}  {16*tper+10n} {1.0+0.005}
+ {16*tper+11n} {1.0-0.0005}  {17*tper+10n} {1.0-0.0005}
+ {17*tper+11n} {1.0+0.0005}
+ )
Rinps inp_src inp_a 50
Rinp inp_a inp 1k
Cinp inp 0 100f
Rinns inn_src inn_a 50
Rinn inn_a inn 1k
Cinn inn 0 100f

Xdut inp inn clk q qb vdd 0 comparator

* next stage on its own supply: the dac, its legs into Rd at a 0.9 V virtual ground
Vddl vddl 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Vcm vcm 0 {vcmi}
Xload q qb vrefp vrefn d1p d1n d2p d2n vddl 0 dac
XRd1p d1p vcm 0 sky130_fd_pr__res_high_po w=1 l=614.5
XRd1n d1n vcm 0 sky130_fd_pr__res_high_po w=1 l=614.5
XRd2p d2p vcm 0 sky130_fd_pr__res_high_po w=1 l=2461.6
XRd2n d2n vcm 0 sky130_fd_pr__res_high_po w=1 l=2461.6
Cd1p d1p 0 10f
Cd1n d1n 0 10f
Cd2p d2p 0 10f
Cd2n d2n 0 10f

* reset phase, last decision negative
.ic v(xdut.outn)={vdd} v(xdut.outp)={vdd} v(xdut.fn)={vdd} v(xdut.fp)={vdd}
.ic v(xdut.sr_q)=0 v(xdut.sr_qb)={vdd}
.ic v(xdut.lq_m)={vdd} v(xdut.lq_k)=0 v(q)=0
.ic v(xdut.lqb_m)=0 v(xdut.lqb_k)={vdd} v(qb)={vdd}

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
save v(clk) v(inp) v(inn) v(q) v(qb) v(xdut.sr_q) v(xdut.sr_qb) v(d1p) v(d1n) v(vdd) v(vrefp_src) v(vrefn_src) i(vdd)
tran 20p 1.65u

let tper = 1/11.264e6
let count = 18
let half = v(vdd)[0]/2
let mid = (v(vrefp_src)[0] + v(vrefn_src)[0])/2
let vdiff = v(inp) - v(inn)
let delays = vector(count)*0
let retimes = vector(count)*0
let loops = vector(count)*0
let aligns = vector(count)*0
let errors = 0
let failed = 0
let kickcm = 0
let kickdiff = 0

let k = 0
while k < count
  let trise = tper/2 + k*tper
  let tfall = trise + tper/2
  let ta = trise - 2e-9
  let tb = tfall - 2e-9
  let tc = trise + tper - 2e-9
  let tclkr = -1
  let tclkf = -1
  let tsq = -1
  let tsqb = -1
  let tq = -1
  let tqb = -1
  let td1 = -1
  let td1n = -1

  * decision: the later of the two sr outputs
  meas tran tclkr when v(clk)=$&half rise=1 td=$&ta
  meas tran tsq when v(xdut.sr_q)=$&half cross=1 td=$&ta
  meas tran tsqb when v(xdut.sr_qb)=$&half cross=1 td=$&ta
  let decided = larger(tsq, tsqb)
  if smaller(tsq, tsqb) < tclkr
    let failed = failed + 1
  end
  if decided > tb
    let failed = failed + 1
  end
  let delays[k] = decided - tclkr

  * retiming: the later of q and qb after the falling edge, then the dac leg
  meas tran tclkf when v(clk)=$&half fall=1 td=$&tb
  meas tran tq when v(q)=$&half cross=1 td=$&tb
  meas tran tqb when v(qb)=$&half cross=1 td=$&tb
  meas tran td1 when v(d1p)=$&mid cross=1 td=$&tb
  meas tran td1n when v(d1n)=$&mid cross=1 td=$&tb
  let retimed = larger(tq, tqb)
  if smaller(tq, tqb) < tclkf
    let failed = failed + 1
  end
  if retimed > tc
    let failed = failed + 1
  end
  if smaller(td1, td1n) < tclkf
    let failed = failed + 1
  end
  let retimes[k] = retimed - tclkf
  let loops[k] = larger(td1, td1n) - tclkf
  let aligns[k] = abs(td1 - td1n)

  * levels: sr at the end of evaluation, q and qb before the next rising edge
  meas tran vsr find v(xdut.sr_q) at=$&tb
  meas tran vq find v(q) at=$&tc
  meas tran vqb find v(qb) at=$&tc
  let positive = (k % 2) = 0
  if (vsr > half) ne positive
    let errors = errors + 1
  end
  if (vq > half) ne positive
    let errors = errors + 1
  end
  if (vqb < half) ne positive
    let errors = errors + 1
  end

  * kickback into the 1 kohm source, against the level just before the edge
  let tk = trise + 5e-9
  meas tran vpre find v(inp) at=$&ta
  meas tran vlow min v(inp) from=$&trise to=$&tk
  meas tran dpre find vdiff at=$&ta
  meas tran dlow min vdiff from=$&trise to=$&tk
  meas tran dhigh max vdiff from=$&trise to=$&tk
  if vpre - vlow > kickcm
    let kickcm = vpre - vlow
  end
  if abs(dlow - dpre) > kickdiff
    let kickdiff = abs(dlow - dpre)
  end
  if abs(dhigh - dpre) > kickdiff
    let kickdiff = abs(dhigh - dpre)
  end

  * q must hold while clk is high
  meas tran qmin min v(q) from=$&ta to=$&tb
  meas tran qmax max v(q) from=$&ta to=$&tb
  if qmax - qmin > 0.1*v(vdd)[0]
    let errors = errors + 1
  end
  let k = k + 1
end

let delay_300mv_ns = larger(delays[0], delays[1])*1e9
let delay_30mv_ns = larger(delays[2], delays[3])*1e9
let delay_10mv_ns = larger(delays[4], delays[5])*1e9
let delay_3mv_ns = larger(delays[6], delays[7])*1e9
let delay_1mv_ns = larger(delays[8], delays[9])*1e9
let delay_10mv_cm08_ns = larger(delays[10], delays[11])*1e9
let delay_1mv_cm08_ns = larger(delays[12], delays[13])*1e9
let delay_10mv_cm10_ns = larger(delays[14], delays[15])*1e9
let delay_1mv_cm10_ns = larger(delays[16], delays[17])*1e9
let retime_delay_ns = vecmax(retimes)*1e9
let retime_spread_ns = (vecmax(retimes) - vecmin(retimes))*1e9
let loop_delay_ns = vecmax(loops)*1e9
let align_d1_ns = vecmax(aligns)*1e9
let kickback_cm_mv = kickcm*1e3
let kickback_diff_mv = kickdiff*1e3

* supply current over 17 whole clock periods
let tstart = tper
let tstop = tstart + 17*tper
meas tran iavg avg i(vdd) from=$&tstart to=$&tstop
let idd_ua = -iavg*1e6
let measure_failures = failed

echo "delay_300mv_ns = $&delay_300mv_ns"
echo "delay_30mv_ns = $&delay_30mv_ns"
echo "delay_10mv_ns = $&delay_10mv_ns"
echo "delay_3mv_ns = $&delay_3mv_ns"
echo "delay_1mv_ns = $&delay_1mv_ns"
echo "delay_10mv_cm08_ns = $&delay_10mv_cm08_ns"
echo "delay_1mv_cm08_ns = $&delay_1mv_cm08_ns"
echo "delay_10mv_cm10_ns = $&delay_10mv_cm10_ns"
echo "delay_1mv_cm10_ns = $&delay_1mv_cm10_ns"
echo "retime_delay_ns = $&retime_delay_ns"
echo "retime_spread_ns = $&retime_spread_ns"
echo "loop_delay_ns = $&loop_delay_ns"
echo "align_d1_ns = $&align_d1_ns"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "idd_ua = $&idd_ua"
echo "errors = $&errors"
echo "measure_failures = $&measure_failures"
.endc
.end
