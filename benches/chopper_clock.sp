chopper_clock testbench: supply ramped from 0 V with every node at 0 V, then 20 clocks into 30 fF loads
.param tper={1/11.264e6}
.param ramp=1u

.include cells/chopper_clock.spice

* supply ramp, clock through 50 ohm
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vclk clk_src 0 PULSE(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
Rclk clk_src clk 50

* chopper switch gates and the integrator's local inverter on each phase
Xdut clk ph1 ph2 vdd 0 chopper_clock
Cph1 ph1 0 30f
Cph2 ph2 0 30f

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b))/2
define smaller(a, b) (a + b - abs(a - b))/2
save v(clk) v(ph1) v(ph2) v(vdd) i(vdd)

* clock k (from 0) rises at (k + 1/2) tper, and the ramp is over by clock 11
let tper = 1/11.264e6
let clocks = 34
let first = 13
let count = 20
let tstop = clocks*tper
tran 20p $&tstop 0 uic

let half = v(vdd)[length(v(vdd)) - 1]/2
let half_count = count/2
let fall12 = vector(half_count)*0
let rise12 = vector(half_count)*0
let fall21 = vector(half_count)*0
let rise21 = vector(half_count)*0
let gap12 = 1
let gap21 = 1
let events12 = 0
let events21 = 0
let failed = 0
let rise1_first = -1
let rise1_last = -1
let rises1 = 0
let period_err = 0

* one chop event at every rising clock edge
let n = 0
while n < count
  let k = first + n
  let tk = (k + 0.5)*tper
  let ta = tk - 2e-9
  let tfalling = tk + tper/2
  let tclk = -1
  let tfall = -1
  let trise = -1
  meas tran tclk when v(clk)=$&half rise=1 td=$&ta
  meas tran ph1_before find v(ph1) at=$&ta
  if ph1_before > half
    meas tran tfall when v(ph1)=$&half fall=1 td=$&ta
    meas tran trise when v(ph2)=$&half rise=1 td=$&ta
  else
    meas tran tfall when v(ph2)=$&half fall=1 td=$&ta
    meas tran trise when v(ph1)=$&half rise=1 td=$&ta
  end
  if tclk < 0
    let failed = failed + 1
  end
  if tfall < tclk
    let failed = failed + 1
  end
  if trise < tfall
    let failed = failed + 1
  end
  if trise > tfalling
    let failed = failed + 1
  end

  * the phases must hold through the falling clock edge
  let tb = tfalling + tper/4
  meas tran ph1_after find v(ph1) at=$&tb
  meas tran ph2_after find v(ph2) at=$&tb
  if (ph1_after > half) eq (ph1_before > half)
    let failed = failed + 1
  end
  if (ph2_after > half) eq (ph1_after > half)
    let failed = failed + 1
  end

  * ph1 falls and ph2 rises (12), or the other way round (21)
  if ph1_before > half
    let gap12 = smaller(gap12, trise - tfall)
    if events12 < half_count
      let fall12[events12] = tfall - tclk
      let rise12[events12] = trise - tclk
    end
    let events12 = events12 + 1
  else
    let gap21 = smaller(gap21, trise - tfall)
    if events21 < half_count
      let fall21[events21] = tfall - tclk
      let rise21[events21] = trise - tclk
    end
    let events21 = events21 + 1
    if rise1_first < 0
      let rise1_first = trise
    else
      let period_err = larger(period_err, abs(trise - rise1_last - 2*tper))
    end
    let rise1_last = trise
    let rises1 = rises1 + 1
  end
  let n = n + 1
end
if events12 ne half_count
  let failed = failed + 1
end
if events21 ne half_count
  let failed = failed + 1
end

let gap12_ns = gap12*1e9
let gap21_ns = gap21*1e9
let gap_min_ns = smaller(gap12, gap21)*1e9
let ph1_fall_ns = mean(fall12)*1e9
let ph2_rise_ns = mean(rise12)*1e9
let ph2_fall_ns = mean(fall21)*1e9
let ph1_rise_ns = mean(rise21)*1e9
let spread12 = larger(vecmax(fall12) - vecmin(fall12), vecmax(rise12) - vecmin(rise12))
let spread21 = larger(vecmax(fall21) - vecmin(fall21), vecmax(rise21) - vecmin(rise21))
let edge_spread_ns = larger(spread12, spread21)*1e9
let chop_period_clocks = (rise1_last - rise1_first)/(rises1 - 1)/tper
let chop_period_err_ns = period_err*1e9

* a missed or misplaced edge must fail the gap row
if failed > 0
  let gap_min_ns = -1
end

* supply current over 20 whole clocks after the ramp
let tstart = first*tper
let tend = tstart + count*tper
let iavg = 1
meas tran iavg avg i(vdd) from=$&tstart to=$&tend
let idd_ua = -iavg*1e6

* start-up, with the phases sampled just before each rising edge from the second on
let levels = vector(clocks - 1)*0
let supplies = vector(clocks - 1)*0
let k = 0
while k < clocks - 1
  let ts = (k + 1.5)*tper - 2e-9
  let tedge = (k + 0.5)*tper
  meas tran p1 find v(ph1) at=$&ts
  meas tran p2 find v(ph2) at=$&ts
  meas tran vs find v(vdd) at=$&ts
  meas tran ve find v(vdd) at=$&tedge
  let supplies[k] = ve
  let levels[k] = -1
  if (p1 > vs/2) ne (p2 > vs/2)
    let levels[k] = p1 gt vs/2
  end
  let k = k + 1
end

* first clock from which every clock toggles the phases, counted from 1
let startup = clocks - 1
let k = clocks - 2
while k > 0
  if levels[k] < 0
    break
  end
  if levels[k] eq levels[k - 1]
    break
  end
  let startup = k + 1
  let k = k - 1
end
let startup_clock = startup
let startup_vdd = supplies[startup - 1]

* time with both phases above half the supply, once the supply passes 0.5 V
let overlap = -1
let both = (v(ph1) gt v(vdd)/2)*(v(ph2) gt v(vdd)/2)*(v(vdd) gt 0.5)
meas tran overlap integ both from=0 to=$&tstop
let startup_overlap_ns = overlap*1e9
let overlap_end = vecmax(both*time)
let startup_overlap_vdd = 0
if overlap_end > 0
  meas tran startup_overlap_vdd find v(vdd) at=$&overlap_end
end

echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "ph1_fall_ns = $&ph1_fall_ns"
echo "ph2_rise_ns = $&ph2_rise_ns"
echo "ph2_fall_ns = $&ph2_fall_ns"
echo "ph1_rise_ns = $&ph1_rise_ns"
echo "edge_spread_ns = $&edge_spread_ns"
echo "chop_period_clocks = $&chop_period_clocks"
echo "chop_period_err_ns = $&chop_period_err_ns"
echo "idd_ua = $&idd_ua"
echo "startup_clock = $&startup_clock"
echo "startup_vdd = $&startup_vdd"
echo "startup_overlap_ns = $&startup_overlap_ns"
echo "startup_overlap_vdd = $&startup_overlap_vdd"
echo "measure_failures = $&failed"
.endc
.end
