dac testbench: four legs into Rd and 10 fF at a 0.9 V virtual ground, alternating bits
.param tper={1/11.264e6}

* supplies and references
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 10
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 10
Vcm vcm 0 {vcmi}

* bit drive, one toggle per clock period
Vq q_src 0 PULSE(0 {vdd} {tper/2} 100p 100p {tper-100p} {2*tper})
Rq q_src q 50
Vqb qb_src 0 PULSE({vdd} 0 {tper/2} 100p 100p {tper-100p} {2*tper})
Rqb qb_src qb 50

Xdut q qb vrefp vrefn d1p d1n d2p d2n vdd 0 dac

* integrator resistors, each behind a 0 V ammeter
Vs1p d1p r1p 0
XRd1p r1p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=119.44
C1p d1p 0 10f
Vs1n d1n r1n 0
XRd1n r1n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=119.44
C1n d1n 0 10f
Vs2p d2p r2p 0
XRd2p r2p vcm 0 sky130_fd_pr__res_high_po w=0.35 l=1423.45
C2p d2p 0 10f
Vs2n d2n r2n 0
XRd2n r2n vcm 0 sky130_fd_pr__res_high_po w=0.35 l=1423.45
C2n d2n 0 10f

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b))/2
save v(q) v(qb) v(d1p) v(d1n) v(d2p) v(d2n) v(vrefp) v(vrefn) v(vrefp_src) v(vrefn_src) v(vcm) v(vdd) i(vdd) i(vs1p) i(vs1n) i(vs2p) i(vs2n)
tran 10p 450n

let tper = 1/11.264e6
let half = v(vdd)[0]/2
let mid = (v(vrefp_src)[0] + v(vrefn_src)[0])/2
let vp = v(vrefp_src)[0]
let vn = v(vrefn_src)[0]
let vc = v(vcm)[0]

* settled levels, q high then q low
* with q high d1p and d2n sit at vrefn, d1n and d2p at vrefp
let thigh = 3*tper - 2e-9
let tlow = 4*tper - 2e-9
let failed = 0
let errmax = 0
let ron1 = 0
let ron2 = 0
let rpct = 0
let qhigh = 1
foreach ts $&thigh $&tlow
  let index = 0
  foreach leg 1p 1n 2p 2n
    let lv = -1
    let li = 0
    let rp = -1
    let rn = -1
    meas tran lv find v(d$leg) at=$ts
    meas tran li find i(vs$leg) at=$ts
    meas tran rp find v(vrefp) at=$ts
    meas tran rn find v(vrefn) at=$ts
    if lv < 0
      let failed = failed + 1
    end
    if li = 0
      let failed = failed + 1
    end
    let atvrefp = ((index = 1) + (index = 2)) = qhigh
    if atvrefp
      let ron = (rp - lv)/li
      let err = abs(lv - vp)
    else
      let ron = (lv - rn)/(-li)
      let err = abs(lv - vn)
    end
    let rd = (lv - vc)/li
    let pct = 100*ron/rd
    if ron < 0
      let failed = failed + 1
    end
    if err > errmax
      let errmax = err
    end
    if pct > rpct
      let rpct = pct
    end
    if index < 2
      if ron > ron1
        let ron1 = ron
      end
    else
      if ron > ron2
        let ron2 = ron
      end
    end
    let index = index + 1
  end
  let qhigh = 0
end

* edge timing on the third and fourth bits, each leg at the reference midpoint
let trise = 2.5*tper - 5e-9
let tfall = 3.5*tper - 5e-9
let tqr = -1
let tqf = -1
meas tran tqr when v(q)=$&half rise=1 td=$&trise
meas tran tqf when v(q)=$&half fall=1 td=$&tfall
if tqr < trise
  let failed = failed + 1
end
if tqf < tfall
  let failed = failed + 1
end
let skew = 0
let delay = 0
foreach leg 1p 1n 2p 2n
  let ta = -1
  let tb = -1
  meas tran ta when v(d$leg)=$&mid cross=1 td=$&trise
  meas tran tb when v(d$leg)=$&mid cross=1 td=$&tfall
  let da = ta - tqr
  let db = tb - tqf
  if da < 0
    let failed = failed + 1
  end
  if db < 0
    let failed = failed + 1
  end
  if abs(da - db) > skew
    let skew = abs(da - db)
  end
  if da > delay
    let delay = da
  end
  if db > delay
    let delay = db
  end
  let t{$leg}r = ta
  let t{$leg}f = tb
end
let align1 = larger(abs(t1pr - t1nr), abs(t1pf - t1nf))
let align2 = larger(abs(t2pr - t2nr), abs(t2pf - t2nf))

* vdd current over two whole bit pairs
let tstart = tper/4
let tstop = tstart + 4*tper
meas tran iavg avg i(vdd) from=$&tstart to=$&tstop

let ron_max_ohm = larger(ron1, ron2)
let ron_d1_max_ohm = ron1
let ron_d2_max_ohm = ron2
let ron_max_pct_rd = rpct
let skew_max_ns = skew*1e9
let align_d1_ns = align1*1e9
let align_d2_ns = align2*1e9
let delay_ns = delay*1e9
let idd_ua = -iavg*1e6
let err_level_mv = errmax*1e3
let measure_failures = failed
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_d1_max_ohm = $&ron_d1_max_ohm"
echo "ron_d2_max_ohm = $&ron_d2_max_ohm"
echo "ron_max_pct_rd = $&ron_max_pct_rd"
echo "skew_max_ns = $&skew_max_ns"
echo "align_d1_ns = $&align_d1_ns"
echo "align_d2_ns = $&align_d2_ns"
echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd_ua"
echo "err_level_mv = $&err_level_mv"
echo "measure_failures = $&measure_failures"
.endc
.end
