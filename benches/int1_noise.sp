suisigma int1_noise: first integrator's input-referred noise in the band, with each device's share

vsup vdd 0 {vdd}

* inputs and dac legs at vcmi
* .noise drives the source it names with unit amplitude and ignores every other
* ac value, so the noise is referred to inp alone. The cell is symmetric, so
* that is the differential input.
vinp inp 0 dc {vcmi} ac 1
vinn inn 0 dc {vcmi}
vdacp dacp 0 {vcmi}
vdacn dacn 0 {vcmi}

.include cells/int1.spice
xdut inp inn dacp dacn outp outn outp outn vdd 0 int1

* dc feedback only
lfbp outp xdut.sump 1e9
lfbn outn xdut.sumn 1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* in band
noise v(outp,outn) vinp dec 20 20 22k
setplot noise2
let noise_uv = 1e6*inoise_total
print noise_uv

* each device's share, swept past 22 kHz because the sweep stops at its last whole step
noise v(outp,outn) vinp dec 20 20 25k 1
setplot noise3
wrdata noise.txt all
.endc
.end
