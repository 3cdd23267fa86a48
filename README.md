# suisigma

suisigma is the front half of the audio ADC of a codec chip on SKY130. It is a
fully differential, 1-bit, second-order continuous-time delta-sigma modulator
clocked at 11.264 MHz, with a 22 kHz signal band (OSR 256). Both integrators
are active-RC on Nauta's inverter-only transconductor. A StrongARM comparator
with an SR latch and a retiming latch drives a resistor-switched feedback DAC.
A sinc3 decimate-by-64 filter and a real-number SystemVerilog model complete
the IP; both are still to be built (see Open items).

```
         R1         C1               R2         C2
 inp ──/\/\──┬──────||─────┐  x1 ──/\/\──┬──────||─────┐  x2
 inn ──/\/\──┤ OTA1 (Nauta)├────────────┤ OTA2 (Nauta)├──── StrongARM ─ SR ─ retime ─┬─ bit
            Rd1            │           Rd2            │         clk ↑         clk ↓  │
             └──── d1 ◄────┴───────────  └──── d2 ◄───┴──────────────── dac ◄──────┘
                                                                  (vrefn 0.45 V, vrefp 1.35 V)
```

## Loop

The loop is the pulse-invariant equivalent of NTF = (1 - z^-1)^2 for an NRZ
DAC that switches half a clock after each decision. With u the differential
input and v = +1 while bit is high, in units of the 0.9 V differential full
scale:

    x1 = -(w1/s) (u - v)
    x2 = -(w2/s) (x1 + c v)
    bit = 1 while x2 > 0 at the rising clock edge

Both integrators invert, so the second DAC path has the opposite sign to the
first at the integrators' dacp/dacn ports. The half-clock delay comes from the
retiming latch, which holds the DAC still while the comparator decides, so the
DAC edges do not move with the decision time. That delay sets c = 2.5 w1 T
(c = 1.5 w1 T would hold for a DAC without delay). Because the comparator
takes only the sign of x2, the second integrator's scale is free, and only
the ratio c / (w1 T) fixes the noise transfer function.

w1 T is 0.1, half the first cut's value. At 0.2 the first integrator swung
0.6 V differential, its summing node moved by up to 70 mV, and the Nauta
OTA's nonlinearity over that range put a third harmonic at -54 dBc into the
band: 53.4 dB SNDR in a 4096-clock run of the ``modulator_tone`` bench at tt
(schematic, first OTA sizing, reltol 1e-4).

| item | value | set by |
|---|---|---|
| w1 T | 0.10 | R1 = Rd1 = 400 kohm, C1 = 2.2 pF |
| c | 0.25 | R2 = 400 kohm, Rd2 = 1.6 Mohm |
| w2 T | 0.37 | C2 = 0.6 pF |
| full scale | 0.9 V peak differential | DAC legs at 0.45 V and 1.35 V, Rd1 = R1 |
| input common mode | 0.9 V (vcmi) | the bench |

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | in | differential input around vcmi = 0.9 V, 0.9 V peak differential full scale |
| clk | in | 11.264 MHz, 50 % duty; the comparator decides at the rising edge, the DAC moves after the falling edge |
| vrefp, vrefn | in | DAC references, 1.35 V and 0.45 V |
| bit, bitb | out | bitstream, full swing on vdd, stable around each rising clock edge |
| vdd, vss | supply | 1.71 to 1.89 V, 0 to 85 C |

## Results

Figures from a whole `signoff run signoff/suisigma.toml` on the schematic
netlists (junction areas and estimated wire loads, no layout extracted), at
the five corners tt (1.8 V, 27 C), ss_cold (1.71 V, 0 C), ss_hot (1.71 V,
85 C), ff_cold (1.89 V, 0 C) and ff_hot (1.89 V, 85 C), unless a row names
fewer. Worst means the worst corner.

| row | limit | worst | at | view | bench |
|---|---|---|---|---|---|
| dc_mean_pos | <= 0.02 FS | 0.005 FS | ss_hot | schematic | modulator |
| dc_mean_neg | <= 0.02 FS | 0.01 FS | tt | schematic | modulator |
| int1_ota_cm | <= 80 mV | 78.5 mV | ss_cold | schematic | modulator |
| int2_ota_cm | <= 80 mV | 58.1 mV | ff_hot | schematic | modulator |
| idd | <= 1.4 mA | 0.795 mA | tt only | schematic | modulator |
| tone_sndr | >= 72 dB | 74.2 dB | tt only | schematic | modulator_tone |
| startup | <= 50 clocks | 35 clocks | ss_cold | schematic | startup |
| int1_ota_gain | >= 30 dB | 31.0 dB (45.4 best) | ff_hot | schematic | ota_gain |
| int2_ota_gain | >= 30 dB | 32.5 dB | ff_hot | schematic | ota_gain |
| ota_stability | >= 0 % | 0.108 % | ss_cold | schematic | ota_gain |
| int1_phase_margin | >= 60 deg | 88.3 deg | tt | schematic (loop-break view) | int1_loop |
| int2_phase_margin | >= 60 deg | 89.5 deg | tt | schematic (loop-break view) | int2_loop |
| int1_offset | <= 9 mV (3 sigma) | 45.5 mV, **not met** | tt, 30 samples | schematic | int1_offset |
| int1_offset_stretch | <= 5 mV (3 sigma) | 45.5 mV, not met | tt, 30 samples | schematic | int1_offset |
| sndr, sndr_stretch, model_mean_agreement | | not measured: no model yet | | | |
| decim_* | | not measured: no decimator yet | | | |

The project's own rows for the comparator and the DAC are met at every
corner: no wrong decision down to 1 mV, 1.36 ns from clock to SR latch at
1 mV (ss_cold), 1 ps spread of the retimed output over input amplitude, DAC
leg on-resistance 0.126 % of its resistor, leg skew 0.049 ns and level error
0.58 mV.

The spectrum of the tt tone run is in doc/spectrum_tt.png (made by
`make plots` from build/bitstream_tt.txt with suisigma/plot.py).

Each run of a bench takes, on one thread of the design machine: modulator
up to 72 s, modulator_tone 552 s (2^13 clocks after 512 of settling, about
16 clocks per second at reltol 1e-4), startup up to 12 s, comparator up to
28 s, dac 3 s, ota_gain, int1_loop and int2_loop 1 s, int1_offset 1 s per
sample. The whole `signoff run` took 554 s on 8 cores, because its runs go
in parallel and the tone run is the longest.

## Use

The project needs the sign-off command `signoff`, which is installed on the
design machines together with ngspice, xschem and the SKY130 PDK under
`$PDK_ROOT`. It judges every row of `signoff/suisigma.limits.toml` (a copy of
the locked limits). Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is on the list of open items in
`signoff/pending`.

On a fresh machine these two commands set up and run everything, in this
order, because the first installs the Python packages that the second uses:

    .ci/run       # installs what is missing, then runs `make check` (the tests and signoff run)
    make sim      # whole modulator on transistors at tt, writes build/bitstream_tt.txt

`make check` regenerates the netlists and compares them with the committed
ones, runs the pytest cases, then `signoff run signoff/suisigma.toml`, and
prints the open items.

| command | what it does |
|---|---|
| `make sim` | the modulator_tone bench at tt, the bitstream copied to build/bitstream_tt.txt and measured |
| `make corners` | `signoff run` on every corner (tt, ss_cold, ss_hot, ff_cold, ff_hot) and the 30-seed mismatch run |
| `make netlist` | xschem netlists of the leaf cells |
| `make sndr FILE=...` | mean and SNDR of a bitstream file |
| `make plots` | doc/spectrum_tt.png from build/bitstream_tt.txt |
| `make test` | the pytest cases of the measurement code |
| `make layout`, `make model`, `make decim` | not built yet: each exits with an error |

One bench at one corner runs with
`signoff sim signoff/suisigma.toml BENCH --corner tt`.

## Files

| path | contents |
|---|---|
| cells/*.py | leaf cells, each typing out its xschem schematic cells/*.sch; cells/nauta.py builds both integrators |
| cells/int1_open.*, cells/int2_open.* | the loop benches' views of the integrators, with the OTA outputs brought out as otap/otan |
| cells/*.spice | netlists generated by xschem from the schematics |
| cells/modulator.spice | the level above: the four leaves and their routing loads |
| benches/*.sp | ngspice testbenches, one for each group of rows |
| suisigma/ | measurement code: bitstream files, mean, SNDR, bench post-processing |
| tests/ | pytest cases; tests/cases holds the inputs written for them |
| signoff/ | sign-off configuration, the copy of the locked limits, open items |
| doc/ | datasheet, design review and design notes |

The bitstream file has a header line `# suisigma bitstream fs=11264000 n=N`
followed by N lines of 0 or 1. A file with more or fewer bits than n, or with
any other character, is refused.

## Open items

Every row not yet met and every part not yet built is listed with its reason
in `signoff/pending`, which CI prints. The first integrator's offset is
45.5 mV (3 sigma) against 9 mV: the load inverters' mismatch dominates, and
doc/design_notes.rst records the sizings tried. Not built yet: the layout of
the first integrator and its extracted rows, the real-number model and its
SNDR and agreement rows, the decimator and its rows, and the planted faults.
