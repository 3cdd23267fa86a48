# suisigma

suisigma is the front half of the audio ADC of a codec chip on SKY130. It is a
fully differential, 1-bit, second-order continuous-time delta-sigma modulator
clocked at 11.264 MHz, with a 22 kHz signal band (OSR 256). Both integrators
are active-RC on Nauta's inverter-only transconductor. A StrongARM comparator
with an SR latch and a retiming latch drives a resistor-switched feedback DAC.
A sinc3 decimate-by-64 filter (rtl/sinc3_decim.sv) turns the bitstream
into 20-bit words, and a real-number SystemVerilog model
(model/suisigma_model.sv) carries each corner's block parameters into long
runs. doc/datasheet.rst is the reference manual.

```
         R1         C1                R2         C2
 inp ──/\/\──┬──────||─────┐  x1 ──/\/\──┬──────||─────┐  x2
 inn ──/\/\──┤ OTA1 (Nauta)├─────────────┤ OTA2 (Nauta)├──── StrongARM ─ SR ─ retime ─┬─ bit
  │         Rd1            │            Rd2            │         clk ↑         clk ↓  │
  │          └──── d1 ◄────┴──────────── ├──── d2 ◄────┴───────────────── dac ◄───────┘
  │                                      │                  (vrefn 0.45 V, vrefp 1.35 V)
  └── inn, inp (reversed) ──/\/\─────────┘
                      Rf = Rd2 = 1.43 Mohm
```

## Results

Figures from the spec check of `.ci/run` on a clean clone at commit
9c4d893 (`signoff run signoff/suisigma.toml`), which met 32 of 32 items. It
runs each bench at the five corners tt (1.8 V, 27 C), ss_cold (1.71 V,
0 C), ss_hot (1.71 V, 85 C), ff_cold (1.89 V, 0 C) and ff_hot (1.89 V,
85 C), unless a row names fewer. Every bench that includes the first
integrator, the comparator or the DAC simulates their extracted layouts
(capacitance only), and the second integrator is a schematic with junction
areas and estimated wire loads. In the view column, "drawn extracted"
means that mix. Worst means the worst corner, and the margin is the
distance from the limit there.

| row | limit | worst | margin | at | view | bench |
|---|---|---|---|---|---|---|
| dc_mean_pos | <= 0.02 FS | 0.005 FS | 0.015 FS | ss_cold, ff_hot | drawn extracted | modulator |
| dc_mean_neg | <= 0.02 FS | 0.005 FS | 0.015 FS | ss_cold, ff_cold | drawn extracted | modulator |
| int1_ota_cm | <= 80 mV | 72.44 mV (72.27 mV at ff_hot) | 7.56 mV | ss_cold | drawn extracted | modulator |
| int2_ota_cm | <= 80 mV | 61.73 mV | 18.27 mV | ff_hot | drawn extracted | modulator |
| idd | <= 1.4 mA | 0.798 mA | 0.602 mA | tt only | drawn extracted | modulator |
| tone_sndr | >= 72 dB | 85.98 dB | 13.98 dB | tt only | drawn extracted | modulator_tone |
| tone_sndr_ff_hot (own row) | >= 72 dB | 82.33 dB (5120 clocks, third harmonic at -86.3 dBc; the model's sndr at ff_hot: 81.25 dB) | 10.33 dB | ff_hot only | drawn extracted | modulator_tone_short |
| startup | <= 50 clocks | 20 clocks | 30 clocks | ss_cold | drawn extracted | startup |
| int1_ota_gain | >= 30 dB | 38.74 dB | 8.74 dB | ff_hot | int1 and comparator extracted, int1 loaded by the int2 schematic | ota_gain |
| int2_ota_gain | >= 30 dB | 32.45 dB | 2.45 dB | ff_hot | int2 schematic | ota_gain |
| ota_stability | > 0 % | 0.108 % (OTA1: 0.119 %) | 0.108 % | ss_cold (OTA2) | int1 and comparator extracted | ota_gain |
| int1_phase_margin | >= 60 deg | 92.77 deg | 32.77 deg | ff_cold | int1 and comparator extracted, loop broken at the drawn cell's otap/otan | int1_loop |
| int2_phase_margin | >= 60 deg | 89.09 deg | 29.09 deg | ff_cold | int2 schematic, loop broken at otap/otan, comparator extracted | int2_loop |
| int1_offset | <= 9 mV (3 sigma) | 4.20 mV (3 sigma bounds -3.88 and +4.20 mV; signoff's figure is the upper one) | 4.80 mV | tt, 30 samples | extracted | int1_offset |
| int1_offset_stretch | <= 5 mV (3 sigma) | 4.20 mV (stretch, met) | 0.80 mV | tt, 30 samples | extracted | int1_offset |
| sndr | >= 72 dB | 80.98 dB (81.95 dB at tt, 81.25 dB at ff_hot) | 8.98 dB | ss_hot | model with each OTA's static transfer, drawn extracted | model |
| sndr_stretch | >= 80 dB | 80.98 dB (stretch, met) | 0.98 dB | ss_hot | model with each OTA's static transfer, drawn extracted | model |
| model_mean_agreement | <= 0.015 FS | 0.005 FS | 0.01 FS | tt, ss_cold, ss_hot, ff_cold | model and drawn extracted | model |
| decim_failures | 0 | 0 | | once | RTL, Icarus | decim_sim |
| decim_checked | >= 1000 | 1093 words | 93 | once | RTL, Icarus | decim_sim |
| decim_setup_slack | >= 0 ns | 24.595 ns | 24.595 ns | ss_100C_1v60 | routed, sky130hd | decim_flow |
| decim_hold_slack | >= 0 ns | 0.211 ns | 0.211 ns | ff_n40C_1v95 | routed, sky130hd | decim_flow |
| decim_drc | 0 | 0 | | once | routed GDS, KLayout | decim_flow |

The project's own rows, from the same run and from `signoff run
signoff/int1.toml` in the same `.ci/run`:

| row | limit | worst | at | view | bench |
|---|---|---|---|---|---|
| int1_noise_in_band | <= 26 uV | 25.24 uV, 0.76 uV margin (23.43 uV at tt) | ss_hot | extracted, .noise | int1_noise |
| overload_recovery | <= 100 clocks | 7 clocks (0 to 7) | ss_hot | drawn extracted | overload |
| overload_recovery_mismatch | <= 100 clocks, every sample | 10 clocks (2 to 10) | ss_cold, 30 samples | drawn extracted | overload |
| startup_mismatch | <= 50 clocks, every sample | 20 clocks (19 to 20) | ss_cold, 30 samples | drawn extracted | startup |
| comparator_delay_1mv | <= 9 ns | 2.23 ns | ss_cold | extracted | comparator |
| comparator_retime_spread | <= 0.05 ns | 0.012 ns | ss_cold | extracted | comparator |
| comparator_errors, comparator_measures | 0 | 0 | every corner | extracted | comparator |
| dac_ron | <= 0.5 % | 0.293 % of 120 kohm | ss_cold | extracted | dac |
| dac_skew | <= 0.3 ns | 0.047 ns | ss_hot | extracted | dac |
| dac_levels | <= 5 mV | 1.35 mV | ss_cold | extracted | dac |
| int1_supply (signoff/int1.toml) | <= 550 uA | 534.8 uA, 15.2 uA margin | tt only | extracted | int1_offset |
| int1_area (signoff/int1.toml) | <= 11000 um2 | 10644 um2, 356 um2 margin | | layout | |

Both stretch rows are met: the model's SNDR, which holds each OTA's static
transfer over its swing, reads 80.98 to 82.18 dB over the five corners, and
the offset 4.20 mV. On transistors, where devices are silent, the -6 dBFS
tone reads 85.98 dB at tt and 82.33 dB at ff_hot, and the model without its
noise estimate reads 90.84 and 85.60 dB there. The DAC's legs drive
120 kohm, so their on-resistance is a larger share than it would be with
400 kohm, and they are sized for it (doc/design_notes.rst, "DAC
on-resistance at the crossing").

The spectrum of the tt tone run (`make sim` on the circuit of commit
1895cdf, drawn blocks extracted, 85.98 dB) is in
doc/spectrum_tt.png, made by `make plots` from build/bitstream_tt.txt with
suisigma/plot.py. The first integrator's loop gain and phase at tt
(doc/int1_loop_gain.png) and the histogram of its 30 offset samples
(doc/int1_offset_histogram.png) are made by `make plots` with
suisigma/loop_gain.py and suisigma/offset_histogram.py, after it has run
both benches at tt. The loop plot reads loop.txt, which benches/int1_loop.sp
writes in its run folder. signoff's values.csv holds only the offset row's
two 3-sigma bounds, so the histogram reads each sample's vos_mv from its
run.log and must reproduce those bounds.

## Loop

The loop is a second-order loop with a feedback DAC into each integrator,
and the NRZ DAC switches half a clock after each decision. The input also
reaches the second integrator, reversed, with the same weight as its DAC.
With u the differential input and v = +1 while bit is high, in units of the
0.9 V differential full scale:

    x1 = -(w1/s) (u - v)
    x2 = -(w2/s) (x1 + c (v - u))
    bit = 1 while x2 > 0 at the rising clock edge

Both integrators invert, so the second DAC path has the opposite sign to the
first at the integrators' dacp/dacn ports, and int2's forward input fwdp/fwdn
takes inn/inp. The retiming latch holds the DAC still while the comparator
decides, so the DAC switches half a clock after each decision and its edges
do not move with the decision time.

The forward input makes both integrators carry only the loop's error, not
the signal, which keeps both OTAs in their linear range at ff_hot, and it
leaves the NTF unchanged (doc/design_notes.rst, "Third harmonic at ff_hot").

The DAC weight c is 0.28, 2.8 w1 T at the nominal RC product. For the
half-clock delay that is built, with r = c / (w1 T), the sampled loop filter
from the bit to x2 is

    L(z) = k w1T w2T ((1/8 + r/2) z^-1 + 0.75 z^-2 + (1/8 - r/2) z^-3) / (1 - z^-1)^2

with k the effective gain of the comparator, so the loop realises

    NTF(z) = (1 - z^-1)^2 / (1 + ((1/8 + r/2) g - 2) z^-1 + (1 + 0.75 g) z^-2 + (1/8 - r/2) g z^-3),  g = k w1T w2T

Both zeros stay at DC, so the in-band shaping is of second order, but the
poles are not those of (1 - z^-1)^2. `python3 -m suisigma.loop` runs the
loop equations above with ideal integrators (2^16 clocks after 4096, -6 dBFS,
Blackman-Harris) and takes k from a least-squares fit of the bits to x2: at
r = 2.8 and w2 T = 0.185 it gives k = 14.29, so g = 0.264, poles of radius
0.794 at +-48.0 degrees and a real pole at 0.535, and 92.2 dB SNDR in 22 kHz
for the ideal loop. Because the comparator takes only the sign of x2, the
second integrator's scale is free, and only the ratio c / (w1 T) sets the NTF.

c is a resistor ratio, R2/Rd2, while w1 T follows the product of R1 and C1,
which moves from 0.074 (ss_hot) to 0.121 (ff_cold) in the model bench with
int1 extracted. At c = 0.25 the noiseless model read 85.1 dB at the fast
corners with the landed first integrator. c was chosen from the model with
each corner's parameters of the resized first integrator (model bench on the
schematic at c = 0.25, then the model alone with int2's DAC weight scaled):

| c | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.25 | 81.23 (91.51) | 82.27 (91.43) | 81.03 (90.87) | 80.16 (87.09) | 80.27 (83.70) |
| 0.28 | 81.88 (91.15) | 82.23 (92.19) | 81.47 (90.75) | 81.43 (88.77) | 81.01 (82.98) |
| 0.30 | 81.67 (91.41) | 81.96 (91.06) | 81.49 (90.11) | 81.70 (89.75) | 80.57 (85.49) |
| 0.32 | 81.66 (90.46) | 82.33 (93.52) | 81.18 (89.37) | 82.06 (89.26) | 80.71 (86.24) |

Each cell is the SNDR in dB at -6 dBFS with the .noise estimate, and in
brackets without it, from the loop before the forward path, the larger C2
and the OTAs' static transfer were added. c = 0.28 has the best worst
corner with the noise.
Noiseless, a single run at ff_hot moves by about 1.5 dB from one small
parameter change to the next, so 0.28 to 0.32 are not told apart, while
0.25 is worse at ff_cold.

w1 T is 0.1, half the first cut's value. At 0.2 the first integrator swung
0.6 V differential, its summing node moved by up to 70 mV, and the Nauta
OTA's nonlinearity over that range put a third harmonic at -54 dBc into the
band: 53.4 dB SNDR in a 4096-clock run of the ``modulator_tone`` bench at tt
(schematic, first OTA sizing, reltol 1e-4).

| item | value | set by |
|---|---|---|
| w1 T | 0.10 (0.094 from the model bench at tt, int1 extracted) | R1 = Rd1 = 120 kohm, C1 = 7.33 pF |
| c | 0.28 | R2 = 400 kohm, Rd2 = 1.43 Mohm |
| forward weight | c, reversed | Rf = Rd2 = 1.43 Mohm from each input to the opposite summing node of int2 |
| w2 T | 0.185 (0.185 from the model bench at tt) | C2 = 1.2 pF |
| full scale | 0.9 V peak differential | DAC legs at 0.45 V and 1.35 V, Rd1 = R1 |
| input common mode | 0.9 V (vcmi) | the bench |

## Integrators

Both OTAs are Nauta's six inverters: INV1/2 set gm, INV4/5 are
diode-connected loads that set the common mode, and INV3/6, 0.5 % wider
than INV4/5 in the first OTA, cross-couple the outputs for gain. The second
OTA has lvt devices (nmos 1 um, pmos 2.25 and 2.5 um long), and its
integrator has R2 = 400 kohm, Rd2 = Rf = 1.43 Mohm and C2 = 1.2 pF. The
first OTA and its resistors and capacitors are sized for noise and offset:

| part | size (finger W/L in um, fingers a device) | set by |
|---|---|---|
| R1, Rd1 | 120 kohm, four res_high_po pieces of 0.35 x 29.86 | resistor noise, which goes as the square root of R |
| C1 | 7.33 pF, eight cap_mim_m3_1 units of 21.3 x 21.3 | w1 T = 0.1 with R1 |
| INV1/2 nmos | nfet_01v8, 2 x 14.43/7.4 | gm1 (W/L 3.9) and its flicker |
| INV1/2 pmos | pfet_01v8_lvt, 4 x 12.87/4 | the trip point |
| INV3/6 nmos | nfet_01v8, 4 x 15.5/9.5 | the loads' flicker, at 2.5 times their earlier gate area |
| INV4/5 nmos | nfet_01v8, 4 x 15.42/9.5 | the common-mode gain gm1/(gm3 + gm4) of 0.3 |
| INV3/6 pmos | pfet_01v8_lvt, 4 x 27.86/5.1 | the offset; widths centre the output common mode |
| INV4/5 pmos | pfet_01v8_lvt, 4 x 27.72/5.1 | as INV3/6 pmos |

Lowering R1 and Rd1 with C1 raised by the same factor keeps w1 T, and the
OTA's noise referred to the input does not change, because its noise gain
1 + R1/Rd1 stays 2. 120 kohm is the floor that the DAC's on-resistance
allows with the widened legs (0.293 % of it at ss_cold against 0.5 %,
0.420 % on the schematic with ss transistors and low resistors). The OTA's noise is
flicker, and the load nmos carry most of it. The first integrator's
in-band noise, input-referred (``int1_noise``, extracted, spec check at
commit e9c4605), with each part's share in uVrms, which add in power:

| corner | in all | resistors | OTA | INV1/2 nmos | INV1/2 pmos | load nmos | load pmos |
|---|---|---|---|---|---|---|---|
| tt | 23.43 | 13.37 | 18.91 | 10.34 | 2.86 | 14.94 | 4.39 |
| ss_cold | 22.45 | 13.30 | 17.68 | 9.59 | 2.76 | 13.95 | 4.27 |
| ss_hot | 25.24 | 15.58 | 19.47 | 10.46 | 3.25 | 15.29 | 5.04 |
| ff_cold | 22.43 | 11.91 | 18.76 | 10.36 | 2.63 | 14.88 | 4.01 |
| ff_hot | 24.56 | 13.94 | 20.11 | 10.94 | 3.12 | 15.88 | 4.77 |

At -6 dBFS the signal is 318 mVrms, so 80 dB allows 31.8 uVrms of in-band
error in all. The own row int1_noise_in_band holds the first integrator to
26 uV of it. It read 34.3 to 39.2 uV with 400 kohm and the earlier OTA.

The offset is set by threshold mismatch. Per device, at tt on the
schematic, the load pmos carry 56 % of its variance, the INV1/2 pmos 27 %,
the load nmos 11 % and the INV1/2 nmos 6 %, and the terms add to 4.12 mV
at 3 sigma (doc/design_notes.rst, "Offset by device"). The row reads
4.20 mV with int1 extracted. The kit's vth0 mismatch slopes (5.46 mV um for
nfet_01v8_lvt, 3.36 for nfet_01v8 and 10.89 for pfet_01v8_lvt, from
continuous/models_global.spice of the combined library that the benches
read) make the lvt pmos the largest terms. The resistors' terms stay below
0.1 mV, because the summing nodes sit at vcmi in the running modulator.

The first OTA's nmos are nfet_01v8, although the specification names lvt
devices. Its output common mode moves with the inverters' trip points, and
a self-biased inverter's trip point moves by +-62 to 67 mV between ss_cold
and ff_hot with lvt nmos 3 to 8 um long and pmos 1 to 3 um long, against
+-42 to 48 mV with nfet_01v8 (doc/trip_drift.csv, written by `make drift`
from operating points at the five corners). Two lvt sizings with 6 um nmos
were run on the schematic at the five corners: with 0.5 um pmos the gain at
ff_hot stayed below 20 dB at every boost tried that did not latch the OTA
at ss_cold, and with 2 um pmos the common mode read 81.5 to 85.8 mV at
ff_hot. Both gave 63 to 103 uV of in-band noise (doc/design_notes.rst,
"Lvt nmos in the first OTA"). The datasheet gives every device's size.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | in | differential input around vcmi = 0.9 V, 0.9 V peak differential full scale |
| clk | in | 11.264 MHz, 50 % duty; the comparator decides at the rising edge, the DAC moves after the falling edge |
| vrefp, vrefn | in | DAC references, 1.35 V and 0.45 V |
| bit, bitb | out | bitstream, full swing on vdd, stable around each rising clock edge |
| vdd, vss | supply | 1.71 to 1.89 V, 0 to 85 C |

## Model

`suisigma_model` (model/suisigma_model.sv, Icarus -g2012) integrates the
loop with each corner's measured blocks: both integrators with their
resistor and capacitor ratios (the second with its forward input), the
summing node's own capacitance, an OTA of measured DC gain with its pole
and the right-half-plane zero that C adds, each OTA's static transfer over
its swing, the residual offset at the summing nodes,
the DAC levels with the bit forced, the comparator's decision time against
x2, the retimed DAC edge and the first integrator's input-referred noise
from .noise. The `model` bench (`python3 -m suisigma.model bench`) runs the
block decks of benches/model around $SIGNOFF_HEADER and $SIGNOFF_NETLIST at
its corner, extracts the parameters in Python (suisigma/model.py), runs the
transistor modulator of benches/modulator.sp and the model from the same
reset at +0.3 and -0.3 FS, and runs the model for a 1031 Hz tone at
-6 dBFS over 2^16 clocks after 4096. It prints sndr_db, mean_agree and the
parameters. The noise is an estimate from .noise, added at the input as a
line at every multiple of fs/2^16 up to 22 kHz with seeded random phases,
and the bench says so in a note.

Each OTA's static transfer comes from a dc sweep of both integrators'
summing nodes (benches/model/swing.sp), with their input, dac and forward
ports driven alike so that no dc current flows in the resistors. The
summing-node voltage that holds the output at x is fitted as x/a0 plus the
powers 2 to 7 of x up to 95 % of the smaller swing the OTA reaches, at
most 0.45 V, and it runs straight on beyond. The sweep's gain at zero
swing is a0, with the pole moved so that the gain-bandwidth of the ac runs
stays, because the ac runs close each integrator through an inductor that
lifts its summing nodes to the OTA's output common mode.

Model figures at each corner, from the model bench in the same spec check
(drawn blocks extracted). The OTA columns give its gain at zero swing, its
static gain at 0.3 V of differential swing and the zero of its integrating
capacitor:

| corner | OTA1 gain, at 0.3 V, zero | OTA2 gain, at 0.3 V, zero | w1 T | w2 T | c | cp1, cp2 | noise | TD0, TAU | DAC edge | sndr_db | noiseless | mean_agree |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40.79 dB, 38.82 dB, 11.7 MHz | 40.38 dB, 35.38 dB, 30.6 MHz | 0.0936 | 0.185 | 0.282 | 0.33, 0.50 | 23.43 uV | 1.06, 0.063 ns | 0.84 ns | 81.95 dB | 90.84 dB | 0.005 FS |
| ss_cold | 41.35 dB, 39.83 dB, 8.2 MHz | 46.71 dB, 39.25 dB, 21.0 MHz | 0.0770 | 0.151 | 0.282 | 0.28, 0.46 | 22.45 uV | 1.41, 0.115 ns | 1.11 ns | 82.03 dB | 91.84 dB | 0.005 FS |
| ss_hot | 40.02 dB, 37.57 dB, 8.1 MHz | 40.13 dB, 34.09 dB, 20.4 MHz | 0.0736 | 0.145 | 0.281 | 0.29, 0.47 | 25.24 uV | 1.47, 0.094 ns | 1.05 ns | 80.98 dB | 90.39 dB | 0.005 FS |
| ff_cold | 40.66 dB, 38.62 dB, 16.8 MHz | 38.64 dB, 34.47 dB, 45.1 MHz | 0.1211 | 0.241 | 0.282 | 0.38, 0.51 | 22.43 uV | 0.80, 0.044 ns | 0.69 ns | 82.18 dB | 89.12 dB | 0.005 FS |
| ff_hot | 36.06 dB, 32.38 dB, 14.5 MHz | 31.80 dB, 26.96 dB, 38.7 MHz | 0.1158 | 0.231 | 0.282 | 0.38, 0.49 | 24.56 uV | 0.83, 0.047 ns | 0.68 ns | 81.25 dB | 85.60 dB | 0 FS |

The means are of 400 clocks, so they step by 0.005 FS. TD0 and TAU are
fitted from decisions at 100 mV down to 1 mV.

The first integrator's noise sets most of the SNDR: 25.24 uV in band at
ss_hot against a 318 mV rms signal would alone set 82.0 dB. Without it the
model reads 89.1 to 91.8 dB, except at ff_hot, where it reads 85.60 dB.
There both OTAs have their least gain at zero swing and lose the most with
swing (OTA1 32.38 dB and OTA2 26.96 dB at 0.3 V), and a single run at
ff_hot moves by about 1 dB with small changes of the fitted parameters. The
integrating capacitor of the first integrator is 7.33 pF, so its
right-half-plane zero gm/C lies at 8 to 17 MHz, within two octaves of fs,
and the model carries it.

The gain at zero swing comes from the sweep, whose summing nodes sit at
vcmi as in the running loop, and 400 kohm from each int2 output back to its
summing node holds that node at a virtual ground, so R2 loads OTA1 as in
the modulator: 40.79 dB at tt and 36.06 dB at ff_hot. The `ota_gain` bench
closes int2 at DC with an inductor, which bootstraps R2, and reads 43.47 dB
and 38.74 dB for the same OTA.

`make sweep` runs the model with the tt parameters that `make model`
leaves at 13 input levels, with and without the noise, and writes
doc/sndr_vs_level.csv and doc/sndr_vs_level.png (suisigma/sweep.py).
With the tt parameters of `make model` at commit 1895cdf (drawn blocks
extracted) and the noise, the SNDR crosses 0 dB near -87.5 dBFS, reads
27.4 dB at -60 dBFS and 82.2 dB at -6 dBFS, and peaks at 84.7 dB at
-3 dBFS. At -1 dBFS it falls to 73.2 dB. Noiseless, it reads 93.0 dB at
-6 dBFS and 91.7 dB at -3 dBFS.

## Decimator

`sinc3_decim` (rtl/sinc3_decim.sv) maps the bit to +1 or -1 and runs three
20-bit wrapping integrators at fs and three combs every 64 clocks. dout is
a signed word, +262144 for all ones, and dout_valid is high for one clock
after each new word. The datasheet gives the word's timing after reset.
The `decim_sim` bench (`python3 -m suisigma.decim_sim`) runs
tb/sinc3_decim_tb.sv in Icarus: the model at its nominal parameters, fed a
1 kHz tone at -6 dBFS, drives the decimator, and an independent 190-tap
reference in the testbench checks every word, with a second reset in the
middle of the run. Any unknown output after reset is a failure. The
`decim_flow` bench (`python3 -m suisigma.decim_flow`) runs the stock
OpenROAD flow for sky130hd with flow/config.mk and flow/sinc3_decim.sdc
(88.78 ns, derate 0.95 and 1.05, CORNERS = slow fast), reads the slack
after routing with one Liberty corner loaded at a time, and counts the
flow's KLayout DRC items. Its planted fault, tests/faults/decim_comb_delay.patch,
gives the second comb a differential delay of 2, and decim_sim must count
the wrong words.

In signoff's own table (build/signoff/suisigma/spec/table.md) every met
row of a bench that holds int2 reads "met on the schematic", because int2
is not drawn. In those benches int1, the comparator and the DAC are their
extracted netlists, as the run's notes show by listing only int2 as
simulated from its SPICE netlist. The rows of the comparator, dac,
int1_offset and int1_noise benches, which hold no int2, read "met".

## Layout

Three blocks are drawn, each by one Magic Tcl script that places the kit's
devices and draws its own wires: the first integrator (layout/int1.tcl),
the comparator (layout/comparator.tcl) and the DAC (layout/dac.tcl). The
second integrator is a schematic. `make gds` runs the three scripts and
writes build/layout/CELL.gds, and `make layout` then extracts each
(capacitance only) with `signoff extract`. Each drawn block has its own
configuration of kind analog (signoff/int1.toml, signoff/comparator.toml,
signoff/dac.toml), which judges it alone: DRC with KLayout and with
Magic's full rules, LVS, the extraction, its rows and one planted LVS
fault. doc/int1_layout.png, doc/comparator_layout.png and
doc/dac_layout.png are the drawn cells, made by `make plots` with
layout/plot.py from the GDS files.

| block | size | area | wiring (signoff's CELL.wiring_fF) |
|---|---|---|---|
| int1 | 108.1 x 98.5 um | 10644 um2 | 1981.0 fF |
| comparator | 42.4 x 15.0 um | 637 um2 | 122.5 fF |
| dac | 22.5 x 28.4 um | 639 um2 | 84.6 fF |

### First integrator

The first integrator holds the kit's transistors, poly resistors and MIM
capacitors.

| part | how it is drawn |
|---|---|
| OTA | INV1/2 nmos over the bottom vss rail and INV1/2 pmos under the vdd rail, right of the resistor bank, with sump and sumn on tracks between them; over these the load pmos in one row on the vdd rail and the INV3/6 and INV4/5 nmos on either side of a second vss rail, each row across the whole cell; otap and otan on metal 3 straps on the axis |
| INV1/2 | common-centroid: nmos two fingers each as ABBA, pmos four fingers each as ABBAABBA |
| INV3/6, INV4/5 | four fingers each; the nmos of each pair in its own row as ABBA BAAB, the pmos of both pairs in one row of 18 fingers at 6.0 um pitch (dummies included) that sets the cell's width, every pair with its centroid on the axis and each finger's mirror image its partner |
| dummies | one at each end of every row, tied to its rail |
| R1, Rd1 | 16 segments of 29.86 um lying along x, interdigitated so that all four chains have their centroid on one slot, between two dummies tied to vss |
| C1 | eight 21.3 um units a side, in two columns of four on each side of the axis over the whole cell, the n columns the mirror image of the p columns, with only local interconnect and metal 1 and 2 under them; the bottom plates (outp, outn) on metal 3, the top plates down to the summing tracks in the gap on the axis |
| taps | p-taps under both vss rails, along the gate side of both load nmos rows and around the resistor bank; n-taps under the vdd rail and along the gate side of the load pmos row, so that every diffusion lies within 15 um of a tap |
| ports | labelled on metal in the schematic's order: inp, inn, dacp, dacn and otap, otan on metal 3, outp, outn on the capacitors' bottom plates, vdd and vss on metal 1; sump and sumn are labelled on their tracks |

The schematic carries the same fingers and capacitor units, with widths on
the 0.01 um grid to which the extraction rounds them, so LVS matches device
for device. `signoff run signoff/int1.toml` (kind analog) judges the layout
alone: DRC with KLayout and with Magic's full rules, LVS, extraction, the
cell's area and its supply current at rest (534.8 uA at tt, extracted,
against the first OTA's 550 uA budget). The extraction holds 1981.0 fF of
wiring (signoff's int1.wiring_fF), of which 458 fF lies between vdd and
vss. Besides C1, 366.1 fF joins sump to outp and otap (355.2 fF of it to
outp) and 371.4 fF joins sumn to outn and otan (361.3 fF to outn), which
enlarges C1 by 5.0 and 5.1 %. A trial outside CI with the metal 4 that
joins the top plates narrowed to 2 um took only 2 fF of it away, so
nearly all of it is counted over the MIM units themselves. The INV1/2 rows
lie under the n columns, so 14.4 fF joins sump to outn and otan against
10.5 fF from sumn to outp and otap. The summing tracks themselves add alike
to both sides, because they are mirror images about the axis and run as
far under outp as under outn. otap and otan carry 316.0 and 310.8 fF in
all. The planted fault of signoff/int1.toml,
tests/faults/int1_gate_sumn.patch, ties one INV1 pmos finger to the wrong
summing node, and LVS must find it.

### Comparator

| part | how it is drawn |
|---|---|
| StrongARM | one island on the left, a mirror image about its own axis with the first two output buffers: the input pair in ABBA order between lvt dummies, the tail as two parallel halves either side of the axis, the latch nmos above them and the reset and latch pmos under the vdd rail |
| fn, fp | each on the low track of its own half and the high track of the other, swapping at the axis, so both are equally long |
| outn, outp | outn's buffers on the left of the island and outp's on the right; each output crosses to the other side's latch gates on metal 3 |
| clock | clki reaches the island only through symmetric risers, on two tracks either side of the cross-coupled pair, and a vss shield runs between the tail's clock and the input tracks |
| logic | the SR latch, both retiming latches and the clock buffer to the right, one column a gate input, nmos on the vss side and pmos on the vdd side |
| dummies | at both ends of the input and latch rows, tied to their rails |
| ports | labelled on metal in the schematic's order; fn, fp, outn, outp, sr_q, sr_qb and the retiming latches' inner nets, which the benches probe, carry labels too |

The island is symmetric because the comparator decides at 1 mV in its
bench, and about 10 aF more on fn than on fp moves its offset by about
0.2 mV. In the extraction fn and fp differ by 12.8 aF and outn and outp by
1.6 aF. The wiring (about 4.6 fF on fn and fp, 5.4 fF on outn and outp,
against the 1 to 2 fF once estimated) slows the comparator: at tt its
delay at 1 mV is 1.52 ns drawn against 0.95 ns on the schematic, and the
retimed output follows the falling edge by 0.56 ns against 0.32 ns. The
planted fault of signoff/comparator.toml,
tests/faults/comparator_gate_inp.patch, puts the gate of one inner input
finger on inp, and LVS must find it.

### DAC

| part | how it is drawn |
|---|---|
| legs | one row of four (d1p, d1n, d2p, d2n), each a 16 um pmos over a 5.4 um nmos as single fingers, drawn and wired alike, with a dummy pair tied to the rails at each end |
| references | vrefp above the row and vrefn below it, each reaching the four leg sources through a tree of two levels on metal 2, so every leg's path has the same length and width |
| wells | the legs' pmos in their own n-well on vrefp, tapped at the root of its tree and down both sides, outside the dummies; the buffers' pmos in an n-well on vdd; the substrate taps on vss |
| buffers | the q chain and the qb chain left of the legs; gp and gn run as metal 2 buses across the leg row, between the nmos and the pmos |
| outputs | d1p, d1n, d2p and d2n leave their legs alike on metal 3 |
| ports | labelled on metal in the schematic's order |

The extracted legs carry no nrd and nrs, so their on-resistance reads
about 8 % lower than on the schematic (323 against 351 ohm at tt in the
`dac` bench). The planted fault of signoff/dac.toml,
tests/faults/dac_d1n_gate.patch, puts the gate of the d1n leg on gp, and
LVS must find it.

## Use

The project needs the sign-off command `signoff`, which is installed on the
design machines together with ngspice, xschem, Magic, netgen, KLayout,
Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` and the SKY130
PDK under `$PDK_ROOT`. It judges every row of
`signoff/suisigma.limits.toml` (a copy of the locked limits), and each
drawn block under its own configuration (`signoff/int1.toml`,
`signoff/comparator.toml`, `signoff/dac.toml`). Only a last line of SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failure is on the list of
open items in `signoff/pending`.

On a fresh machine these two commands set up and run everything, in this
order, because the first installs the Python packages that the second uses:

    .ci/run       # installs what is missing, then runs `make check` (the tests and signoff run)
    make sim      # whole modulator on transistors at tt, writes build/bitstream_tt.txt

`make check` regenerates the netlists and compares them with the committed
ones, runs the pytest cases, draws and extracts the drawn blocks
(`make layout`), then runs `signoff run` on signoff/int1.toml,
signoff/comparator.toml, signoff/dac.toml and signoff/suisigma.toml, and
prints the open items.

| command | what it does |
|---|---|
| `make sim` | the modulator_tone bench at tt, the bitstream copied to build/bitstream_tt.txt and measured |
| `make corners` | `signoff run` on every configuration: every corner (tt, ss_cold, ss_hot, ff_cold, ff_hot) and the 30-seed mismatch runs |
| `make netlist` | xschem netlists of the leaf cells |
| `make sndr FILE=...` | mean and SNDR of a bitstream file |
| `make gds` | layout/int1.tcl, layout/comparator.tcl and layout/dac.tcl in Magic, writing build/layout/CELL.gds |
| `make layout` | `make gds`, then `signoff extract` for each drawn block, which matches it to its schematic and writes build/extracted/CELL.spice |
| `make model` | the model bench at tt: block runs, the transistor means and the model's tone; the tone's bitstream is copied to build/model_tt.txt and measured, and the parameters to build/model_tt.json |
| `make sweep` | SNDR against input level from the model with build/model_tt.json, into doc/sndr_vs_level.csv and .png (about 3.5 minutes on 4 cores) |
| `make decim` | the decim_sim bench (Icarus) and the decim_flow bench (OpenROAD, sky130hd) |
| `make plots` | doc/spectrum_tt.png from build/bitstream_tt.txt, doc/model_spectrum_tt.png from build/model_tt.txt, doc/int1_layout.png, doc/comparator_layout.png and doc/dac_layout.png from the GDS files, and doc/int1_loop_gain.png and doc/int1_offset_histogram.png from the int1_loop and int1_offset benches, which it runs at tt |
| `make drift` | operating points of self-biased inverters at the five corners over device flavour, lengths and P/N ratio, into doc/trip_drift.csv (outside CI, about 7 minutes on 2 cores) |
| `make test` | the pytest cases of the measurement code, the model's parameter extraction, the decimator's report parsers and the plot scripts |

One bench at one corner runs with
`signoff sim signoff/suisigma.toml BENCH --corner tt`.

## Files

| path | contents |
|---|---|
| cells/*.sch | xschem schematics of the leaf cells: the first integrator's, the comparator's and the DAC's wired in signal-flow order, the second integrator's typed out by cells/int2.py |
| cells/*.py | the second integrator's script, through cells/nauta.py and cells/schematic.py; its OTA outputs are the ports otap/otan, and its forward input fwdp/fwdn |
| cells/*.spice | netlists generated by xschem from the schematics |
| cells/modulator.spice | the level above: the four leaves and their routing loads; it joins each integrator's otap/otan to its outp/outn, and inn/inp to int2's fwdp/fwdn |
| benches/*.sp | ngspice testbenches, one for each group of rows |
| benches/model/ | the model bench's block decks, which suisigma/model.py completes with the corner's header and cells |
| model/ | the real-number model suisigma_model.sv and model_run.sv, which runs it from reset and writes the bitstream |
| rtl/, tb/ | the decimator sinc3_decim.sv and its self-checking testbench |
| flow/ | the decimator's OpenROAD configuration, SDC and timing scripts |
| layout/ | the Magic Tcl scripts of the drawn blocks (int1, comparator, dac), the procs they share (draw.tcl: rectangles, ports and the kit transistor's placement by its diffusion) and the layout plot script |
| suisigma/ | measurement code: bitstream files, mean, SNDR, in-band noise, bench post-processing, the trip-point drift table (drift.py), the ideal loop equations (suisigma/loop.py), the model bench (model.py) and its sweep (sweep.py), the decimator's benches (decim_sim.py, decim_flow.py) and the plot scripts |
| tests/ | pytest cases; tests/cases holds the inputs written for them, tests/faults the planted faults |
| signoff/ | sign-off configurations (suisigma.toml for the specification, int1.toml, comparator.toml and dac.toml for the drawn blocks), the copy of the locked limits, open items |
| doc/ | datasheet, design review and design notes |

The bitstream file has a header line `# suisigma bitstream fs=11264000 n=N`
followed by N lines of 0 or 1. A file with more or fewer bits than n, or with
any other character, is refused.

## Run time

A clean-clone run of `.ci/run` at commit 9c4d893, with an empty HOME and
under `taskset -c 0,1`, took 5181 s (86 minutes) and ended in SIGNOFF PASS
for int1, comparator, dac and suisigma. Its spec check took 4666 s and the
three planted faults 298 s, and every row read as in the results table.
The modulator_tone run at tt takes about 29 minutes of one core and the
5120-clock tone at ff_hot about 15, and the overload benches (35 runs of
602 clocks) take most of the rest
(doc/design_notes.rst, "CI time on two cores").

## Open items

`signoff/pending`, which CI prints, lists every row not yet met with its
reason, and it is empty: every row of the specification is met, and so are
both stretch rows. The second integrator is still a schematic typed out by
its script, and the modulator has no drawn top: cells/modulator.spice joins
the four cells with estimated routing loads.
