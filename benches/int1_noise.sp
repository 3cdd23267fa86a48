suisigma int1_noise: first integrator's in-band noise, and what a chopper at fs/2 would leave of it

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

* test current into the OTA's output
iinj 0 outp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* unchopped, in band
noise v(outp,outn) vinp dec 20 20 22k
setplot noise2
let noise_unchopped_uv = 1e6*inoise_total
print noise_unchopped_uv

* each device's share, up to the chopper's 157th harmonic
noise v(outp,outn) vinp dec 20 20 1g 1
setplot noise3
wrdata noise.txt all

* transfer from the test current
noise v(outp,outn) iinj dec 20 20 1g
setplot noise5
wrdata current.txt onoise_spectrum inoise_spectrum
.endc
.end
