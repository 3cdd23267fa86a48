suisigma int2_loop: loop gain of the second integrator, broken at its OTA's output by Middlebrook's double injection

* The loop is broken between otap/otan, the OTA's outputs, and outp/outn,
* where C2 sits; the modulator joins them.  vxp/vxn join them here and inject
* the test voltage; ixp/ixn inject the test current at the load side.
* The load side carries C2, the wiring and the next stage, the comparator,
* as in the modulator.  Inputs and dac legs sit at vcmi.
* With Tv = -vA/vB (voltage run) and Ti = iA/iL (current run), the loop gain is
* T = (Tv Ti - 1)/(Tv + Ti + 2); it is taken differentially and in common mode.
* C2 blocks DC, so T rises from zero, peaks above the corner 1/(2 pi C2 (R2 || Rd2))
* and falls through unity once more: the margin is read at that last crossing.

vsup vdd 0 {vdd}
vcm cm 0 {vcmi}
vclk clk 0 0

.include cells/int2.spice
.include cells/comparator.spice

xdut cm cm cm cm cm cm outp outn otap otan vdd 0 int2
xnext outp outn clk q qb vdd 0 comparator

vxp outp otap dc 0 ac 0
vxn outn otan dc 0 ac 0
ixp 0 outp dc 0 ac 0
ixn 0 outn dc 0 ac 0

.control
set num_threads=1
op

* differential loop
alter ixp acmag = 0
alter ixn acmag = 0
alter vxp acmag = 0.5
alter vxn acmag = 0.5
alter vxn acphase = 180
ac dec 20 1k 10g
let tv = -(v(otap) - v(otan))/(v(outp) - v(outn))
alter vxp acmag = 0
alter vxn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter ixn acphase = 180
ac dec 20 1k 10g
let ia = i(vxp) - i(vxn)
let ti = ia/(1 - ia)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180 + 180/pi*cph(t)
meas ac ugf_hz when tmag=1 cross=last
meas ac pm_deg find tph at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let loop_peak_db = db(vecmax(tmag))
print ugf_mhz pm_deg loop_peak_db

* common-mode loop
alter ixp acmag = 0
alter ixn acmag = 0
alter vxp acmag = 0.5
alter vxn acmag = 0.5
alter vxn acphase = 0
ac dec 20 1k 10g
let tvc = -(v(otap) + v(otan))/(v(outp) + v(outn))
alter vxp acmag = 0
alter vxn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = 0.5
alter ixn acphase = 0
ac dec 20 1k 10g
let iac = i(vxp) + i(vxn)
let tic = iac/(1 - iac)
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcmag = mag(tc)
let tcph = 180 + 180/pi*cph(tc)
let cm_loop_peak_db = db(vecmax(tcmag))
print cm_loop_peak_db
* the common-mode loop is held mostly by INV4/5 inside the OTA; only where its
* broken-loop gain reaches unity has it a margin to print
if vecmax(tcmag) > 1
  meas ac ugf_cm_hz when tcmag=1 cross=last
  meas ac pm_cm_deg find tcph at=ugf_cm_hz
  let ugf_cm_mhz = ugf_cm_hz/1e6
  print ugf_cm_mhz pm_cm_deg
end
.endc
.end
