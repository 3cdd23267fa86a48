suisigma int1_offset: first integrator's untrimmed offset, referred to its input, with its DC loop closed by kit resistors

* rf across each C1 is built like R1, four res_high_po pieces of rpiece, which
* must equal the length of R1's pieces in cells/int1.spice. a 1e12 H inductor in
* series makes it a short at DC and open at the 1 Hz of the AC runs. the inputs and
* dac legs sit at vcmi, static and balanced.
* the output offset is Vos (1 + Rf/R1 + Rf/Rd1), where Vos is the OTA's summing-node
* offset, and the modulator's input sees Vos (1 + R1/Rd1). with Rf = R1 = Rd1 these
* are 3 Vos and 2 Vos at any R1, so vos_mv = (2/3) Vout.
* the same sample's supply current, OTA gain and stability margin are printed beside it.

.param rpiece = 29.86

vsup vdd 0 {vdd}
vcm cm 0 {vcmi}
vinp inp 0 dc {vcmi} ac 0
vinn inn 0 dc {vcmi} ac 0

.include cells/int1.spice
xdut inp inn cm cm outp outn outp outn vdd 0 int1

* dc loop
xrfp1 xdut.sump rfp1 0 sky130_fd_pr__res_high_po w=0.35 l={rpiece}
xrfp2 rfp1 rfp2 0 sky130_fd_pr__res_high_po w=0.35 l={rpiece}
xrfp3 rfp2 rfp3 0 sky130_fd_pr__res_high_po w=0.35 l={rpiece}
xrfp4 rfp3 rfp4 0 sky130_fd_pr__res_high_po w=0.35 l={rpiece}
lfp rfp4 outp 1e12
xrfn1 xdut.sumn rfn1 0 sky130_fd_pr__res_high_po w=0.35 l={rpiece}
xrfn2 rfn1 rfn2 0 sky130_fd_pr__res_high_po w=0.35 l={rpiece}
xrfn3 rfn2 rfn3 0 sky130_fd_pr__res_high_po w=0.35 l={rpiece}
xrfn4 rfn3 rfn4 0 sky130_fd_pr__res_high_po w=0.35 l={rpiece}
lfn rfn4 outn 1e12

* current probes into the outputs for the AC runs
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

.control
set num_threads=1
op
let vout_mv = 1000*(v(outp) - v(outn))
let vos_mv = vout_mv*2/3
let vsum_mv = 1000*(v(xdut.sump) - v(xdut.sumn))
let cm_out_mv = 1000*((v(outp) + v(outn))/2 - v(vdd)/2)
let supply_ua = -1e6*i(vsup)
print vos_mv vout_mv vsum_mv cm_out_mv supply_ua

* OTA gain: differential input at 1 Hz, loop resistors open
alter vinp acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac lin 1 1 1
let gain_db = db((v(outp) - v(outn))/(v(xdut.sump) - v(xdut.sumn)))
print gain_db

* output conductances of this sample's OTA; the input resistors hold sump and sumn
* mismatch makes the two halves unequal, so the 2 x 2 output admittance is
* built from one injection at each output and its eigenvalues are compared
alter vinp acmag = 0
alter vinn acmag = 0
alter vinn acphase = 0
alter iop acmag = 1
ac lin 1 1 1
let zpp = real(v(outp))
let znp = real(v(outn))
alter iop acmag = 0
alter ion acmag = 1
ac lin 1 1 1
let zpn = real(v(outp))
let znn = real(v(outn))
let det = ac2.zpp*znn - zpn*ac2.znp
let trace = (znn + ac2.zpp)/det
let disc = trace*trace/4 - 1/det
let root = sqrt((disc + abs(disc))/2)
let gdiff_us = 1e6*(trace/2 - root)
let gcm_us = 1e6*(trace/2 + root)
let stab_pct = 100*gdiff_us/gcm_us
print gdiff_us gcm_us stab_pct
.endc
.end
