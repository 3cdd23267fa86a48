Design notes
============

Each note records a design failure met while building the first cut, its
cause and its fix. Figures are from the schematic, in the bench named,
except in the layout notes, which name the view.

Integrators
-----------

Integrator polarity
   The first netlist of the integrators had INV1 driving outn from sump, so
   each integrator was non-inverting with respect to its port order, while
   the DAC was built for inverting integrators. The inner DAC path would then
   have been positive feedback. It was found by working the loop signs
   through the netlist before the first modulator run. INV1 now drives outp
   from sump through C1, and both integrators invert as the loop equations
   in the README state.

Gain at ff_hot
   With L = 1 um on all six inverters the loaded gain of OTA1 was about
   24 dB at ff_hot, with the most boost that still left a positive stability
   margin at ss_cold. The intrinsic gain of one inverter at ff_hot, 1.89 V is
   only about 45, and the output node carries three inverters' output
   conductance. With L = 2 um on all six the gain was 29.1 dB at ff_hot and
   35.7 dB at tt (``ota_gain``, R1 = 200 kohm), still short of 30 dB. Longer
   channels on every device add gate capacitance on the output and pull the
   int1 loop below 34 MHz.

   The sizing then gave INV1/2 and INV3..6 their own lengths and ratios,
   which the second OTA keeps at half the first one's INV1/2 width. The
   nmos devices are 1 um long, because a short narrow nmos moves the trip
   point least between ss_cold and ff_hot, and that leaves room for a
   common-mode gain of 0.26 (LOAD = 3.8). The pmos devices are 2.5 um (INV1/2)
   and 2.25 um (INV3..6) long, which lowers the output conductance where the
   pmos carries most of the current at ff_hot. BOOST is 0.0212. Tried on the
   way, and dropped:

   - 1 um nmos and 2 um pmos everywhere with LOAD = 5: CM met, 25.6 dB at
     ff_hot.
   - loads and INV1 pmos at 2.5 um with LOAD = 4: 29.5 dB at ff_hot and an
     int1 loop of 34.0 MHz.
   - INV1 nmos at 1.5 um: the CM spread rose to 158 mV.
   - load nmos at 1.2 um: offset about 10 % lower, but the CM then needs more
     load current than OTA1's 550 uA budget.
   - INV3/6 nmos shorter than INV4/5, so the boost tracks the output
     conductance over temperature: about 3 dB more at ff_hot, but the
     INV3 to INV4 ratio then depends on the model bin and the process.

Chopped first integrator
   The first OTA was chopped at fs/2 by transmission gates at the INV1/2
   gates and at the OTA outputs, driven by a two-phase clock cell with
   every chop edge 1.3 to 4.2 ns after the rising clock edge. The chopper
   took the offset of 30 mismatch samples at tt to 0.36 mV (3 sigma, w_in =
   1.3 um sizing, ``int1_offset`` as a transient with the chopper running),
   but no sizing held the tone's SNDR, so the OTA is unchopped again. It
   cannot work in a single-stage OTA, because each chop edge swaps the
   OTA's own output nodes, a conductance of 2 Co fs across the output that
   caps the gain near gm1/(2 Co fs), about 15 with Co near 1.5 pF and gm1
   near 0.5 mS. The chopped design is kept in the history of the project.
   What was found, all at tt on the schematic unless named:

   - Minimum switches (0.42/0.84 um at the input, 1/2 um at the output) put
     about 10 kohm in series with the 0.55 pF of the INV1/2 gates, and the
     int1 phase margin fell from 88 to 36.6 deg. Switches of 10/20 um and
     20/40 um brought it back to 73 deg at ss_cold.
   - The effective DC gain of int1 with the chopper running, from the
     transient with the DC loop closed by Rf, was 18 to 20 dB at every
     sizing tried (w_in from 0.65 to 2.6 um, load pmos from 1 to 2.25 um
     long, C1 of 2.2 and 4.4 pF, ideal switches too), against 35.7 dB with
     the switches held. At each edge the OTA's own output nodes must swing
     from +x1 to -x1, and the summing node carries the error of that slew,
     about 2 x1 Co/gm of volt-seconds per edge, so the gain seen over a
     clock is near gm T/(2 Co). By that estimate Co/gm is about 3 ns for
     these inverters, and 30 dB would need it below 1.4 ns. The waveform shows the summing node
     jumping by about the full x1 (49 mV for x1 = 40 mV) when the crossed
     switches close.
   - Tone runs of 2^13 clocks: 71.2 dB chopped against 72.4 dB with the
     switches held (minimum switches, ideal phase sources), 66.7 dB with
     w_in = 1.3 um, 47.9 dB with the large switches and the clock cell
     (second and third harmonics near -56 dBc), and 70.2 dB with C1 = 4.4 pF
     and Rd2 = 3.2 Mohm. A chopped tone run took about 50 minutes, five
     times as long as the unchopped one.
   - The 400-clock means moved to 0.015 FS (tt) and 0.02 FS (ff_hot) from
     the unchopped 0.005 to 0.01, and int1_ota_cm read 80.01 mV at ss_cold.

Gate area against the common mode
   With the chopper dropped, longer nmos devices were tried for the
   flicker noise. Scaling the nmos W and L of all six inverters by 5 (INV3
   2.1 % stronger than INV4 would latch, so 1.2 %, and the load pmos ratio
   raised to 11.6 to centre the output) gave 16.9 mV of offset (3 sigma,
   30 samples at tt), 52 uVrms of in-band noise at tt and 82.2 dB in the
   tone run at tt, but the first OTA's common mode read 87.3 mV at ss_cold
   and 89.5 mV at ff_hot in the ``modulator`` bench. A factor of 3 read
   102.7 mV at ss_cold. The long nmos moves the inverters' trip point
   further over temperature. Longer pmos devices (4 to 6 um) narrow the
   spread again, from 158 mV to 87 to 123 mV between ss_cold and ff_hot in
   the ``int1_offset`` operating point, but every such sizing sat 30 to
   100 mV low, and raising the pmos width to centre it widened the spread
   back to about 140 mV. That search was not finished at the time, and it
   was taken up again with nfet_01v8 nmos (next note).

First OTA on nfet_01v8 nmos
   With lvt nmos no sizing held the gain, the common mode and the noise
   together (see "Lvt nmos in the first OTA"). The trip point of a
   self-biased inverter of nfet_01v8 with pfet_01v8_lvt moves by +-42 to
   48 mV between ss_cold and ff_hot at nmos lengths of 3 to 8 um and pmos
   lengths of 1 to 3 um, against +-62 to 67 mV with lvt nmos at the same
   lengths (doc/trip_drift.csv, ``make drift``). The first OTA now has
   nfet_01v8 nmos 6 um long and lvt pmos 4 um long in all six inverters,
   at a common-mode gain r of 0.30. The second OTA keeps its lvt devices.

   The output common mode was read at ss_cold and ff_hot from the unloaded
   copies of the OTA in ``ota_gain`` (schematic), which track the first
   OTA's common mode in the ``modulator`` bench within 1 mV. The
   trials, all with r near 0.3:

   .. list-table::
      :header-rows: 1

      * - nmos L (um)
        - pmos L (um)
        - ss_cold (mV)
        - ff_hot (mV)
        - outcome
      * - 5
        - 3
        - -74.5
        - +67.4
        - first cut, 1 mV inside the 75 mV aim at ss_cold
      * - 6
        - 3
        - -59.4
        - +100
        - ratio 1.83, spread 160 mV (``modulator``: -59.35 and +100.7)
      * - 6
        - 4
        - -86.4
        - +41.7
        - ratio 1.83, spread 128 mV
      * - 6
        - 4
        - -72.5
        - +70.3
        - ratios 2.2 (INV1/2) and 2.12 (loads): kept

   Spreads between ss_cold and ff_hot from other trials of that search,
   which were dropped:

   - load pmos 2 um long: 186 mV.
   - pmos 3.5 um long, in another model bin: 148 to 151 mV.
   - nmos 5.5 um long: 132 mV, but 41.5 uVrms of noise at tt.
   - INV1/2 pmos 6 to 8 um long: 147 mV.

   The longer pmos narrowed the spread, but the 4 um pmos left the output
   22 mV low on average until both P/N ratios were raised. A wider INV1/2 pmos lowers the
   input-referred noise, since it adds gm without nmos flicker, but it widens
   the spread, so the INV1/2 ratio was held at 2.2. About 77 % of the
   OTA's flicker noise comes from the load nmos, and the resistors add 24
   to 28 uVrms, so the noise row (40 uVrms) was met with 36.3 uVrms at tt
   and 39.3 at ss_hot only after the load nmos reached 6 um. The boost was
   first set to 0.7 %, which keeps the stability margin between 0.085 % (ss_cold)
   and 0.413 % (ff_hot) on the schematic, and positive in all 30 samples of
   ``int1_offset`` at tt (0.051 to 0.19 %). Start-up over the 30 samples at
   ss_cold took 27 to 28 clocks. The next note says why it is now 0.5 %.

Stability margin of the first OTA under mismatch at ss_cold
   With the boost at 0.7 %, ``int1_offset`` run on 30 samples at ss_cold
   with int1 extracted (``signoff sim signoff/suisigma.toml int1_offset
   --corner ss_cold``) gave stab_pct from -0.0071 % to +0.167 % (sigma
   0.043 %): sample 27 was negative, so its cross-coupled pair latches
   open-loop, and sample 26 read 0.0005 %. Start-up and overload recovery
   still passed on every sample, but the margin's spread under mismatch
   was about half its nominal value (0.092 %). The fix: a boost of 0.5 %
   (INV3/6 nmos 20.08 against 19.98 um, pmos 42.57 against 42.36 um). On
   the schematic 0.6 % gave 0.074 to 0.233 % over the same samples and
   0.5 % gave 0.123 to 0.282 %; with int1 drawn again at 0.5 % and
   extracted the samples read 0.117 to 0.263 %, and the nominal margin
   0.188 % at ss_cold. It costs 2.0 dB of gain at ff_hot (36.31 dB in
   ``ota_gain``, against 38.32), 0.44 dB of the model's worst SNDR
   (77.08 dB at ff_hot, against 77.52 dB at ss_hot) and 1.2 dB of the
   transistor tone run (82.26 dB at tt), and the model agreement reads
   0.015 FS at ff_cold, on its limit, where it read 0.01 FS.

Larger C1 with the landed OTA
   C1 = 4.4 pF (w1 T = 0.05, Rd2 = 3.2 Mohm for the same c / w1 T) with
   the landed OTA gave 71.0 dB in the tone run at tt, against 74.2 dB with
   2.2 pF, and the start-up at ss_cold took 59 clocks, because the summing
   nodes' common mode settles with (R1 || Rd1) C1 towards an output common
   mode only 1.4 mV inside the 80 mV window. C1 stays 2.2 pF.

Output common mode over temperature
   The trip point of an lvt inverter rises by about 0.55 mV per degree at
   every ratio and length tried: at 0.9 V on the gate the nmos current falls
   8 to 16 % from 0 to 85 C while the pmos current rises 25 to 43 %. The
   ss_cold (1.71 V, 0 C) and ff_hot (1.89 V, 85 C) corners therefore sit
   more than 100 mV apart whatever the P/N ratio is, and the common-mode gain
   multiplies the 45 mV by which VDD/2 leaves the summing nodes' fixed 0.9 V.
   With L = 2 um everywhere and a common-mode gain of 0.2 the first OTA read
   82.1 mV at ss_cold in the ``modulator`` bench, against 80 mV. The sizing
   above centres the two corners near 77 mV.

Offset from the load inverters
   INV3..6 are several times stronger than INV1/2, so their mismatch refers
   to the summing node at that weight. With L = 2 um everywhere
   ``int1_offset`` gave 34 mV (3 sigma of vos_mv), and with the sizing above
   45.5 mV, against 9 mV. The 1 um load nmos (4.9 um2) carries about two
   thirds of the variance. Reaching 9 mV needs about 25 times the gate area
   in the load devices, which would take the int1 loop far below 34 MHz or
   break the CM rows with lvt nmos. The resized first OTA, with 4 um pmos
   and 6 um nmos of nfet_01v8 (about 240 um2 in each load nmos), gave
   6.50 mV with int1 extracted (``int1_offset``, 30 samples at tt) at a
   boost of 0.7 %, and 6.23 mV at the landed 0.5 % (bounds -6.23 and
   +5.71 mV).

Offset by device
   The offset at the modulator's input is the sum of one term for each
   device, its threshold mismatch times its sensitivity. The sensitivity
   is the change of vos_mv for 1 mV of one finger's delvto, altered alone
   in a scratch copy of ``int1_offset`` at the nominal point, or for 1 %
   of one resistor chain, from an ideal resistor put in series with it.
   The kit's sigma is what the benches draw, from the combined library's
   continuous/models_global.spice: 3.356 mV um for nfet_01v8 (times a
   width and length factor of 0.97 to 0.99 in
   continuous/models_fet.spice), 10.89 mV um for pfet_01v8_lvt and
   2.06 % um for the res_high_po body, with 6.3 % um^0.5 for each head
   and 0.47 % um for cap_mim_m3_1. These transistors draw no
   current-factor term, because the deltox and mulu0 lines of
   models_fet.spice are commented out. The 13.89 mV um and the toxe
   slopes of the kit's pfet_01v8_lvt mismatch corner file (libs.ref) are
   not read by the combined library. 400 instances of the 13.2/4 um pmos
   finger drew a delvto sigma of 1.468 mV, against 1.499 mV from
   10.89 mV um.

   A 1 mV source in series with the gate gives the nmos sensitivities
   within 4 %, but 1.40 times the pmos ones, since the pfet_01v8_lvt
   current moves less for 1 mV of delvto than for 1 mV at its gate.
   With gate sources the total reads 6.65 mV, against the 5.09 mV below.

   The landed cell (R1 = Rd1 = 400 k, C1 = 2.2 pF), at tt on the
   schematic, with the share of each row in the 3 sigma offset at the
   modulator's input:

   .. list-table::
      :header-rows: 1

      * - Devices
        - Finger (um), count
        - Kit sigma per finger
        - Sensitivity per finger
        - Share of 3 sigma
      * - INV1/2 nmos
        - 12/6, 4
        - 0.391 mV
        - 0.524 mV/mV
        - 1.23 mV
      * - INV1/2 pmos
        - 13.2/4, 8
        - 1.499 mV
        - 0.167 mV/mV
        - 2.12 mV
      * - INV3/6 nmos
        - 20.08/6, 4
        - 0.299 mV
        - 0.858 mV/mV
        - 1.54 mV
      * - INV3/6 pmos
        - 42.57/4, 4
        - 0.835 mV
        - 0.551 mV/mV
        - 2.76 mV
      * - INV4/5 nmos
        - 19.98/6, 4
        - 0.300 mV
        - 0.857 mV/mV
        - 1.54 mV
      * - INV4/5 pmos
        - 42.36/4, 4
        - 0.837 mV
        - 0.547 mV/mV
        - 2.75 mV
      * - R1p, R1n, Rd1p, Rd1n
        - 0.35/99.54, 4 each
        - 0.177 % of the chain
        - 0.028 mV/%
        - 0.015 mV each
      * - Rf (bench only)
        - 0.35/99.54, 4 each
        - 0.177 % of the chain
        - 0.057 mV/%
        - 0.030 mV each
      * - C1
        - 16.5/16.5, 4 each
        - 0.028 % per unit
        - none at DC
        - 0

   The terms add in power to 5.09 mV (sigma 1.70 mV). The 30 samples of
   ``int1_offset`` at tt on the schematic give a sigma of 1.64 mV (bounds
   -4.76 and +5.09 mV), and 300 samples (``--samples 300``) 1.74 mV. In 100
   seeded runs of the scratch copy the terms, applied to each sample's own
   delvto and resistor draws, reproduced its vos_mv to 6.5 uV rms, and no
   term is missing. Every term falls with gate area. With every OTA1
   device's W and L scaled by 1.414 in a scratch netlist, the 30 samples
   gave a vsum_mv sigma of 0.585 mV against 0.82 mV, and the table 0.60 mV.

   Resistor mismatch turns the summing nodes' common-mode error into a
   differential current, but that error is small. In the bench Rf pulls
   the summing nodes 4.4 mV below vcmi, towards the output common mode,
   and in the running modulator C1 carries no DC current, so they sit at
   vcmi. The resistor terms stay below 0.1 mV at every R1 tried, and R1
   can be chosen for noise alone. The load pmos carry 58 % of the
   variance, the load nmos 18 %, the INV1/2 pmos 17 % and the INV1/2
   nmos 6 %. The pmos terms alone give 4.43 mV, and no nmos sizing
   reaches 4.5 mV.

   The final cell (R1 = Rd1 = 120 k, C1 = 7.33 pF, load pmos 5.1 um
   long), at tt on the schematic, with Rf following R1:

   .. list-table::
      :header-rows: 1

      * - Devices
        - Finger (um), count
        - Kit sigma per finger
        - Sensitivity per finger
        - Share of 3 sigma
      * - INV1/2 nmos
        - 14.43/7.4, 4
        - 0.319 mV
        - 0.521 mV/mV
        - 1.00 mV
      * - INV1/2 pmos
        - 12.87/4, 8
        - 1.518 mV
        - 0.165 mV/mV
        - 2.12 mV
      * - INV3/6 nmos
        - 15.5/9.5, 8
        - 0.271 mV
        - 0.428 mV/mV
        - 0.98 mV
      * - INV3/6 pmos
        - 27.86/5.1, 8
        - 0.914 mV
        - 0.282 mV/mV
        - 2.19 mV
      * - INV4/5 nmos
        - 15.42/9.5, 8
        - 0.272 mV
        - 0.426 mV/mV
        - 0.98 mV
      * - INV4/5 pmos
        - 27.72/5.1, 8
        - 0.916 mV
        - 0.280 mV/mV
        - 2.18 mV
      * - R1p, R1n, Rd1p, Rd1n
        - 0.35/29.86, 4 each
        - 0.335 % of the chain
        - 0.025 mV/%
        - 0.025 mV each
      * - Rf (bench only)
        - 0.35/29.86, 4 each
        - 0.335 % of the chain
        - 0.052 mV/%
        - 0.052 mV each
      * - C1
        - 21.3/21.3, 8 each
        - 0.022 % per unit
        - none at DC
        - 0

   The terms add in power to 4.12 mV (sigma 1.37 mV). In 100 seeded runs
   of the scratch copy the sigma is 1.29 mV with a mean of +0.19 mV, and
   the terms reproduce each sample's vos_mv to 4.2 uV rms. The row itself
   (``int1_offset``, 30 samples at tt) reads 4.26 mV on the schematic and
   4.20 mV with int1 extracted (bounds -3.88 and +4.20 mV).

   The load pmos carry 56 % of the variance, the INV1/2 pmos 27 %, the
   load nmos 11 % and the INV1/2 nmos 6 %. The pmos terms alone give
   3.74 mV. More margin lies in the pmos again, but the load pmos row
   already sets the cell's width (108 um against the 104 um of the load
   nmos rows), and doubling the INV1/2 pmos area took the int1 loop's
   crossing at ss_hot from 3.92 to 3.40 MHz (schematic), because their
   gates load the summing nodes.

   Two sizings came before this one. A trial at R1 = Rd1 = 200 k and
   C1 = 4.4 pF, with the load nmos at twice the gate area, gave 4.83 mV
   in the table and bounds of -4.56 and +4.94 mV in 30 samples at tt on
   the schematic. The first cut of the final cell, with the load pmos at
   23.75/4.4 and 23.63/4.4 um, gave 4.49 mV in the table, 4.71 mV in the
   row on the schematic and 5.29 mV with int1 extracted (bounds -4.24 and
   +5.29 mV), which missed the 5 mV stretch row. Its load pmos carried
   63 % of the variance, and they were lengthened to 5.1 um at the same
   W/L.

Noise at 200 k
   The first step, R1 = Rd1 = 200 k and C1 = 4.4 pF with the landed
   OTA, read 33.8 uV at ss_hot in ``int1_noise`` on the schematic, and
   29.8 uV with the load nmos at twice their gate area, against a budget
   of 26 uV. The resistors alone gave 20.0 uV there. At 120 k and
   7.33 pF they give 15.6 uV, and with the load nmos at 2.5 times and the
   INV1/2 nmos at 1.5 times their gate area the OTA gives 19.6 uV, so the
   first integrator reads 25.3 uV at ss_hot.

Supply current after centring the common mode
   The resized first OTA first read 75.6 mV at ss_cold and 68.0 mV at
   ff_hot in the ``modulator`` bench. Its load pmos were widened by 4 %
   to centre both near 72.5 mV, and the first integrator's current at
   rest rose to 548.2 to 549.1 uA over the 30 ``int1_offset`` samples,
   against the 550 uA row. Every OTA1 width was then scaled by 0.975,
   which keeps the trip points and brought the current to 535 uA. The
   longer load pmos of the final cell moved the common mode to 73.6 and
   71.0 mV, and a further 1.2 % on their widths centred it again at 72.6
   and 72.5 mV (schematic).

Lvt nmos in the first OTA
   The specification names lvt devices, but OTA1 pairs nfet_01v8 nmos with
   pfet_01v8_lvt pmos, because no sizing tried with lvt nmos met the gain,
   stability and common-mode rows together. The OTA's output common mode
   follows Vcm - VDD/2 = dL + r (d1 + VDD/2 - 0.9 V), where dL and d1 are
   the trip points of the load and input inverters measured from VDD/2, and
   r = gm1/(gm3 + gm4) is the common-mode gain (``common_mode_gain`` in
   cells/int1.py). The ``int1_ota_cm`` row therefore bounds r from above.
   The gain row bounds it from below. The boost must stay under the value
   that latches the OTA at ss_cold, and the gain left at ff_hot with that
   boost is roughly proportional to r.

   The sizings below have nfet_01v8_lvt and pfet_01v8_lvt in all six
   inverters, 6 um nmos and the P/N ratio marked ss_cold+ff_hot in
   doc/trip_drift.csv for their lengths. The widths were scaled to keep
   the OTA near 540 uA at tt (``int1_offset`` supply_ua, schematic, against
   the 550 uA row). INV3/6 are INV4/5 made wider by BOOST. In sizing A the
   input pmos is a single 3.00 um device, below the 7 um finger width used
   elsewhere, because the current leaves the input nmos only 10.58 um and
   the ratio is 0.284.

   .. list-table::
      :header-rows: 1

      * - Sizing
        - Pmos length
        - P/N ratio
        - INV1/2 nmos, pmos
        - INV4/5 nmos, pmos
        - r
        - BOOST tried
        - Supply at tt
      * - A
        - 0.5 um
        - 0.284
        - 10.58, 3.00 um
        - 2 x 13.09, 7.44 um
        - 0.200
        - 0.02, 0.05, 0.06
        - 539.9 to 548.9 uA
      * - B1
        - 2 um
        - 1.64
        - 8.76, 14.37 um
        - 2 x 13.55, 2 x 22.22 um
        - 0.160
        - 0.01, 0.012, 0.02
        - 539.0 to 541.3 uA
      * - B2
        - 2 um
        - 1.64
        - 7.06, 11.58 um
        - 2 x 14.04, 2 x 23.02 um
        - 0.125
        - 0.012, 0.013, 0.014
        - 541.6 to 542.2 uA

   The first OTA's gain and stability margin (``ota_gain``, gain1_db and
   stab1_pct, schematic) are given below, with the landed sizing for
   comparison (the last two rows with int1 extracted). A negative margin
   means that the cross-coupled pair latches,
   and the gain printed at that corner is then not meaningful.

   .. list-table::
      :header-rows: 1

      * - Sizing, BOOST
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - A, 0.02
        - 18.5 dB, 2.199 %
        - 20.2 dB, 1.855 %
        - 18.5 dB, 2.203 %
        - 18.0 dB, 2.381 %
        - 15.1 dB, 3.480 %
      * - A, 0.05
        - 27.2 dB, 0.780 %
        - 32.9 dB, 0.421 %
        - 27.0 dB, 0.776 %
        - 25.7 dB, 0.972 %
        - 19.9 dB, 2.079 %
      * - A, 0.06
        - 34.5 dB, 0.318 %
        - 51.9 dB, -0.044 %
        - 34.2 dB, 0.312 %
        - 31.2 dB, 0.512 %
        - 22.3 dB, 1.622 %
      * - B1, 0.01
        - 35.4 dB, 0.247 %
        - 38.3 dB, 0.167 %
        - 34.4 dB, 0.272 %
        - 34.7 dB, 0.279 %
        - 28.8 dB, 0.642 %
      * - B1, 0.012
        - 39.0 dB, 0.154 %
        - 43.9 dB, 0.073 %
        - 37.6 dB, 0.178 %
        - 38.0 dB, 0.187 %
        - 30.4 dB, 0.549 %
      * - B1, 0.02
        - 37.2 dB, -0.243 %
        - 34.5 dB, -0.326 %
        - 38.5 dB, -0.220 %
        - 38.2 dB, -0.209 %
        - 45.1 dB, 0.154 %
      * - B2, 0.012
        - 37.0 dB, 0.152 %
        - 41.8 dB, 0.073 %
        - 35.6 dB, 0.176 %
        - 36.0 dB, 0.182 %
        - 28.4 dB, 0.514 %
      * - B2, 0.013
        - 41.1 dB, 0.085 %
        - 51.4 dB, 0.006 %
        - 39.0 dB, 0.109 %
        - 39.6 dB, 0.115 %
        - 29.7 dB, 0.447 %
      * - B2, 0.014
        - 45.0 dB, 0.046 %
        - 66.0 dB, -0.033 %
        - 41.8 dB, 0.069 %
        - 42.7 dB, 0.076 %
        - 30.6 dB, 0.408 %
      * - Drawn first, 0.007 (extracted)
        - 45.1 dB, 0.144 %
        - 48.7 dB, 0.092 %
        - 44.3 dB, 0.155 %
        - 44.3 dB, 0.171 %
        - 38.3 dB, 0.419 %
      * - Landed, 0.005 (extracted)
        - 41.2 dB, 0.240 %
        - 43.2 dB, 0.188 %
        - 40.7 dB, 0.251 %
        - 40.7 dB, 0.267 %
        - 36.3 dB, 0.514 %

   The common mode (``modulator``, cm1_dev_mv, the ``int1_ota_cm`` row)
   and the in-band noise (``int1_noise``, noise_uv) were run on the
   schematic at the largest boost of each sizing that kept a positive
   margin, and for sizing A at 0.02 as well; the last two rows are
   the drawn cuts with int1 extracted.

   .. list-table::
      :header-rows: 1

      * - Sizing, BOOST
        - CM at tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
        - Noise at tt
        - ff_hot
      * - A, 0.02
        - 15.1 mV
        - 77.7 mV
        - 16.1 mV
        - 4.4 mV
        - 69.3 mV
        - 96.8 uV
        - 103.1 uV
      * - A, 0.05
        - 15.0 mV
        - 77.4 mV
        - 15.9 mV
        - 4.3 mV
        - 69.1 mV
        - 97.8 uV
        - 103.8 uV
      * - B1, 0.012
        - 13.0 mV
        - 79.6 mV
        - 6.4 mV
        - 4.4 mV
        - 85.8 mV
        - 63.2 uV
        - 78.0 uV
      * - B2, 0.013
        - 12.7 mV
        - 75.9 mV
        - 4.9 mV
        - 2.8 mV
        - 81.5 mV
        - 76.9 uV
        - 95.3 uV
      * - Drawn first, 0.007 (extracted)
        - 14.4 mV
        - 72.6 mV
        - 17.4 mV
        - 7.8 mV
        - 70.8 mV
        - 36.3 uV
        - 37.7 uV
      * - Landed, 0.005 (extracted)
        - 14.3 mV
        - 72.6 mV
        - 17.4 mV
        - 7.7 mV
        - 70.9 mV
        - 36.1 uV
        - 37.6 uV

   Sizing A never held 30 dB at ff_hot. Its 0.5 um pmos set the output
   conductance, and the boost that latched ss_cold (0.06) still left
   22.3 dB at ff_hot. At BOOST 0.02 the low gain also left the
   ``modulator`` bench's mean 0.035 FS off at ff_hot, against 0.02 FS. The
   10 dB missing at ff_hot with BOOST 0.05 would need a much larger r, while
   r = 0.2 already puts the common mode 77.7 mV from VDD/2 at ss_cold.

   The 2 um pmos of sizing B lower the output conductance enough for the
   gain. B1 held 30.4 dB at ff_hot with a margin of 0.073 % at ss_cold, but
   its common mode sat 79.6 mV below VDD/2 at ss_cold and 85.8 mV above it
   at ff_hot. The two ends are 165 mV apart, wider than the 160 mV window,
   and a change of ratio moves both together, so no ratio brings them
   inside. In B2 the ends were 157 mV apart and ff_hot still read 81.5 mV,
   and no boost held both gain and margin: 0.013 left 0.006 % at ss_cold
   and 29.7 dB at ff_hot, and 0.014 reached 30.6 dB but latched at ss_cold.
   On INV3's 14 um fingers these two boosts are adjacent steps of the
   0.01 um grid.

   Every lvt sizing also missed the 40 uV noise row. At the same current
   the lvt nmos need about 60 % of the gate width of nfet_01v8 (127 against
   208 um in the OTA), and the OTA's share of the noise at tt rose from
   26.6 uV in the landed sizing to 58.1 uV in B1 and 94.6 uV in A.

   OTA1 therefore keeps nfet_01v8 nmos, whose trip point drifts less over
   the corners. At Ln = 6 um and the ratio that centres ss_cold against
   ff_hot, doc/trip_drift.csv gives a half spread of 36.0 mV for nfet_01v8
   against 55.2 mV for nfet_01v8_lvt with 0.5 um pmos, 47.4 against
   67.1 mV with 2 um pmos, and 46.5 against 66.3 mV with 3 um pmos, the
   longest in the table. The landed sizing (4 um pmos, r = 0.30) met the
   gain, margin, common-mode and noise rows in the same benches on the
   schematic.

Third harmonic at w1 T = 0.2
   The first tone run at tt gave 49.9 dB SNDR. The first integrator's output
   swung 0.6 V differential, and its summing node moved by up to 70 mV,
   because at the clock rate the OTA is limited by its transconductance. The
   OTA's gain and transconductance vary over that range, and a third
   harmonic near -53 dBc stood in the band. w1 T is now 0.1 (R1 = Rd1 =
   400 kohm), which halves both swings, and c is 0.25 (Rd2 = 1.6 Mohm) to keep
   the noise transfer function. The second integrator's scale is free,
   because the comparator takes only the sign of x2.

Third harmonic at ff_hot
   The ``modulator_tone`` deck run at ff_hot (int1, the comparator and the
   DAC extracted) gave 70.59 dB SNDR over 8192 clocks, and 70.16 dB over
   the 5120 clocks of the own row tone_sndr_ff_hot with the third harmonic
   at -71.4 dBc, while the model read 80.41 dB there and the tone at tt
   83.21 dB. The integrator outputs x1 and x2 reached 0.36 and 0.38 V
   differential (a 1536-clock record of the same deck). In a Nauta OTA the
   cross-coupled inverters INV3/6 take their input from the output that
   moves against their own, so one of their devices leaves saturation once
   the differential swing nears its threshold voltage, and at ff_hot the
   lvt pmos threshold is 0.25 V (operating point of the schematic). The model bench's dc sweep of each
   OTA in its integrator gives OTA1 a static gain of 41.6 at 0.3 V of
   swing against 63.5 at zero at ff_hot, and 87.4 against 109.6 at tt,
   and OTA2 22.3 against 38.9 at ff_hot. In the loop as built (input into
   int1 only) x1 carries -c u, and the first integrator's error is not
   noise-shaped, so its third-order part fell in the band. The model took
   each OTA's gain at zero swing and could not show it.

   A higher threshold was not to be had: pfet_01v8 reads 0.96 to 1.11 V at
   5.1 um over the corners, so with nfet_01v8 the inverters would run in
   weak inversion at 1.71 V. A larger C1 lowers the swing in proportion,
   but C1 already covers the drawn cell and the int1_area row has 356 um2
   left.

   The model, once it held each OTA's static transfer (see "OTAs taken at
   zero swing" under Model), read 70.26 dB at ff_hot for the loop as
   built. It then weighed the other fixes, run noiseless with the ff_hot
   parameters of that model bench and int2's terms changed as each fix
   would change them (-6 dBFS at 1031 Hz, 2^16 clocks):

   .. list-table::
      :header-rows: 1

      * - Loop
        - SNDR
      * - as built
        - 70.26 dB
      * - as built, both OTAs linear
        - 85.96 dB
      * - C2 doubled
        - 69.88 dB
      * - input fed forward into int2
        - 81.58 dB
      * - input fed forward, C2 doubled
        - 86.41 dB
      * - input fed forward, C2 doubled, both OTAs linear
        - 88.86 dB

   The modulator's input now reaches int2's summing nodes, reversed,
   through 1.43 Mohm, equal to Rd2. Then x2 = -(w2/s)(x1 + c (v - u)), the
   loop filter from v is unchanged and so is the NTF, and x1 carries only
   the loop's error. C2 is doubled to 1.2 pF, which halves x2's swing. At
   ff_hot x1 and x2 now reach 0.27 and 0.23 V on the same 1536-clock
   record. On transistors at ff_hot
   the 8192-clock tone reads 84.09 dB and the 5120-clock record of the own
   row tone_sndr_ff_hot 82.33 dB with the third harmonic at -86.3 dBc, and
   at tt the 8192-clock tone reads 85.98 dB. At ff, 85 C and 1.71 V the 8192-clock tone reads 83.77 dB
   (the crossing of benches/crossings.toml, run once outside CI with the
   drawn blocks extracted).

Noise floor from the integration method
   At the default reltol, trapezoidal steps of up to 5 ns left an in-band
   floor near -75 dB and 72.0 dB SNDR in a 4096-clock tone run. The same run
   at reltol 1e-4 gave 78.3 dB, and with Gear integration 77.3 dB. In one run
   a retiming latch node went to -1.09 V within a single step and the latch
   flipped while closed, which left both bit outputs high for 35 ns. The
   transient benches now run at reltol 1e-4.

Netlists not regenerated
   After the integrator wiring moved into cells/nauta.py, ``make netlist``
   kept the old int1.spice, because the rule depended on cells/int1.py
   only. The Makefile now lists cells/nauta.py as a prerequisite of both
   integrators and their loop views, and ``make netlist-check`` regenerates
   every netlist and compares it with the committed one.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of
the specification's ranges with ``make crossings`` (benches/crossings.toml,
schematic, nominal samples), with the first integrator at 120 kohm and
7.33 pF and c = 0.28. The first pass found the DAC's legs at 0.560 % of
Rd1 with ss transistors and low resistors, against the 0.5 % of the dac_ron
row, and the legs were widened (see "DAC on-resistance at the crossing").
After that no block stopped working and no row was missed, so no crossing
became a row of its own. The benches that hold the second integrator
(``ota_gain``, ``int1_loop``, ``int2_loop``, ``startup`` and ``modulator``)
were run again with its forward input and C2 = 1.2 pF, and again met every
row. Worst figures, the comparator and the DAC from the first pass and the
rest from the second:

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, 1.89 V, 0 C
     - ff, 1.71 V, 85 C
     - ss, 1.71 V, 0 C, passives low
     - ff, 1.89 V, 85 C, passives high
   * - ``ota_gain``: int1 and int2 gain, stability margin
     - 45.0 dB, 45.0 dB, 0.130 %
     - 38.9 dB, 33.1 dB, 0.288 %
     - 44.2 dB, 48.7 dB, 0.108 %
     - 39.0 dB, 32.5 dB, 0.380 %
   * - ``int1_loop``, ``int2_loop``: phase margin
     - 91.7 deg, 88.8 deg
     - 94.6 deg, 90.3 deg
     - 95.9 deg, 90.7 deg
     - 91.7 deg, 89.6 deg
   * - ``comparator``, ``dac``
     - met
     - met
     - met, 1.03 ns at 1 mV, ron 0.420 %
     - met
   * - ``startup``
     - 10 clocks
     - 4 clocks
     - 15 clocks
     - 3 clocks
   * - ``modulator``: worst mean error, int1 and int2 CM
     - 0.005 FS, 51.0 mV, 45.0 mV
     - 0.005 FS, 44.7 mV, 51.0 mV
     - 0.005 FS, 72.6 mV, 52.8 mV
     - 0.005 FS, 71.7 mV, 61.5 mV
   * - ``modulator_tone``, 8192 clocks, drawn blocks extracted
     -
     - 83.77 dB
     -
     -

Layout
------

Integrating capacitor too large for the kit's cell
   The 33 x 33 um C1 of the schematic could not be drawn, because the kit's
   MIM generator stops at 30 um a side. Each C1 is now four 16.5 um units
   in a column, in the schematic too. The perimeter term makes the four
   units 1.1 % larger than the single plate (2.228 against 2.203 pF).

Narrow nmos fingers
   Two 1.3 um fingers carried 5.0 % less current than one 2.6 um nmos at
   tt (Vgs and Vds 0.9 V, 1 um long), 2.7 % less at ss and 2.2 % more at
   ff. Splitting the 4.99 um load nmos in two moved its current by 6.2 %
   and would have put it in another model bin. The INV1/2 nmos were drawn
   as two fingers of 1.36 um, which gave the single finger's current at tt,
   and the load nmos as single fingers. The resized first OTA has no finger
   under 12 um, so every device keeps its widest model bin whatever its
   finger count, and each of its nmos is two fingers.

Widths rounded by the extraction
   Magic's netlist gives widths to 0.01 um, so the 22.963 um pmos fingers
   came back as 22.96 um and the 4.992 um nmos as 4.99 um, and the boost
   of INV3 over INV4 was no longer the one simulated on the schematic. The
   drawn sizes now sit on a 0.01 um grid. On that grid the nmos boost of
   the lvt OTA was 2.04 % or 2.25 % against the intended 2.12 %, and the
   larger one was kept for the ff_hot gain. OTA1's stability margin at
   ss_cold then read 0.097 % on the extracted netlist, against 0.129 % on
   the fingered schematic before the rounding (``ota_gain``, stab1_pct).
   The resized OTA's boost is 0.5 % on the same grid (20.08 against
   19.98 um).

Well taps out of reach
   The first DRC run found 28 points of pmos diffusion more than 15 um from
   an n-tap (LU.3), because the 23 um pmos fingers reached down from the
   tap under the vdd rail. Vertical n-tap strips now run down the row at
   its ends, at the centre and between the load groups. The same run found
   eight contact spacing errors where the bank's side taps met the vss
   rail's contact row, and the side taps' contacts now start above the
   rail.

Stale cell on a second run
   The script loaded the int1.mag that its previous run had saved, whose
   generated device cells had never been written, and Magic wrote an empty
   GDS. The script now starts from a new cell every time and writes only
   the GDS, and ``make gds`` fails when the GDS is missing or empty.

Device names in the extraction
   ``int1_noise`` found the OTA transistors and the two resistor chains by
   their schematic names, which the extracted netlist does not keep (its
   devices are numbered, and each kit resistor of fixed width holds the
   plain one as x0). The post now reads the netlist that the run simulated,
   takes every transistor of int1 as the OTA's and tells the input chain
   from the DAC chain by the nets that join them.

Comparator offset from the clock's wiring
   The first comparator layout had an offset of -28.5 mV, and the
   ``comparator`` bench took wrong decisions from 10 mV down. clki ran
   beside outp for about 15 um, both output buffers sat on one side and
   the clock came in from one side, so the extraction put 1.31 fF from
   clki on outp against 0.52 fF on outn. The StrongARM and its first two
   buffers are now one island that is a mirror image about its axis,
   outn's buffers on the left and outp's on the right, the clock enters
   it only through symmetric risers, and the latches' clock tracks stay
   more than 8 um (Magic's coupling halo) from outp's buffers.

Comparator offset from the input pair's neighbours
   With the input pair in ABBA order, the nets in the middle of the row
   (the tail and its clock) coupled mostly to the inner B fingers, so fp
   held 158 aF more tail and 62 aF less clock than fn. On the schematic
   30 aF more on fn gives 1.8 mV of offset. The tail is now two parallel
   halves either side of the axis, the B drains face the A drains, fn and
   fp swap tracks at the axis with equal lengths, and a vss shield runs
   between the tail's clock and the input tracks. fn and fp now differ by
   12.8 aF in the extraction and outn and outp by 1.6 aF. A slow input
   ramp on the extracted comparator, run outside CI, found an offset of
   -0.1 to +0.3 mV over the five corners at 0.8, 0.9 and 1.0 V common
   mode.

Comparator DRC
   The first DRC runs of the comparator found vias at the edge of the
   0.5 um diffusions, a dummy's via stack too close to its tie, metal 1
   notches between gate stubs and their via pads, and a metal 3 spacing
   error where clk came down. The stubs are now as wide as the pad or the
   via, whichever is wider, and clk has its pin on metal 2 at the cell's
   right edge.

Model's comparator run below the drawn offset
   With the comparator extracted, the model bench's comparator run gave no
   figures at ss_cold and ss_hot. Its last decision, 0.1 mV negative, came
   out positive, because the drawn comparator's wiring leaves it an offset
   of a few tenths of a millivolt, and the model's extraction voids a run
   with a wrong decision. The run now decides at 100, 10, 3 and 1 mV, the
   smallest input of the comparator bench, and TD0 and TAU are fitted over
   that range.

DAC layout
   The first DRC run of the drawn DAC found a metal 1 spacing of 0.135 um
   between the link from qi (and qbi) to the second stage and the gate
   wire beside it, because the link was drawn as a wire whose ends run
   half its width past its end points. The link is now a rectangle that
   starts at the drain wire's edge. The legs are single fingers, since the
   kit's two-finger pmos at L = 0.15 um puts its gate contacts on
   alternate sides and would not let every leg be wired alike.

Comparator and DAC
------------------

DAC on-resistance at the crossing
   With Rd1 at 120 kohm the d1 legs' on-resistance is a larger share of
   their resistor than at 400 kohm. The 12/4 um legs read 0.390 % at
   ss_cold, extracted, but 0.560 % on the schematic at the crossing of ss
   transistors, 1.71 V and 0 C with low resistors, against the dac_ron
   row's 0.5 %. All four legs were widened alike to 16/5.4 um, so their
   edges stay equal, and the gate buffers that drive gp and gn to
   6.7/2.7 um for the larger load. The crossing then read 0.420 % and
   ss_cold 0.314 % (schematic).

SR latch hysteresis
   With NAND gates fed straight from the StrongARM outputs, the latch's
   state changed the load on the two StrongARM outputs, and the input
   needed to flip a decision depended on the last one by more than 10 mV.
   An inverter pair between the StrongARM and the NAND gates gives both
   outputs the same load in every state, and a weaker tail (W = 1 um)
   lengthens the integration phase.

DAC leg skew at ss_hot
   The d2 legs drive Rd2, whose poly capacitance is larger than Rd1's, and
   their rise and fall differed by 0.363 ns at ss_hot. Equal legs for d1 and
   d2 and two-stage buffers bring the worst skew to 0.08 ns.

Model
-----

Second integrator following at low frequency
   The first cut of the model's integrator runs chained int1 into int2 as
   the ``ota_gain`` bench does, with inductors closing both integrators at
   DC only. Below about 8 kHz int2 then follows its input, so R2 is
   bootstrapped and OTA1 saw a lighter load than in the running loop. Its
   gain read 87 at 1 Hz and fell through a doublet to 64 at 50 kHz, which a
   pole-only OTA could not fit. In the running loop int2's summing node is a
   virtual ground across the band, so the runs now hold it there with
   400 kohm from each int2 output back to its summing node, and OTA1 reads
   65 (36.3 dB at tt) from 1 Hz to past the band. The ``ota_gain`` bench
   keeps its own arrangement and reads 38.8 dB at tt for the same OTA.

One pole was not enough
   A single-pole OTA fitted at 1 Hz and at fs missed the measured phase at
   fs by 19 degrees on OTA1. The OTA was then given two real poles, fitted
   by least squares to its gain at 50 kHz and at fs: 370 kHz and 32 MHz for
   OTA1 at tt. At ss_cold a fit to fs alone missed the gain at 50 kHz by
   7 %, so both points were made to count alike, and the fitted OTA must
   reproduce the measured gain within 10 % at every frequency of the runs.
   The next note says why the second pole gave way to a zero.

The zero of the integrating capacitor
   A trial of a quieter first integrator (R1 = Rd1 = 200 kohm, C1 = 4.4 pF,
   every OTA1 finger about 1.41 times wider and longer, schematic) stopped
   the ``model`` bench at tt, ss_cold and ss_hot, because the two-pole fit
   missed OTA1's gain at 50 kHz by 17 to 33 % (71.6-59.4j against
   57.6-60.4j at tt). A dense AC sweep of -x/vsum showed one pole (47.9 kHz
   at tt) and, above about 1 MHz, a gain that rose above that pole's while
   its phase lagged further, which is the mark of a zero in the right
   half-plane, here at 17.8 MHz. The OTA is a single stage, and C1 joins
   the summing node to its output node, so -x/vsum = (gm - s C1)/(go +
   s (C1 + Co)) and the zero lies at gm/C1. The second pole had stood in
   for this zero's phase lag at fs. With the landed 2.2 pF the zero lies at
   25 to 50 MHz, and the stand-in passed the check at its three
   frequencies, although it missed the gain between them by 9 % at tt and
   17 % at ss_hot near 1 MHz. With 4.4 pF the zero came down to 12 to
   25 MHz, and no real pole can give its rise in gain as well as its lag.

   The model now solves each summing node together with its OTA's output
   node, into which C's current flows, and its OTA has the gain
   a0 (1 - s/wz)/(1 + s/wp). The integrator runs are at 1 Hz, 22 kHz,
   100 kHz, 500 kHz, 2 MHz, fs/2 and fs, the pole and the zero are fitted
   by least squares over all of them but the first, and the 10 % check is
   unchanged. The fit meets every run within 0.03 % at the five corners
   with the trial, and within 0.06 % with the landed sizes, and the
   trial's model bench reads 79.8 to 81.2 dB (87.9 to 93.0 dB noiseless).
   The capacitor's current is fitted up to 500 kHz only, because above it
   the resistors' own capacitance shows: c read 3.4 % low at 2 MHz
   (ss_cold, Rd2 = 1.6 Mohm).

Summing node capacitance
   With g and gd alone fitted to the capacitor current, c = gd/g read 0.194
   at ss_cold against 0.252 at the other corners, and the fitted
   integrator missed its measured response at fs by 23 %. The current into
   the summing node's own capacitance (the OTA's input) was missing from
   the fit. It is now a third unknown, cp as a share of C (0.36 to 0.46 for
   int1, 0.64 to 0.72 for int2), c reads 0.252 at every corner, and the
   first integrator's response at fs is met within 5 %. The DAC path into
   int2 still misses its response at fs, because Rd2's distributed
   capacitance is not in the model.

OTAs taken at zero swing
   The model read 80.41 dB at ff_hot while the transistors' tone read
   70.59 dB there, because it took each OTA's gain, bandwidth and zero at
   zero swing (see "Third harmonic at ff_hot"). A new block deck,
   benches/model/swing.sp, sweeps both integrators' summing nodes from
   -30 to +30 mV in steps of 0.1 mV with their input, dac and forward
   ports driven alike, so no dc current flows in the resistors, and each
   OTA loaded as in the modulator at dc. The sweep first carried the
   comparators as loads, although their inputs are gates, and took 50 s at
   ff_hot instead of 2 s. The summing-node voltage that holds the output
   at x, less the offset, is fitted by least squares as x/a0 plus powers 2
   to 7 of x up to 95 % of the smaller swing the OTA reaches, at most
   0.45 V, and it runs straight beyond with the slope at its end. The fit
   must meet the sweep within 20 uV, and powers up to 5 missed it by up to
   80 uV. With the loop as built, the model then read 70.26 dB at ff_hot,
   noise included.

   The sweep's gain at zero swing was 63.6 at ff_hot against 71.7 from the
   ac runs at 1 Hz. Those runs close each integrator at dc through an
   inductor from its output to its summing node, which lifts the summing
   nodes to the OTA's output common mode (about 1.02 V at ff_hot), while in
   the running loop they sit at vcmi, as in the sweep. The sweep's gain
   replaces a0, and the pole moves with it, so the gain-bandwidth and the
   zero stay those of the ac runs. The two gains must agree within 25 %.

   Icarus ran the loop equations at half the speed with the static
   transfer as a function call, and at two thirds with it written out. The
   Runge-Kutta step is now at most 8 ns instead of 4 ns: the tone's
   bitstreams at all five corners were bit for bit those of 4 ns, while
   12 ns changed them at ff_cold and ff_hot. The tone takes about 37 s and
   the noiseless tone 25 s at tt. At 8 ns the decimator's testbench, which
   runs the model at its default parameters (OTAs of 35 and 57 MHz gm/C
   with no capacitance on their summing nodes), went unstable and its
   words ran from 0 to full scale. The step is now also held below 2 over
   the fastest node's rate, inside the Runge-Kutta limit of 2.8: 4.2 ns
   for the defaults, and 8 ns at every corner of the design, where that
   product is 1.0 to 1.8.

White noise held per clock
   The first noise source drew a Gaussian sample each clock. With seed 1 the
   2^16-clock record held 2 dB less than its level in the band, so the SNDR
   depended on the seed by about that much. The noise is now a line at every
   multiple of fs/2^16 up to 22 kHz, of equal power and seeded random phase,
   which holds the .noise level in the band exactly.

Comparator run with inductors
   The comparator's run first loaded the DAC with integrators closed by
   1e12 H inductors, and the transient stopped at t = 0 with a time step too
   small. The integrators now run open, since the run lasts only 8 clocks.

Input read at the clock edge
   The model reads its input at each rising edge. When the harness set the
   input in a separate process on the same edge, the order of the two was not
   defined. The harness now sets the input in the process that moves the
   clock, just before each edge.

Decimator
---------

Unknown check on a concatenation
   In Icarus 13, ``$isunknown({dout, dout_valid})`` returned 1 although
   neither signal held X or Z, so the testbench took the unknown branch and
   skipped every word check. It now calls ``$isunknown`` on each signal.

One wrong word counted 64 times
   The first testbench compared ``dout`` between strobes with the
   reference's last word, so one wrong word added a failure on each of the
   next 63 clocks. ``dout`` is now compared with its own value at the last
   strobe, and a wrong word counts once.

Array copy refused
   Icarus 13 refused a whole-array copy between unpacked int arrays, so the
   reference's taps are copied element by element.

Benches
-------

Noise referred through the noise gain
   Dividing the OTA devices' output noise by the signal gain and by
   abs(1 + R1/Rd1 + j 2 pi f R1 C1) made the OTA's density fall above about
   5 MHz, because a source at the gate also sees the zero that C1 puts
   near gm/(2 pi C1). The chopped OTA's estimate needed that density up to
   the chopper's harmonics, so ``int1_noise`` took the OTA's noise as a
   current at its output, from a test current injected there. Reading R1 C1
   from the gain at 1 kHz was also wrong by 2.2 to 3.5 times, because the
   integrator with a 40 dB OTA leaks below about 3.5 kHz. With the chopper
   retired the bench sweeps only the band, where the zero plays no part,
   and refers every device's share to the input by the signal gain.

Loop resistor of the offset bench
   ``int1_offset`` closed its DC loop with a fixed 400 k across each C1
   and took vos_mv = (2/3) Vout, which holds only for Rf = R1 = Rd1. With
   R1 = Rd1 = 200 k the output offset is 5 Vos instead of 3 Vos, and the
   trial cell read bounds of -7.45 and +8.06 mV instead of -4.56 and
   +4.94 mV (30 samples at tt, schematic). Rf is now four pieces of the
   deck's rpiece, which must equal the length of R1's pieces, so the
   factor stays 2/3 at any R1.

Overload recovery criterion
   After 100 clocks at 1.2 FS the loop gives 14 (tt) to 17 (ss_cold) ones
   in a row and is toggling normally by about clock 20, so the first
   400-clock window after the step already holds its mean within 0.02 FS
   of 0.3, and ``overload`` reads 0 clocks. A stuck loop is still caught,
   but the figure does not resolve the recovery time.

Measures lost after reset
   In the ``modulator`` bench the measures of the first transient were gone
   after ``reset`` and the second run. Each run's figures are now written
   to params.txt right after the run.

Stability margin under mismatch
   The first offset bench took the common-mode conductance from a common
   current into both outputs. With unequal halves that current also moves
   the outputs apart, and the figure came out negative or in the tens of mS
   for some seeds. The bench now injects into each output alone, builds the
   2 x 2 output admittance and compares its two eigenvalues.

Vectors of an earlier analysis
   In ``int1_offset`` the second AC run's conductance was not visible
   after the third AC run, because each analysis opens a new plot. The
   vector is read with its plot name (``ac2.gdiff_us``).

Loop gain rises from zero
   C1 blocks DC, so the broken-loop gain of the integrator rises from zero,
   crosses unity near 14 kHz, peaks near 24 dB around 1 MHz and falls
   through unity again near 39 MHz. The first crossing is not a margin.
   ``int1_loop`` and ``int2_loop`` read the phase at the last crossing.

Common-mode loop below unity
   The common-mode loop through C1 never reaches unity gain (its peak is
   about -15 dB at tt), because INV4/5 hold the common mode inside the
   OTA. A margin read at a crossing that does not exist would be a stale
   value, so the loop benches print the common-mode peak gain and print a
   margin only where the gain reaches unity.

Simulation speed
   With a 0.5 ns step limit the whole modulator ran 4 clocks per CPU second.
   A 5 ns limit, with the comparator's edges still resolved by the
   truncation-error control, gives the same bitstreams and means at about
   three times the speed.

CI time on two cores
   With the resized first integrator, ``.ci/run`` on a clean clone took
   1:47:26 under ``taskset -c 0,1`` at commit fb10191, against the 90
   minutes allowed. The spec check took 4459 s and its faults 1809 s. Each
   fault reruns its row at every corner with one core, and
   ``dac_d2_gates`` ran the model bench five times in a row at 6 minutes
   each: 132 s for the transistor means, 38 s for the block runs and 182 s
   for the model's two tone runs in Icarus. The model's Runge-Kutta
   stages looped over its four states by a variable index and called a
   task for each integrator's slopes, and Icarus spent most of its time
   there. Written out by index, with the slopes inline, the model runs the
   tone in 35 s and the noiseless tone in 23 s, with bit for bit the same
   bitstreams at tt (tone, noiseless tone and the +0.3 FS run compared with
   ``cmp``). The model bench now starts the transistor means beside the
   block runs, and took 143 s at tt on two cores. The overload bench
   searched 200 clocks past the step for a 100-clock limit and now
   searches 120, so a recovery past the limit still reads 121 clocks and
   fails. At commit 60c1df2 the same run took 1:24:52, the spec check
   4016 s and the faults 898 s, with every row's figure unchanged.

   The forward input and the model's static transfer added the
   swing sweep to each model bench, the 5120-clock tone at ff_hot and a
   modulator_tone run at tt that now takes 29 minutes of one core. To stay
   inside the 90 minutes, the two circuit faults read ``signoff sim`` of
   one bench at ff_hot instead of every corner, the overload bench
   searches 100 clocks past the step, the swing sweep leaves out the
   comparators and steps 0.1 mV over +-30 mV, and the model's comparator
   run takes steps of at most 50 ps. At commit 9c4d893 the run took
   5181 s under ``taskset -c 0,1``, the spec check 4666 s and the faults
   298 s, 4 minutes inside the limit.

ngspice control language
   A two-argument user function named ``max`` and string comparisons in
   ``if`` did not work in the version here. The benches use ``vecmax``, the
   expression (a + b - abs(a - b))/2 for a minimum, and echo only numeric
   values with ``$&name``.
