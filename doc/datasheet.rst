suisigma datasheet
==================

suisigma is a fully differential, 1-bit, second-order continuous-time
delta-sigma modulator for the audio ADC of a codec chip on SKY130. It is
clocked at 11.264 MHz and converts a 22 kHz band (OSR 256). Both
integrators are active-RC on Nauta's inverter-only OTA, a StrongARM
comparator with an SR latch and a retiming latch takes the sign of the
second integrator, and a resistor-switched NRZ DAC feeds the bit back to
both integrators half a clock after each decision.

The first integrator is drawn (layout/int1.tcl), and every figure below
that involves it comes from its extracted netlist (capacitance only). The
second integrator, the comparator and the DAC are simulated as schematics
with junction areas and estimated wire loads. The figures come from
``signoff sim`` runs of each bench at each corner, which are the runs that
``signoff run signoff/suisigma.toml`` repeats in CI. Where a corner is not
named, the figure is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (vdd)
     - 1.71 to 1.89 V
   * - Temperature
     - 0 to 85 C
   * - Clock
     - 11.264 MHz, 50 % duty; decision at the rising edge, DAC update after
       the falling edge
   * - References (vrefp, vrefn)
     - 1.35 V and 0.45 V, from outside
   * - Input common mode (vcmi)
     - 0.9 V
   * - Full scale
     - 0.9 V peak differential

Performance
-----------

In the View column, "int1 extracted" means that the first integrator is
its extracted layout and the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Result
     - Condition
     - View
   * - SNDR, -6 dBFS tone at 4.1 kHz, 22 kHz band
     - at least 72 dB
     - 74.2 dB
     - tt, 2^13 clocks after 512, Hann window
     - int1 extracted
   * - DC mean error, +0.3 FS and -0.3 FS, 400 clocks
     - at most 0.02 FS
     - 0.01 FS
     - ff_hot and ss_hot
     - int1 extracted
   * - Supply current
     - at most 1.4 mA
     - 0.796 mA
     - tt; 0.444 mA at ss_cold, 1.23 mA at ff_hot
     - int1 extracted
   * - First integrator's supply current at rest
     - at most 550 uA (own budget)
     - 529.4 uA
     - tt
     - extracted
   * - Start-up after a 1 us supply ramp
     - at most 50 clocks
     - 35 clocks; 42 clocks on the worst of 30 mismatch samples
     - ss_cold
     - int1 extracted
   * - OTA1 loaded DC gain
     - at least 30 dB
     - 31.1 dB
     - ff_hot; 38.8 dB at tt
     - int1 extracted, loaded by the int2 schematic
   * - OTA2 loaded DC gain
     - at least 30 dB
     - 32.5 dB
     - ff_hot; 40.4 dB at tt
     - schematic
   * - OTA output common mode from VDD/2
     - at most 80 mV
     - 78.4 mV (OTA1), 58.0 mV (OTA2)
     - ss_cold and ff_hot
     - int1 extracted
   * - Integrator phase margin
     - at least 60 deg
     - 88.6 deg (int1), 89.5 deg (int2)
     - tt; unity gain at 38.4 MHz (int1) and 36 MHz (int2)
     - int1 extracted; int2 schematic
   * - Stability margin of the Nauta load
     - above 0 %
     - 0.097 % (OTA1)
     - ss_cold
     - extracted
   * - Offset at the input, 3 sigma
     - at most 9 mV
     - 31.4 mV, not met
     - tt, 30 mismatch samples
     - extracted
   * - First integrator's in-band noise at the input, .noise
     - at most 40 uV (own budget)
     - 170.6 uV at tt, 229.3 uV at ff_hot, not met
     - 20 Hz to 22 kHz
     - extracted
   * - Recovery from 100 clocks at 1.2 FS
     - at most 100 clocks (own budget)
     - 1 clock
     - ss_hot, 0 at the other corners; the first 400-clock mean after the
       step is within 0.02 FS, or nearly so
     - int1 extracted
   * - First integrator's area
     - at most 11000 um2 (own budget)
     - 10615 um2 (90.3 x 117.4 um)
     - drawn cell
     - layout

The spectrum of the tt tone run (``make sim``, first integrator extracted)
is shown in spectrum_tt.png.

.. image:: spectrum_tt.png

The in-band floor of that run lies near -85 dB per bin, well above the
shaped quantisation noise of an ideal loop. Devices are silent in a
transient run, so it holds the circuit's distortion and what remains of the
simulator's own error. Thermal and flicker noise are not in this figure;
they will enter through the model's SNDR rows.

First integrator layout
-----------------------

The first integrator is one drawn cell of 90.3 x 117.4 um, clean in
KLayout's and Magic's DRC and matched device for device by LVS. Its OTA
sits in two rows between the rails, with INV1/2 in ABBA rows on the
cell's axis and every load pmos pair interleaved about it. The 16 resistor
segments stand in a bank on the left, interdigitated so that R1 and Rd1 of
both halves share one centroid. The two C1 columns stand side by side
above the OTA. The plot below is made by ``make plots`` with
layout/plot.py from build/layout/int1.gds.

.. image:: int1_layout.png

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - inp, inn
     - metal 3, bottom edge
     - input resistors R1
   * - dacp, dacn
     - metal 3, bottom edge
     - DAC resistors Rd1
   * - outp, outn
     - metal 3, bottom plates of C1
     - integrator outputs
   * - otap, otan
     - metal 3, straps at the row ends
     - OTA outputs; the level above joins them to outp and outn
   * - vdd, vss
     - metal 1 rails
     - supply and substrate

Changes from the first-order design
-----------------------------------

suisigma starts from a first-order modulator in 0.18 um CMOS with a Nauta
OTA integrator, described in "Designing a Nauta OTA for the higher-order
delta-sigma modulation circuit", section 5.2, table 5.1.

.. list-table::
   :header-rows: 1

   * - Item
     - First-order design
     - suisigma
     - Reason
   * - Loop order
     - 1
     - 2, CIFB, NRZ DAC half a clock after the decision
     - the first-order loop's ideal SNR at OSR 256 is 69 dB, and 60.5 dB
       was measured; 72 dB needs a second-order loop
   * - Process
     - 0.18 um CMOS
     - SKY130, lvt devices, channels of 1 um and more
     - gain and matching at 1.71 V and 0 C
   * - Integrator R and C
     - 100 kohm, 8 pF
     - int1: 400 kohm, 2.2 pF; int2: 400 kohm and 1.6 Mohm, 0.6 pF
     - w1 T = 0.1 keeps the first integrator's swing, and the Nauta OTA's
       nonlinearity over it, small; c = 0.25 = 2.5 w1 T, whose noise
       transfer function the README states
   * - Input range
     - 0.6 to 1.2 V
     - 0.9 V +- 0.45 V on each input (0.9 V peak differential)
     - set by the DAC references
   * - References
     - 1.35 V and 0.45 V
     - 1.35 V and 0.45 V
     - unchanged
   * - Supply
     - 1.8 V
     - 1.71 to 1.89 V
     - the codec's supply range
   * - Clock and band
     - 11.26 MHz, 22 kHz
     - 11.264 MHz, 22 kHz
     - unchanged
   * - SNR
     - 69 dB ideal, 60.5 dB measured
     - 74.2 dB SNDR at tt, first integrator extracted
     - see above
   * - Quantiser
     - comparator driving the DAC
     - StrongARM, SR latch and retiming latch
     - the DAC edges must not move with the decision time

The first OTA is not chopped. A chopper at fs/2 around it took the offset
to 0.36 mV, but the chop edges left the integrator an effective DC gain of
18 to 20 dB and the tone's SNDR at 70.2 dB at best, so the landed OTA was
kept (doc/design_notes.rst).

Not yet built
-------------

The real-number SystemVerilog model, the sinc3 decimator and the planted
faults of the model and the logic are not built yet, and the offset and
noise rows are not met. The list of open items is signoff/pending.
