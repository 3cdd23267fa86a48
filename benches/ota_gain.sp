suisigma ota_gain: each Nauta OTA's differential gain in its integrator, and the stability margin of the unloaded OTAs

* Gain: int1 drives int2 as in the modulator, int2 drives the comparator's inputs.
* Inductors from each output back to its summing node close the loop at DC only,
* so the operating point is the modulator's; at 1 Hz they are open and the
* integrating capacitors are nearly so, and the gain is v(out)/v(sum) per OTA.
* Stability: copies of each integrator with all inputs held at vcmi; currents
* into the outputs, differential then common, give the two output conductances.

vsup vdd 0 {vdd}
vcm cm 0 {vcmi}
vinp inp 0 dc {vcmi} ac 0.5
vinn inn 0 dc {vcmi} ac -0.5
vclk clk 0 0

.include cells/int1.spice
.include cells/int2.spice
.include cells/comparator.spice

* gain chain, dac and forward inputs held at their mid level
xa1 inp inn cm cm a1p a1n a1p a1n vdd 0 int1
xa2 a1p a1n cm cm cm cm a2p a2n a2p a2n vdd 0 int2
xac a2p a2n clk q qb vdd 0 comparator
la1p a1p xa1.sump 1e9
la1n a1n xa1.sumn 1e9
la2p a2p xa2.sump 1e9
la2n a2n xa2.sumn 1e9

* unloaded copies: differential (d) and common-mode (c) current into the outputs
xd1 cm cm cm cm d1p d1n d1p d1n vdd 0 int1
id1p 0 d1p dc 0 ac 0.5
id1n 0 d1n dc 0 ac -0.5
xc1 cm cm cm cm c1p c1n c1p c1n vdd 0 int1
ic1p 0 c1p dc 0 ac 0.5
ic1n 0 c1n dc 0 ac 0.5
xd2 cm cm cm cm cm cm d2p d2n d2p d2n vdd 0 int2
id2p 0 d2p dc 0 ac 0.5
id2n 0 d2n dc 0 ac -0.5
xc2 cm cm cm cm cm cm c2p c2n c2p c2n vdd 0 int2
ic2p 0 c2p dc 0 ac 0.5
ic2n 0 c2n dc 0 ac 0.5

.control
set num_threads=1
op
let cm_out1_mv = 1000*((v(a1p) + v(a1n))/2 - v(vdd)/2)
let cm_out2_mv = 1000*((v(a2p) + v(a2n))/2 - v(vdd)/2)
let idd_ota_ua = -1e6*i(vsup)
print cm_out1_mv cm_out2_mv
ac lin 1 1 1
let gain1_db = db((v(a1p) - v(a1n))/(v(xa1.sump) - v(xa1.sumn)))
let gain2_db = db((v(a2p) - v(a2n))/(v(xa2.sump) - v(xa2.sumn)))
let gdiff1_us = 1e6*real(1/(v(d1p) - v(d1n)))
let gcm1_us = 1e6*real(0.5/v(c1p))
let gdiff2_us = 1e6*real(1/(v(d2p) - v(d2n)))
let gcm2_us = 1e6*real(0.5/v(c2p))
let stab1_pct = 100*gdiff1_us/gcm1_us
let stab2_pct = 100*gdiff2_us/gcm2_us
* the smaller of the two margins
let stab_margin_pct = (stab1_pct + stab2_pct - abs(stab1_pct - stab2_pct))/2
print gain1_db gain2_db gdiff1_us gcm1_us gdiff2_us gcm2_us stab1_pct stab2_pct stab_margin_pct
.endc
.end
