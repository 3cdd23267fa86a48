suisigma model blocks: first integrator's input-referred noise in the band, from .noise

* as in the first integrator's noise bench: inputs and dac legs at vcmi, the
* loop closed at dc only, and the noise referred to inp
vsup vdd 0 {vdd}
vinp inp 0 dc {vcmi} ac 1
vinn inn 0 dc {vcmi}
vdacp dacp 0 {vcmi}
vdacn dacn 0 {vcmi}
xdut inp inn dacp dacn outp outn outp outn vdd 0 int1
lfbp outp xdut.sump 1e9
lfbn outn xdut.sumn 1e9

.control
set num_threads=1
op
noise v(outp,outn) vinp dec 20 20 22k
setplot noise2
let noise_rms = inoise_total
echo "noise_rms $&noise_rms" > noise.txt
.endc
.end
