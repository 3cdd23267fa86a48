suisigma datasheet
==================

suisigma is a fully differential, 1-bit, second-order continuous-time
delta-sigma modulator for the audio ADC of a codec chip on SKY130. It is
clocked at 11.264 MHz and converts a 22 kHz band (OSR 256). Both
integrators are active-RC on Nauta's inverter-only OTA. A StrongARM
comparator with an SR latch and a retiming latch takes the sign of the
second integrator, and a resistor-switched NRZ DAC feeds the bit back to
both integrators half a clock after each decision. The input also reaches
the second integrator, reversed, so neither integrator carries the signal.
A sinc3 decimate-by-64
filter (``sinc3_decim``) turns the bitstream into 20-bit words at 176 kHz,
and a real-number SystemVerilog model (``suisigma_model``) carries each
corner's block parameters into long runs.

The first integrator, the comparator and the DAC are drawn
(layout/int1.tcl, layout/comparator.tcl, layout/dac.tcl), and every bench
that holds one of them simulates its extracted netlist (capacitance only).
The second integrator is a schematic with junction areas and estimated
wire loads. Each figure below names its bench and view. Unless another
run is named, the figures come from the spec check of ``.ci/run`` at
commit 9c4d893 (``signoff run signoff/suisigma.toml``), in which all 32
items passed, and CI repeats that run. Where a corner is not named, the
figure is the worst of tt, ss_cold, ss_hot, ff_cold and ff_hot. With each
corner's block parameters, each OTA's static transfer over its swing and
the first integrator's noise estimate, the model gives 80.98 to 82.18 dB
SNDR at -6 dBFS. On transistors the -6 dBFS tone reads 85.98 dB at tt and
82.33 dB at ff_hot.

Loop
----

With u the differential input and v = +1 while the bit is high, both in
units of the 0.9 V differential full scale, the loop is

::

   x1 = -(w1/s) (u - v)
   x2 = -(w2/s) (x1 + c (v - u))
   bit = 1 while x2 > 0 at the rising clock edge

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Set by
   * - w1 T
     - 0.10 (0.094 from the model bench at tt, extracted)
     - R1 = Rd1 = 120 kohm, C1 = 7.33 pF
   * - c
     - 0.28 (0.282 from the model bench at tt)
     - R2 = 400 kohm, Rd2 = 1.43 Mohm
   * - forward weight
     - c, reversed (0.282 from the model bench at tt)
     - Rf = Rd2 = 1.43 Mohm from each input to the opposite summing node
       of int2
   * - w2 T
     - 0.185 (0.185 from the model bench at tt)
     - C2 = 1.2 pF
   * - DAC
     - NRZ, switched half a clock after the decision
     - retiming latch on the falling edge

Because the DAC is delayed by half a clock, no value of c gives the noise
transfer function (1 - z^-1)^2. Its zeros stay at DC, so the in-band
shaping is of second order, and the ratio c / (w1 T) places its poles.

The forward input makes both integrators carry only the loop's error, not
the signal, which keeps both OTAs in their linear range at ff_hot, and it
leaves the noise transfer function unchanged.

The DAC weight c is a ratio of resistors and holds over the corners, but
w1 T follows the product R1 C1 and reads 0.074 (ss_hot) to 0.121
(ff_cold) in the model bench, so the NTF moves with the corner. The model was run with each
corner's parameters at c = 0.25, 0.28, 0.30 and 0.32. With the noise
estimate, 0.28 gave the best worst corner. Noiseless, 0.28 to 0.32 lay
within the scatter between runs, and 0.25 was clearly worse at the fast
corners. Rd2 is therefore 1.43 Mohm, where c = 0.25 had 1.6 Mohm.

Integrators
-----------

Both integrators are active-RC around a Nauta OTA of six inverters: INV1/2
take the summing nodes, INV4/5 are diode-connected loads and INV3/6, made
wider than INV4/5 by the boost, cross-couple the outputs. Each device of
the first OTA is split into fingers of equal width, as drawn.

.. list-table::
   :header-rows: 1

   * - Device (W/L in um)
     - First OTA
     - Second OTA
   * - INV1/2 nmos
     - nfet_01v8, 2 x 14.43/7.4
     - nfet_01v8_lvt, 1.3/1
   * - INV1/2 pmos
     - pfet_01v8_lvt, 4 x 12.87/4
     - pfet_01v8_lvt, 13.13/2.5
   * - INV4/5 nmos
     - nfet_01v8, 4 x 15.42/9.5
     - nfet_01v8_lvt, 2.444/1
   * - INV4/5 pmos
     - pfet_01v8_lvt, 4 x 27.72/5.1
     - pfet_01v8_lvt, 22.485/2.25
   * - INV3/6 nmos
     - nfet_01v8, 4 x 15.5/9.5
     - nfet_01v8_lvt, 2.496/1
   * - INV3/6 pmos
     - pfet_01v8_lvt, 4 x 27.86/5.1
     - pfet_01v8_lvt, 22.963/2.25
   * - Common-mode gain r = gm1 / (gm3 + gm4)
     - 0.30
     - 0.26
   * - Boost of INV3/6 over INV4/5
     - 0.5 %
     - 2.1 %
   * - R, C
     - 120 kohm (R1, Rd1) in four res_high_po of 0.35 x 29.86 each,
       7.33 pF in eight cap_mim_m3_1 of 21.3 x 21.3
     - 400 kohm (R2), 1.43 Mohm (Rd2 and Rf), 1.2 pF

The specification names lvt devices for the OTAs. The second OTA has
them, but the first OTA's nmos are nfet_01v8. In this loop the output
common mode of a Nauta OTA is

::

   Vcm - VDD/2 = dL + r (d1 + VDD/2 - 0.9 V)

with dL and d1 the trip points of the loads and of INV1/2 measured from
VDD/2, and 0.9 V the summing nodes' common mode. The common-mode row
(80 mV) bounds r from above, and the gain row (30 dB) bounds it from
below, because the gain is about r divided by the stability margin, which
must stay positive at ss_cold. The trip point of a self-biased inverter
moves by +-62 to 67 mV between ss_cold and ff_hot with lvt nmos 3 to 8 um
long and lvt pmos 1 to 3 um long, and by +-42 to 48 mV with nfet_01v8 nmos
at the same lengths (doc/trip_drift.csv, operating points at the five
corners, made by ``make drift``).

Two lvt sizings of the first OTA with 6 um nmos were run on the schematic
at the five corners (``ota_gain``, ``modulator``, ``int1_noise``). With
0.5 um pmos and r = 0.2 the gain at ff_hot was 15.1 dB at a boost of 2 %
and 19.9 dB at 5 %, and a boost of 6 % latched the OTA at ss_cold. With
2 um pmos the gain held 30.4 dB at r = 0.16, but the common mode read
85.8 mV at ff_hot, and at r = 0.125 it still read 81.5 mV. Every lvt
sizing gave 63 to 103 uV of in-band noise. The design notes give the
figures at each corner. With nfet_01v8 nmos every row is met (see
Performance).

The lengths are set by the noise and the offset. The kit's vth0 mismatch
slopes, read from continuous/models_global.spice of the combined library
that the benches use, are 5.46 mV um for nfet_01v8_lvt, 3.36 for
nfet_01v8 and 10.89 for pfet_01v8_lvt, so the lvt pmos carry much of the
offset unless they are long. In the first OTA the INV1/2 nmos are 7.4 um
long and the load nmos 9.5 um, the INV1/2 pmos 4 um and the load pmos
5.1 um.

At -6 dBFS the signal is 318 mV rms, so 80 dB of SNDR allows 31.8 uV of
noise in the band, and the int1_noise_in_band row gives the first
integrator 26 uV of it. With R1 = Rd1 = 400 kohm and C1 = 2.2 pF the
first integrator gave 34 to 39 uV over the corners, which held the model
to 77.7 dB (model bench at commit dc73dc1, drawn blocks extracted). The
resistance came down first. The resistors' noise at the input goes as
sqrt(R), while the OTA's stays, because its noise gain 1 + R1/Rd1 is
still 2, and C1 grew to keep w1 T at 0.1. The gate area then went where
the flicker noise is: the load nmos have 2.5 times and the INV1/2 nmos
1.5 times the area of the earlier sizing.

In-band noise at the input of the first integrator (``int1_noise``,
20 Hz to 22 kHz, extracted), in uV rms, with the share of each part:

.. list-table::
   :header-rows: 1

   * - Corner
     - Total
     - Resistors
     - OTA
     - INV1/2 nmos
     - INV1/2 pmos
     - Load nmos
     - Load pmos
   * - tt
     - 23.43
     - 13.372
     - 18.905
     - 10.341
     - 2.861
     - 14.935
     - 4.385
   * - ss_cold
     - 22.45
     - 13.303
     - 17.675
     - 9.588
     - 2.757
     - 13.951
     - 4.272
   * - ss_hot
     - 25.24
     - 15.578
     - 19.472
     - 10.461
     - 3.252
     - 15.289
     - 5.040
   * - ff_cold
     - 22.43
     - 11.907
     - 18.755
     - 10.356
     - 2.631
     - 14.884
     - 4.006
   * - ff_hot
     - 24.56
     - 13.944
     - 20.111
     - 10.942
     - 3.119
     - 15.882
     - 4.769

The parts add in power. Their sum comes within 1.5 % of the total, which
ngspice integrates over a sweep of its own. The OTA gives 61 to 71 % of
the noise power, and within the OTA the load nmos give about 62 % and the
INV1/2 nmos about 30 %.

The int1_offset row reads 4.20 mV (3 sigma of 30 samples at tt,
extracted). The table by device in the design notes ("Offset by device")
gives 4.12 mV at tt on the schematic, with 56 % of the variance in the
load pmos and 27 % in the INV1/2 pmos. In the first cut of this sizing
the load pmos were 4.4 um long and carried 63 % of it, so they were
lengthened to 5.1 um at the same W/L, which gives them 1.34 times the
gate area. Their widths centre the output common mode between ss_cold and
ff_hot (72.49 and 72.54 mV from VDD/2 in the ``modulator`` bench, drawn
extracted).

Ports
-----

Modulator (cells/modulator.spice):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - differential input around vcmi = 0.9 V, 0.9 V peak differential full scale
   * - clk
     - in
     - 11.264 MHz, 50 % duty; the comparator decides at the rising edge and the DAC moves after the falling edge
   * - vrefp, vrefn
     - in
     - DAC references, 1.35 V and 0.45 V
   * - bit, bitb
     - out
     - bitstream on vdd, stable around each rising clock edge
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V

Decimator (rtl/sinc3_decim.sv):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - the modulator's clock
   * - rst_n
     - in
     - synchronous reset, active low
   * - bit_in
     - in
     - the modulator's bit, sampled at the rising edge; 1 counts as +1 and 0 as -1
   * - dout[19:0]
     - out
     - signed word, +262144 for all ones and -262144 for all zeros once the window is full; holds between strobes
   * - dout_valid
     - out
     - high for one clock after each new word

After any rising edge with rst_n low, dout and dout_valid are 0. Counting
the first edge with rst_n high as edge 0, dout_valid is high after the
edges 63 + 64k. Word k is the sum of h[j] x[60 + 64k - j] over j = 0 to
189, where h is the impulse response of (1 - z^-64)^3 / (1 - z^-1)^3 and
x[i] is the bit sampled at edge i (0 before reset). The newest bit in a
word was sampled 3 clocks before the edge that loads dout, words 0 to 2
cover part of a window, and the group delay is 97.5 clocks (8.66 us).

Model (model/suisigma_model.sv), ports clk, rst_n, inp and inn (real, in
volts) and bit_out, which moves T_RETIME after each falling edge.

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
     - 11.264 MHz, 50 % duty
   * - References (vrefp, vrefn)
     - 1.35 V and 0.45 V, from outside
   * - Input common mode (vcmi)
     - 0.9 V
   * - Full scale
     - 0.9 V peak differential

Performance
-----------

Every row of the specification, as the spec check judges it. "drawn
extracted" means that the first integrator, the comparator and the DAC
are their extracted layouts and the second integrator is a schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Corner
     - View
     - Bench
   * - sndr (-6 dBFS, 22 kHz)
     - at least 72 dB
     - 80.98 dB, 8.98 dB margin; 81.95 dB at tt, 81.25 dB at ff_hot
     - ss_hot
     - model with each OTA's static transfer, drawn extracted
     - model
   * - sndr_stretch
     - at least 80 dB
     - 80.98 dB, 0.98 dB margin (stretch)
     - ss_hot
     - model with each OTA's static transfer, drawn extracted
     - model
   * - model_mean_agreement
     - at most 0.015 FS
     - 0.005 FS, 0.01 FS margin
     - tt, ss_cold, ss_hot and ff_cold
     - model and drawn extracted
     - model
   * - tone_sndr (-6 dBFS near 4 kHz)
     - at least 72 dB
     - 85.98 dB, 13.98 dB margin
     - tt only
     - drawn extracted
     - modulator_tone
   * - tone_sndr_ff_hot, own row (-6 dBFS at 6.6 kHz, 5120 clocks)
     - at least 72 dB
     - 82.33 dB, 10.33 dB margin; third harmonic at -86.3 dBc; the
       model's sndr at ff_hot is 81.25 dB
     - ff_hot only
     - drawn extracted
     - modulator_tone_short
   * - dc_mean_pos, dc_mean_neg
     - at most 0.02 FS
     - 0.005 FS in both rows, 0.015 FS margin
     - ss_cold and ff_hot (dc_mean_pos); ss_cold and ff_cold (dc_mean_neg)
     - drawn extracted
     - modulator
   * - int1_ota_cm
     - at most 80 mV from VDD/2
     - 72.44 mV, 7.56 mV margin; 72.27 mV at ff_hot
     - ss_cold
     - drawn extracted
     - modulator
   * - int2_ota_cm
     - at most 80 mV from VDD/2
     - 61.73 mV, 18.27 mV margin
     - ff_hot
     - drawn extracted
     - modulator
   * - idd
     - at most 1.4 mA
     - 0.798 mA, 0.602 mA margin
     - tt only
     - drawn extracted
     - modulator
   * - startup
     - at most 50 clocks
     - 20 clocks, 30 clocks margin
     - ss_cold
     - drawn extracted
     - startup
   * - int1_ota_gain
     - at least 30 dB
     - 38.74 dB, 8.74 dB margin
     - ff_hot
     - int1 and comparator extracted, int1 loaded by the int2 schematic
     - ota_gain
   * - int2_ota_gain
     - at least 30 dB
     - 32.45 dB, 2.45 dB margin
     - ff_hot
     - int2 schematic
     - ota_gain
   * - int1_phase_margin
     - at least 60 deg
     - 92.77 deg, 32.77 deg margin
     - ff_cold
     - int1 and comparator extracted
     - int1_loop
   * - int2_phase_margin
     - at least 60 deg
     - 89.09 deg, 29.09 deg margin
     - ff_cold
     - int2 schematic, comparator extracted
     - int2_loop
   * - ota_stability
     - above 0 %
     - 0.108 % (OTA2); OTA1 0.119 %
     - ss_cold
     - int1 and comparator extracted
     - ota_gain
   * - int1_offset (3 sigma, 30 samples)
     - at most 9 mV
     - 4.20 mV, 4.80 mV margin (bounds -3.88 and +4.20 mV)
     - tt
     - extracted
     - int1_offset
   * - int1_offset_stretch
     - at most 5 mV
     - 4.20 mV, 0.80 mV margin (stretch)
     - tt
     - extracted
     - int1_offset
   * - decim_failures
     - 0
     - 0
     - once
     - RTL, Icarus
     - decim_sim
   * - decim_checked
     - at least 1000 words
     - 1093 words
     - once
     - RTL, Icarus
     - decim_sim
   * - decim_setup_slack
     - at least 0 ns
     - 24.595 ns
     - ss_100C_1v60
     - routed, sky130hd
     - decim_flow
   * - decim_hold_slack
     - at least 0 ns
     - 0.211 ns
     - ff_n40C_1v95
     - routed, sky130hd
     - decim_flow
   * - decim_drc
     - 0
     - 0
     - once
     - routed GDS, KLayout
     - decim_flow

The project's own rows come from the same run, except the area rows and
int1_supply, which come from each block's own configuration
(signoff/comparator.toml, signoff/dac.toml and signoff/int1.toml):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Corner
     - View
     - Bench
   * - int1_noise_in_band (.noise, 20 Hz to 22 kHz)
     - at most 26 uV
     - 25.24 uV, 0.76 uV margin; 23.43 uV at tt
     - ss_hot
     - extracted
     - int1_noise
   * - overload_recovery
     - at most 100 clocks
     - 7 clocks (0 to 7)
     - ss_hot
     - drawn extracted
     - overload
   * - overload_recovery_mismatch
     - at most 100 clocks, every sample
     - 10 clocks (2 to 10)
     - ss_cold, 30 samples
     - drawn extracted
     - overload
   * - startup_mismatch
     - at most 50 clocks, every sample
     - 20 clocks (19 to 20)
     - ss_cold, 30 samples
     - drawn extracted
     - startup
   * - comparator_errors, comparator_measures
     - none
     - no wrong decision and no missed measure
     - every corner
     - extracted
     - comparator
   * - comparator_delay_1mv
     - at most 9 ns
     - 2.23 ns, 6.77 ns margin
     - ss_cold
     - extracted
     - comparator
   * - comparator_retime_spread
     - at most 0.05 ns
     - 0.012 ns, 0.038 ns margin
     - ss_cold
     - extracted
     - comparator
   * - comparator_area (signoff/comparator.toml)
     - at most 650 um2
     - 637 um2, 13 um2 margin
     -
     - layout
     -
   * - dac_ron (share of the resistor a leg drives)
     - at most 0.5 %
     - 0.293 %, 0.207 % margin
     - ss_cold
     - extracted
     - dac
   * - dac_skew
     - at most 0.3 ns
     - 0.047 ns, 0.253 ns margin
     - ss_hot
     - extracted
     - dac
   * - dac_levels
     - at most 5 mV
     - 1.35 mV, 3.65 mV margin
     - ss_cold
     - extracted
     - dac
   * - dac_area (signoff/dac.toml)
     - at most 650 um2
     - 639 um2, 11 um2 margin
     -
     - layout
     -
   * - int1_supply (signoff/int1.toml)
     - at most 550 uA
     - 534.8 uA, 15.2 uA margin
     - tt only
     - extracted
     - int1_offset
   * - int1_area (signoff/int1.toml)
     - at most 11000 um2
     - 10643.9 um2, 356.1 um2 margin
     -
     - layout
     -

The SNDR is set mostly by the first integrator's noise at every corner.
Its 25.24 uV at ss_hot alone would set 82.0 dB at -6 dBFS. Without its
noise the model gives 85.60 to 91.84 dB over the corners, which is the
loop's own quantisation noise and the OTAs' distortion with each corner's
gains, static transfers, poles, zeros and coefficients. On transistors,
where devices are silent, the -6 dBFS tone reads 85.98 dB at tt and
82.33 dB at ff_hot.

Model
-----

``suisigma_model`` integrates the loop equations with a fourth-order
Runge-Kutta step of at most 8 ns (MAX_STEP), split at each DAC edge. The
step is also held below 2 over the decay rate of the fastest integrator
node, inside the Runge-Kutta stability limit of 2.8; at every corner of the
model bench that leaves it at 8 ns. Voltages are differential. Each integrator obeys

::

   d(vsum - x)/dt + cp dvsum/dt = g (u - vsum) + gd (vdac - vsum) + gf (uf - vsum)
   co dx/dt + wz (vsum + hold(x)) = d(vsum - x)/dt

with every capacitance as a share of C. The first line is the summing
node, and gf (zero in the first integrator) takes the second integrator's
forward input uf, the modulator's input reversed. The second line is the
OTA's output node: a transconductance gm = wz C, the node's own
capacitance co C, and the current of C, which carries the summing node's
swing onto the output. hold(x) is the summing-node voltage, sign reversed,
that holds the output at x in the steady state:

::

   hold(x) = x/a0 + h2 x^2 + h3 x^3 + ... + h7 x^7,   |x| <= xfit

and beyond xfit it runs straight on with the slope at xfit. For small
signals the OTA's gain is then

::

   -x/vsum = a0 (1 - s/wz) / (1 + s/wp),   wp = wz / (a0 (1 + co))

with the zero wz = gm/C in the right half-plane.

The comparator decides on the sign of x2 at each rising edge, with a
decision time ``td = TD0 + TAU ln(1 V / |x2|)``. A decision not reached within
half a clock is lost, and the latch holds. The DAC takes the decision
T_RETIME after the falling edge, at the levels VD1_HIGH/LOW and
VD2_HIGH/LOW. The input-referred noise of the first integrator is added at
its input as a line at every multiple of fs/2^16 up to 22 kHz, of equal
power and seeded random phase, so that a 2^16-clock record holds exactly
the in-band level that .noise gives. ngspice's devices are silent in
transient and it has no periodic noise analysis, so this noise is an
estimate from .noise, and the bench says so.

The ``model`` bench runs at each corner. It lists int1, int2, the
comparator and the DAC in ``cell``, writes its own decks around
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (benches/model), and runs them in its
run folder:

.. list-table::
   :header-rows: 1

   * - Run
     - Gives
   * - integrators.sp (op, and AC at 1 Hz, 22 kHz, 100 kHz, 500 kHz, 2 MHz, fs/2 and fs)
     - g, gd, gf and cp by least squares on the capacitor current up to
       500 kHz; the OTA's gain -x/vsum at 1 Hz; wp and wz by least
       squares on its gain at the other six frequencies, which it must meet
       within 10 %; the offsets from the summing nodes; the DAC levels with
       the bit forced
   * - swing.sp (dc sweep of both integrators' summing nodes, -30 to +30 mV
       in steps of 0.1 mV)
     - a0, h2 to h7 and xfit: the summing-node voltage that holds each
       OTA's output, less the offset, fitted up to 95 % of the smaller
       swing the OTA reaches (at most 0.45 V) within 20 uV; a0 must lie
       within 25 % of the gain at 1 Hz, and wp moves with it so that the
       gain-bandwidth stays
   * - comparator.sp (8 decisions, 100 mV to 1 mV)
     - TD0 and TAU by least squares; T_RETIME, the DAC edge after the
       falling clock
   * - noise.sp (.noise of int1, 20 Hz to 22 kHz)
     - the input-referred noise
   * - benches/modulator.sp (transistors, +0.3 and -0.3 FS)
     - the 400-clock means after 50 clocks from reset
   * - the model at +0.3 and -0.3 FS, noiseless, from the same reset
     - mean_agree, the larger difference
   * - the model, tone at bin 6 (1031 Hz), -6 dBFS, 2^16 clocks after 4096
     - sndr_db (Blackman-Harris, 22 kHz) with the noise, and
       sndr_noiseless_db

In the integrator runs and the sweep, 400 kohm from each int2 output back
to its summing node holds that node at a virtual ground, as the running
loop does in the band. R2 then loads OTA1 as in the modulator, and OTA1's
gain is flat to past the band. The integrator runs close each integrator
at DC through an inductor from its output to its summing node, which lifts
the summing nodes to the OTA's output common mode, while in the running
loop and in the sweep they sit at vcmi. The model therefore takes a0 from
the sweep: OTA1 reads 36.06 dB at ff_hot in the sweep against
37.11 dB in the runs at 1 Hz. The ``ota_gain`` bench closes int2 at DC
with an inductor instead, so R2 is partly bootstrapped there and OTA1
reads higher (43.47 dB against 40.79 dB at tt, 38.74 dB
against 36.06 dB at ff_hot).

Block parameters from the model bench in the same spec check (int1, the
comparator and the DAC extracted, int2 a schematic). Each OTA is given by
its gain a0 at zero swing, its static gain at 0.3 V of differential swing,
its gain-bandwidth a0 wp and its zero wz.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1 gain, at 0.3 V, GBW, zero
     - OTA2 gain, at 0.3 V, GBW, zero
     - w1 T
     - w2 T
     - c
     - noise
     - TD0, TAU
     - DAC edge
     - sndr
     - noiseless
   * - tt
     - 40.79 dB, 38.82 dB, 4.58 MHz, 11.69 MHz
     - 40.38 dB, 35.38 dB, 20.89 MHz, 30.61 MHz
     - 0.09365
     - 0.185
     - 0.2816
     - 23.43 uV
     - 1.06, 0.063 ns
     - 0.84 ns
     - 81.95 dB
     - 90.84 dB
   * - ss_cold
     - 41.35 dB, 39.83 dB, 3.49 MHz, 8.21 MHz
     - 46.71 dB, 39.25 dB, 15.09 MHz, 20.97 MHz
     - 0.07696
     - 0.151
     - 0.2816
     - 22.45 uV
     - 1.41, 0.115 ns
     - 1.11 ns
     - 82.03 dB
     - 91.84 dB
   * - ss_hot
     - 40.02 dB, 37.57 dB, 3.41 MHz, 8.09 MHz
     - 40.13 dB, 34.09 dB, 14.52 MHz, 20.36 MHz
     - 0.07358
     - 0.145
     - 0.2815
     - 25.24 uV
     - 1.47, 0.094 ns
     - 1.05 ns
     - 80.98 dB
     - 90.39 dB
   * - ff_cold
     - 40.66 dB, 38.62 dB, 6.09 MHz, 16.81 MHz
     - 38.64 dB, 34.47 dB, 29.42 MHz, 45.15 MHz
     - 0.12106
     - 0.241
     - 0.2817
     - 22.43 uV
     - 0.80, 0.044 ns
     - 0.69 ns
     - 82.18 dB
     - 89.12 dB
   * - ff_hot
     - 36.06 dB, 32.38 dB, 5.25 MHz, 14.46 MHz
     - 31.80 dB, 26.96 dB, 25.24 MHz, 38.73 MHz
     - 0.11575
     - 0.231
     - 0.2816
     - 24.56 uV
     - 0.83, 0.047 ns
     - 0.68 ns
     - 81.25 dB
     - 85.60 dB

Noiseless, the model reads 85.60 dB at ff_hot, where both OTAs have their
least gain and lose the most with swing, and 89.12 to 91.84 dB at the
other corners.

The plots below come from the model at tt. The spectrum is the tone run
of ``make model`` (doc/model_spectrum_tt.png, made by ``make plots`` with
suisigma/plot.py), and the SNDR against input level is ``make sweep``
(doc/sndr_vs_level.png, made by suisigma/sweep.py from the parameters
that ``make model`` leaves). The sweep runs the model from -100 to
-1 dBFS with and without the noise estimate, and its points are in
doc/sndr_vs_level.csv. With the tt parameters of ``make model`` at
commit 1895cdf (drawn blocks extracted) and the noise, the SNDR crosses
0 dB near -87.5 dBFS and peaks at 84.7 dB at -3 dBFS, and at -1 dBFS it
falls to 73.2 dB.

.. image:: model_spectrum_tt.png

.. image:: sndr_vs_level.png

The model holds each OTA's static transfer over its swing, from the swing
sweep (swing.sp). It does not hold the comparator's offset or the
distributed capacitance of the poly resistors.
That capacitance shows at fs in the DAC path into int2, where the fitted
integrator misses the measured response. The model takes one DAC edge
time for both legs and both directions, so unequal edges are not in it.
In a trial outside CI with one leg driver's nmos at L = 20 um, the DAC
edges came up to 9.3 ns after the falling clock and the transistors'
means moved 0.01 FS further than the model's. The 400-clock means still
agree within 0.01 FS at every corner, two counts in 400.

Decimator
---------

``sinc3_decim`` maps the bit to +1 or -1, accumulates it in three 20-bit
wrapping integrators at fs, and strobes three combs of differential delay
1 every 64 clocks. Wrap-around is exact because every result of the combs
fits in 20 signed bits.

The testbench (tb/sinc3_decim_tb.sv) drives ``suisigma_model`` at its
nominal parameters with a 1 kHz tone at -6 dBFS and feeds its bit to the
decimator. An independent reference in the testbench convolves the bits
with the 190 taps of the sinc3 response and checks every word, the strobe's
timing and that dout holds between strobes. Any X or Z on an output after
reset counts as a failure. rst_n is asserted again for 5 clocks after
clock 30015, the outputs must read 0 and the reference restarts. The
testbench stops with an error if the words do not swing to between 0.4
and 0.6 of full scale, so a dead bitstream never passes. ``decim_sim``
runs it with Icarus and prints the failures and the words checked.

``decim_flow`` runs the stock OpenROAD flow on sky130hd (flow/config.mk):
88.78 ns clock, derate 0.95 early and 1.05 late, CORNERS = slow fast with
ss_100C_1v60 and ff_n40C_1v95 repaired together, and a hold margin of
0.1 ns. The SDC is read again after the clock tree, so the port delays
follow its latency. bit_in arrives between 0.5 T and 0.6 T, after the
falling edge. Slack is read after routing, one Liberty corner loaded at a
time with the flow's RC, and DRC is the flow's KLayout step. The block has
958 cells. The worst setup path is bit_in into the first integrator's
carry chain.

First integrator layout
-----------------------

The first integrator is one drawn cell of 108.1 x 98.5 um (10644 um2),
clean in KLayout's and Magic's DRC and matched device for device by LVS.
The 16 resistor segments lie along x in a bank at the bottom left,
interdigitated so that R1 and Rd1 of both halves share one centroid. The
INV1/2 nmos over the bottom vss rail and the INV1/2 pmos under the vdd rail
stand to the right of the bank. Above them, across the whole cell, stand
the load pmos on the vdd rail and the INV3/6 and INV4/5 nmos on either
side of a second vss rail at the top. The load pmos row holds 18 fingers
of 5.1 um length at 6.0 um pitch, dummies included, and sets the cell's
width. INV1/2 are common-centroid (ABBA in the nmos row, ABBAABBA in the
pmos row), every load pair is interleaved about the cell's axis, and each
row ends in a dummy tied to its rail. The
eight C1 units of each side stand in two columns over the whole cell, the
n columns the mirror image of the p columns, with only local interconnect
and metal 1 and 2 under the MIM units. The plot is made by ``make plots``
with layout/plot.py from build/layout/int1.gds.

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
     - metal 3, straps on the axis between the C1 columns
     - OTA outputs; the level above joins them to outp and outn
   * - vdd, vss
     - metal 1 rails
     - supply and substrate

The loop gain and phase of the first integrator at tt, extracted, broken
at otap/otan (``int1_loop`` bench, plotted by ``make plots`` with
suisigma/loop_gain.py), cross unity at 4.71 MHz with 92.86 degrees of
margin in the spec check.

.. image:: int1_loop_gain.png

The offsets of the 30 mismatch samples at tt (``int1_offset`` bench,
extracted, ``signoff sim`` at commit 7f75132, plotted by
suisigma/offset_histogram.py) have a mean of +0.16 mV and a sigma of
1.35 mV, so 3 sigma about the mean reaches -3.88 and +4.20 mV. The row
reads the upper bound, 4.20 mV, against 4.26 mV on the schematic.

.. image:: int1_offset_histogram.png

The spectrum of the transistor tone run at tt (``make sim`` on the circuit
of commit 1895cdf, drawn blocks extracted, 85.98 dB, as in the spec check)
is spectrum_tt.png. Devices are silent in transient, so its floor holds
the circuit's distortion and the simulator's own error, not its noise.

.. image:: spectrum_tt.png

Comparator layout
-----------------

The comparator is one drawn cell of 42.4 x 15.0 um (637 um2), clean in
KLayout's and Magic's DRC and matched device for device by LVS. The
StrongARM and its first two output buffers form an island on the left that
is a mirror image about its own axis. The input pair stands in ABBA order
between lvt dummies, the tail is drawn as two parallel halves either side
of the axis, and fn and fp each take the low track of one half and the
high track of the other, so both are equally long. The clock reaches the
island only through symmetric risers, and a vss shield runs between the
tail's clock and the input tracks. The SR latch, both retiming latches and
the clock buffer stand to the right, one column a gate input. In the
extraction fn and fp differ by 12.8 aF and outn and outp by 1.6 aF.

.. image:: comparator_layout.png

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - inp, inn
     - metal 3, bottom edge
     - inputs, x2p and x2n in the modulator
   * - clk
     - metal 2, right edge
     - decides at the rising edge
   * - q, qb
     - metal 3, top edge
     - retimed decision, moves after the falling edge
   * - vdd, vss
     - metal 1 rails
     - supply and substrate

The wiring (122.5 fF, about 4.6 fF on fn and fp and 5.4 fF on outn and
outp) slows the comparator against its schematic. In the ``comparator``
bench at tt the delay from the clock to the SR latch at 1 mV is 1.52 ns
against 0.95 ns, and the retimed output follows the falling edge by
0.56 ns against 0.32 ns. At ss_cold the delay at 1 mV is 2.23 ns, against
a limit of 9 ns.

DAC layout
----------

The DAC is one drawn cell of 22.5 x 28.4 um (639 um2), clean in KLayout's
and Magic's DRC and matched device for device by LVS. The four legs stand
in one row (d1p, d1n, d2p, d2n), each a 16 um pmos over a 5.4 um nmos,
drawn and wired alike, with a dummy pair at each end. vrefp above the row
and vrefn below it reach the four leg sources through trees of two levels,
so every leg's path has the same length and width. The legs' pmos stand
in their own n-well on vrefp, and the buffers' pmos in an n-well on vdd.

.. image:: dac_layout.png

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - q, qb
     - metal 3, 1.7 um above the bottom edge
     - retimed decision from the comparator
   * - vrefp, vrefn
     - metal 2, top and bottom edges, at the roots of their trees
     - references, 1.35 V and 0.45 V
   * - d1p, d1n, d2p, d2n
     - metal 3, 1.7 um above the bottom edge
     - legs into Rd1 and Rd2
   * - vdd, vss
     - metal 1 rails
     - buffers' supply and substrate

The extracted legs carry no nrd and nrs, so their on-resistance reads
about 8 % lower than on the schematic (323 against 351 ohm at tt). In the
``dac`` bench the legs drive 120 kohm and 1.43 Mohm, as in the
integrators. The worst leg skew is 0.047 ns at ss_hot, and the worst
level error is 1.35 mV at ss_cold, where the on-resistance is 0.293 % of
the resistor a leg drives. The legs are 16/5.4 um, a third wider than
before, because with 12/4 um legs the crossing of ss transistors and low
resistors read 0.560 % on the schematic (doc/design_notes.rst).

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
   * - Forward input
     - none
     - the input, reversed, into the second integrator's summing nodes
       through Rf = Rd2 = 1.43 Mohm
     - both integrators then carry only the loop's error, which keeps both
       Nauta OTAs in their linear range at ff_hot; the noise transfer
       function does not change
   * - Process
     - 0.18 um CMOS
     - SKY130. First OTA: nfet_01v8 nmos 7.4 um (INV1/2) and 9.5 um
       (loads) long, pfet_01v8_lvt pmos 4 um (INV1/2) and 5.1 um (loads)
       long. Second OTA: lvt devices, nmos 1 um, pmos 2.25 to 2.5 um
     - gain and matching at 1.71 V and 0 C; the first OTA's noise,
       offset and common-mode drift (see Integrators)
   * - First OTA sizes (finger W/L in um)
     - not given in table 5.1
     - INV1/2 nmos 2 x 14.43/7.4 and pmos 4 x 12.87/4; INV3/6 nmos
       4 x 15.5/9.5 and pmos 4 x 27.86/5.1; INV4/5 nmos 4 x 15.42/9.5 and
       pmos 4 x 27.72/5.1
     - gate area where the flicker noise is (load and INV1/2 nmos) and
       where the offset is (load pmos): 22.4 to 25.2 uV in band and
       4.20 mV offset (3 sigma), extracted
   * - Integrator R and C
     - 100 kohm, 8 pF
     - int1: 120 kohm, 7.33 pF; int2: 400 kohm, 1.43 Mohm (DAC and
       forward input), 1.2 pF
     - w1 T = 0.1 keeps the first integrator's swing, and the Nauta OTA's
       nonlinearity over it, small. The resistors' noise goes as sqrt(R),
       so R1 is low and C1 large. c = 0.28 is best over the corners
       (see Loop). C2 halves x2's swing for the second OTA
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
     - 85.98 dB SNDR on transistors at tt and 82.33 dB at ff_hot
       (noiseless), 80.98 to 82.18 dB from the model with the .noise
       estimate
     - the first integrator's noise, about two thirds of it from its OTA,
       sets most of the model's figure
   * - Quantiser
     - comparator driving the DAC
     - StrongARM, SR latch and retiming latch
     - the DAC edges must not move with the decision time
   * - Output
     - bitstream
     - bitstream and a sinc3 decimate-by-64 filter
     - 20-bit words at 176 kHz for the codec's digital filter

The first OTA is not chopped. A chopper at fs/2 around it took the offset
to 0.36 mV and the in-band noise to about 25 uV, but each chop edge swaps
the OTA's own output nodes, a conductance of 2 Co fs across them. That
left the integrator an effective DC gain of 18 to 20 dB and the tone's
SNDR at 70.2 dB at best (doc/design_notes.rst).

Open items
----------

Every row of the specification is met, the two stretch rows included.
The second integrator is a schematic with junction areas and estimated
wire loads, and the modulator's top level is not drawn.
