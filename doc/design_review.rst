Design review
=============

The plan was read against the specification for ordinary operation, limits
and mode changes, and the budgets, and later for a second time by case.
Neither round simulated anything. Each finding below gives the failing case,
its severity, what was changed, and the bench or run that now covers it. A
bench named here runs in ``signoff run signoff/suisigma.toml`` at the corners
that its row states.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - OTA loaded gain. The Nauta load cancels g4 against g3 but not the
       output conductances, so with L = 0.5 um the gain is near the
       intrinsic gain of one inverter divided by three, far below 36 dB.
       Fast and hot at 1.89 V is the worst gain corner.
     - high
     - Channels longer than 0.5 um, and INV3/6 made slightly stronger than
       INV4/5 so that part of the output conductance is cancelled.
     - ``ota_gain`` at all five corners, ff_hot read first
   * - 2
     - Output common mode. The summing nodes sit at 0.9 V whatever VDD is,
       so at 1.71 V and 1.89 V the OTA input is 45 mV off VDD/2 and the
       inverter trip point moves further with process and temperature. A CM
       gain g1/(g3 + g4) of 2 moves the output CM past 80 mV.
     - high
     - INV3..6 sized against INV1/2 for a CM gain well below 1, and the
       trip point centred with the P/N ratio.
     - ``modulator`` CM rows at ss_cold (1.71 V) and ff_hot (1.89 V), and
       at the other corners
   * - 3
     - The offset cannot be read from an operating point of the
       integrator, because C1 blocks DC and the OTA output goes to a rail.
     - high
     - The offset bench closes a DC loop with kit resistors across each C1,
       holds the DAC inputs static and balanced, and refers the output
       offset to the modulator input as finding 10 states.
     - ``int1_offset``, 30 seeds at tt
   * - 4
     - A single voltage injection at the high-impedance Nauta output
       misreads the loop gain near crossover.
     - medium
     - Middlebrook's double injection (voltage and current), with the CM
       loop's margin printed beside the DM margin.
     - ``int1_loop``, ``int2_loop`` at all five corners
   * - 5
     - With 2^13 clocks and a Blackman-Harris window the 22 kHz band holds
       16 bins, half of them in the main lobe of a 5 kHz tone.
     - medium
     - The transistor tone record uses a Hann window with the tone placed
       coherently, and its length is set from the measured simulation
       speed. The model record keeps 2^16 clocks with Blackman-Harris.
     - ``modulator_tone`` at tt, and the SNDR unit tests
   * - 6
     - The CPU time of the transistor tone run was unknown and could exceed
       what CI allows.
     - medium
     - The clocks per CPU second of the whole modulator were measured and
       the record length was set from them (see the README).
     - first CI run, README results table
   * - 7
     - A latched Nauta load (g3 > g4 + go) or a metastable comparator can
       hide behind a failed operating point that silently becomes a
       transient one.
     - medium
     - The stability margin is printed per corner and per mismatch seed,
       start-up is a supply ramp with the clock running, and idle current
       is taken from a transient.
     - ``startup`` and ``ota_gain`` at all five corners, ``int1_offset``
       per seed
   * - 8
     - The comparator's decision delay grows as x2 shrinks (about 2 ns per
       e-fold at ss_cold), and with the SR latch driving the DAC directly
       the DAC edges move like clock jitter that the loop does not shape.
     - high
     - A retiming latch, transparent while the clock is low, follows the SR
       latch, so the DAC switches a fixed half period after each decision.
       The second integrator's DAC weight was retuned for that delay
       (c = 2.5 w1 T, now 0.25). The model takes the measured decision time
       against x2 and the DAC edge after the falling clock at each corner.
     - ``comparator`` (retiming delay against input amplitude),
       ``modulator_tone``, ``model`` at all five corners
   * - 9
     - Rows that must hold on the extracted first integrator are judged on
       its schematic while the configuration is of kind models only.
     - high
     - The first integrator is drawn and has a configuration of kind
       analog, signoff/int1.toml, and every bench that holds it simulates
       its extraction.
     - ``signoff run signoff/int1.toml`` (DRC, LVS, extraction), every
       bench of signoff/suisigma.toml
   * - 10
     - The offset referred through the noise gain reports the OTA's own
       offset, while the modulator input sees Vos (1 + R1/Rd1), twice as
       much.
     - high
     - ``int1_offset.vos_mv`` is the summing-node offset times
       (1 + R1/Rd1), referred to inp/inn, and the whole OTA (INV1..6) is
       budgeted at 1.25 mV sigma.
     - ``int1_offset``, 30 seeds at tt
   * - 11
     - With x1 = -(w1/s)(u + d) and x2 = -(w2/s)(x1 + c d) the inner
       feedback path is positive whenever the outer one is negative, so no
       single DAC polarity makes the loop stable.
     - high
     - The loop is x2 = -(w2/s)(x1 - c d). The dac drives d2p/d2n with the
       opposite polarity to d1p/d1n at the integrators' dacp/dacn ports.
     - ``modulator`` mean rows at all five corners

Second round
------------

The second revision of the plan (a chopped first OTA, loop-break ports on
both integrators, a chopper clock cell, a noise estimate and recovery
runs) was read against the specification by a reviewer who had no part in
it. Cases 12 to 16 were measured on the landed circuit before that
revision, and cases 17 to 20 come from the reading. The last column names
the run that now covers each case, and the fix column says where the fix
was tried and dropped.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - First integrator offset 45.5 mV (3 sigma) at tt and 49.1 mV at
       ss_cold, against 9 mV. Scaling the nmos to 5 times its W and L gave
       17.1 mV, and 8.6 mV needed more than 10 pF of gate area on each OTA
       output.
     - high
     - Chopping at fs/2 took it to 0.36 mV, but the chopped integrator did
       not hold the tone's SNDR (cases 17 and 29) and was dropped. Five
       times the nmos area gave 16.9 mV and missed the common-mode row.
       The first OTA on nfet_01v8 nmos 6 um long with 4 um pmos (cases 32
       and 39) gives 6.23 mV (3 sigma bounds -6.23 and +5.71 mV) with
       int1 extracted, and the row is met.
     - ``int1_offset``, 30 samples at tt
   * - 13
     - In-band noise of the first integrator 171 uVrms at tt, 99 % nmos
       flicker, 80 % of it in INV3..6. At -6 dBFS that alone limits the
       SNDR to 65.4 dB.
     - high
     - Chopping (dropped, case 17). Five times the nmos area gave 52 uVrms
       but missed the common-mode row. The resized first OTA gives
       36.1 uVrms at tt and 39.2 at ss_hot with int1 extracted, under its
       own row's 40 uVrms, and the model's SNDR reads 77.1 to 78.7 dB.
     - ``int1_noise`` at all five corners, row int1_noise_in_band;
       ``model`` at all five corners, row sndr
   * - 14
     - The stability inequality is negative in 13 of 30 mismatch samples
       at ss_cold (-0.32 % to +0.51 %, nominal 0.108 %).
     - high
     - A 3 sigma margin would cost the 30 dB gain rows, so start-up and
       overload recovery are run on every mismatch sample at ss_cold. The
       resized first OTA, at a boost of 0.5 %, is positive in all 30
       samples at ss_cold with int1 extracted (0.117 to 0.263 %); at
       0.7 % one sample read -0.007 %.
     - ``startup`` and ``overload``, 30 samples at ss_cold; ``int1_offset``
       at ss_cold (stab_pct per sample), run outside CI
   * - 15
     - Thin margins: int1_ota_cm 78.5 mV at ss_cold, int1_ota_gain 31.0 dB
       at ff_hot. Extraction and switches in the OTA path can take them.
     - medium
     - The resized first OTA reads 72.59 mV at ss_cold and 70.86 mV at
       ff_hot, and 36.31 dB at ff_hot, with int1 extracted.
     - ``modulator`` and ``ota_gain`` at all five corners
   * - 16
     - The loop benches broke the loop in separate views of the
       integrators, so a drawn int1 would have had its margin read on a
       schematic view.
     - high
     - int1 and int2 have otap/otan ports, joined to outp/outn in the
       modulator. The benches break the loop there, and the separate
       views are gone.
     - ``int1_loop``, ``int2_loop`` at all five corners
   * - 17
     - Each chop edge moves charge at the input and output switches, and
       the OTA must slew its own output nodes from +x1 to -x1. A chop
       below fs/2 folds shaped noise into the band, and even at fs/2 the
       edges act as a leak that the tone run sees and .noise does not.
     - high
     - Chopped at fs/2 with every edge at one clock phase. The effective
       DC gain with the chopper running was 18 to 20 dB and the tone run
       gave 70.2 dB at best, so the unchopped OTA was kept.
     - design notes, tone runs at tt
   * - 18
     - A margin of 3 sigma on the stability inequality at ss_cold would
       cut the ff_hot gain to about 20 dB.
     - high
     - Recovery is shown instead (case 14). No sample latched. On the
       schematic, start-up missed by one clock on one of the 30 samples at
       ss_cold, and one sample settled after the overload with its mean
       0.035 FS off, which is its offset. With the first integrator
       extracted both rows are met: 42 and 19 clocks at worst.
     - ``startup``, 30 samples at ss_cold
   * - 19
     - Folding the integrator's input-referred density at the chop
       harmonics overstates each term by 1 + 3.8 k^2, because the noise
       gain there is not 2.
     - medium
     - The OTA's own noise was taken as a current at its output and folded
       there. With the chopper dropped (case 29), the estimate, its folding
       code and their tests are retired, and ``int1_noise`` reads the band
       only.
     - ``int1_noise``
   * - 20
     - The README said that a half-clock delay sets c = 2.5 w1 T, but that
       is the full-clock value, so the loop does not realise
       (1 - z^-1)^2.
     - low
     - The README states the noise transfer function that the built
       coefficients realise.
     - README loop section

Layout
------

The drawn first integrator (layout/int1.tcl) was read case by case against
the specification and the plan while it was drawn. Each case names the
check or the extracted run that now covers it. Every bench that includes
int1 simulates its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The plan draws two choppers symmetric about the axis, with their
       phase wiring crossing both halves equally and the summing nodes
       shielded from ph1/ph2. The landed first integrator is not chopped.
     - low
     - No chopper and no clock line is drawn in int1, so the summing nodes
       run next to no clock. They are kept to the m2 track that joins the
       resistor bank to the INV1/2 gates and one m3 strap up to the
       capacitor's top plate.
     - ``lvs`` (the cell has no clock ports), ``pex``
   * - 22
     - A gradient across INV1/2 gives an offset, and their nmos fingers
       are narrow enough that splitting them changes their current.
     - high
     - INV1/2 are common-centroid, ABBA in the nmos row and ABBAABBA in
       the pmos row, with dummies at the row ends. Every finger of the
       resized OTA is at least 12 um wide, in its widest model bin.
     - ``lvs``, ``int1_offset`` on 30 samples at tt
   * - 23
     - The load pairs INV3/6 and INV4/5 must match for the stability
       inequality, whose margin is 0.1 % at ss_cold.
     - high
     - Every load device is two fingers, and every pair is interleaved
       about the axis in both the pmos and the nmos rows, so a gradient
       along a row moves both halves alike. At the landed boost of 0.5 %
       OTA1's stability margin reads 0.188 % at ss_cold extracted, 0.197 to
       0.293 % over the 30 samples at tt and 0.117 to 0.263 % over 30
       samples at ss_cold.
     - ``ota_gain`` at all five corners, ``int1_offset`` (stab_pct per
       sample)
   * - 24
     - The extraction rounds widths to 0.01 um, so the boost of INV3 over
       INV4 simulated on the schematic was not the one drawn.
     - high
     - The drawn sizes are on a 0.01 um grid, in the schematic too, with
       the nmos boost at 0.5 % (20.08 against 19.98 um).
     - ``lvs`` (sizes within 1 %), ``ota_gain`` extracted
   * - 25
     - The schematic's estimated wire loads in int1 would be counted twice
       once the extraction is simulated, and ideal capacitors fail LVS.
     - medium
     - They are gone from int1. int2 keeps its own, because it is not
       drawn.
     - ``lvs``, ``pex``, ``modulator`` CM rows extracted
   * - 26
     - R1 and Rd1 must match between the p and n halves, and their
       segments' gradient must not unbalance the input against the DAC.
     - medium
     - The 16 segments are interdigitated so that all four chains have
       their centroid on the same slot, between two dummies tied to vss.
     - ``lvs`` (series segments merged), ``modulator`` mean rows
   * - 27
     - The thin margins of case 15 could go with the extraction's
       capacitance on the OTA outputs and the summing nodes.
     - medium
     - Read on the extracted netlist of the resized OTA at all five
       corners: int1_ota_cm 72.59 mV at ss_cold, int1_ota_gain 36.31 dB at
       ff_hot, int1 phase margin 90.87 deg at ss_cold, all met. The
       extraction holds 1004.6 fF of wiring, about 118 fF of it from each
       summing node to its output (5.3 % of C1).
     - ``modulator``, ``ota_gain``, ``int1_loop``
   * - 28
     - A gate finger on the wrong summing node leaves a working but
       unbalanced OTA that a simulation at the nominal sample may not
       show.
     - medium
     - LVS compares every finger's gate. The planted layout fault ties the
       second INV1 pmos finger to sumn.
     - ``lvs``, fault tests/faults/int1_gate_sumn.patch in
       signoff/int1.toml

Third round
-----------

The third revision of the plan dropped the chopper and sized the first OTA
from the trip-point drift of its inverters. Cases 29 to 32 were measured on
the project with the lvt first OTA (operating points of self-biased
inverters, the model with only its noise level changed, and the kit's
mismatch parameters), cases 33 to 37 come from a reader who had no part in
the plan and simulated nothing, and cases 38 and 39 were measured on trial
netlists of int1 to settle case 33.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 29
     - With the first OTA chopped at fs/2, each edge swaps the OTA's own
       output nodes, a conductance of 2 Co fs. With Co near 1.5 pF and
       gm1 near 0.5 mS the gain with the chopper running is at most about
       15, and 18 to 20 dB was measured, with the tone at 70.2 dB.
     - high
     - The chopper is out. A single-stage OTA has no low-swing node at
       which to chop. Its estimate in ``int1_noise``, the folding code
       and the model's chop parameter are gone.
     - design notes, "Chopped first integrator"
   * - 30
     - The trip point of a self-biased lvt inverter moves by +-56 to
       59 mV between ss_cold and ff_hot at the lengths of the lvt OTA,
       +-53 to 55 mV with 0.5 um pmos and +-60 to 66 mV with longer pmos.
       nfet_01v8 nmos with pfet_01v8_lvt pmos move 31 to 45 mV.
     - high
     - The lengths and r of the first OTA are chosen from the drift
       table.
     - ``make drift`` (doc/trip_drift.csv)
   * - 31
     - The model with only the noise level changed gives 72.9 dB at
       70 uVrms (tt) and 72.3 dB (ff_hot), and the noise is 1.35 times
       higher at ff_hot than at tt.
     - high
     - The in-band noise is held under the own row's 40 uVrms at every
       corner: 34.28 to 39.22 uVrms with int1 extracted, and the model's
       SNDR reads 77.08 to 78.67 dB.
     - ``int1_noise`` and ``model`` at all five corners
   * - 32
     - The kit's vth0 mismatch slopes are 5.46 mV um (nfet_01v8_lvt),
       3.36 (nfet_01v8), 13.9 (pfet_01v8_lvt) and 5.86 (pfet_01v8), so the
       pmos term sets much of the offset and of the spread of the
       stability margin.
     - medium
     - nfet_01v8 nmos 6 um long and pmos 4 um long in every inverter of
       the first OTA: 6.23 mV (the larger 3 sigma bound) with int1
       extracted.
     - ``int1_offset``, 30 samples at tt
   * - 33
     - The gain is about r / m, with m the stability margin, and the
       common-mode row bounds r from above. With lvt nmos and 0.5 um pmos
       both bounds meet at r = 0.20, and longer pmos need r below 0.18.
     - high
     - r = 0.30 with nfet_01v8 nmos, the window worked on the schematic
       from both rows before the layout was drawn. Extracted, at the
       landed boost of 0.5 %: 36.31 dB at ff_hot, OTA1's margin 0.188 % at
       ss_cold and a common mode of 72.59 mV.
     - ``ota_gain`` and ``modulator`` at all five corners
   * - 34
     - The noise score is optimistic by about 1.3 times, and the
       resistors' 25 uVrms does not scale with the OTA.
     - high
     - The noise was read from ``int1_noise`` on the schematic before
       drawing (36.30 uVrms at tt, 39.33 at ss_hot), and again at the five
       corners with int1 extracted.
     - ``int1_noise`` at all five corners
   * - 35
     - Short load pmos would raise the offset and widen the spread of the
       stability margin that the start-up run on 30 samples at ss_cold
       sees.
     - medium
     - Load pmos 4 um long. Start-up, overload recovery and the offset
       were run on the resized schematic before drawing, and again with
       int1 extracted: start-up 27 to 28 clocks and overload recovery 0
       to 7 clocks over the 30 samples at ss_cold.
     - ``startup`` and ``overload`` on 30 samples at ss_cold,
       ``int1_offset``
   * - 36
     - More gate area at a lower gm1 moves the int1 loop's crossing from
       39 MHz to near 20 MHz, below the plan's 2 fs line.
     - low
     - The line is replaced by what it protects. With int1 extracted the
       loop crosses at 5.3 to 7.9 MHz with 90.9 to 92.3 deg, the tone run
       reads 82.26 dB and the noiseless model 84.64 to 91.31 dB.
     - ``int1_loop``, ``modulator_tone``, ``model``
   * - 37
     - The plan gave CI both 90 and near 120 minutes on 2 cores.
     - low
     - Measured on 2 cores, in the README: 3545 s (59 minutes) for a
       clean-clone run of commit 4cf3eb9, 3650 s (61 minutes) for
       e565726, and 4163 s (69 minutes) for dc73dc1 with three drawn
       blocks, within the 120-minute limit.
     - ``.ci/run`` under ``taskset -c 0,1``
   * - 38
     - lvt nmos with 0.5 um pmos, Ln = 6 um, r = 0.2 and a 2 % boost give
       a stability margin of 1.86 % at ss_cold to 3.39 % at ff_hot, so 15
       to 20 dB of gain at every corner.
     - high
     - The first OTA takes nfet_01v8 nmos, and the datasheet says so.
     - design notes, "Lvt nmos in the first OTA"
   * - 39
     - The first cut on nfet_01v8 nmos (r = 0.3, nmos 5 um and pmos 3 um
       long) met every row on the schematic, but its common mode sat at
       74.8 mV at ss_cold, the model's agreement on its limit, and the
       OTA's gate area was three times the lvt OTA's.
     - medium
     - Lengths of 6 um (nmos) and 4 um (pmos) and both P/N ratios
       raised, which put the common mode at 72.59 mV (ss_cold) and
       70.86 mV (ff_hot) with int1 extracted, and the cell was drawn again
       in 78.8 x 121.4 um. The agreement read 0.01 FS at a boost of 0.7 %;
       at the landed 0.5 % it reads 0.015 FS at ff_cold, on its limit
       again (400-clock means step by 0.005 FS).
     - every row at all five corners with int1 extracted

Comparator and DAC layout
-------------------------

The drawn comparator (layout/comparator.tcl) and DAC (layout/dac.tcl) were
read case by case against the specification and the plan while they were
drawn. Cases 40 to 44 name the check or the extracted run that covers
each. Every bench that includes either block simulates its extracted
netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 40
     - Unequal wiring on fn and fp or on outn and outp gives the
       comparator an offset that its 1 mV decisions see. The first layout
       read -28.5 mV, from the clock's coupling onto outp.
     - high
     - The StrongARM and its first two buffers are one island, a mirror
       image about its axis, with the input pair in ABBA order, the tail
       in two halves, fn and fp swapping tracks at the axis and the clock
       entering through symmetric risers. fn and fp differ by 12.8 aF and
       outn and outp by 1.6 aF in the extraction, and no decision is
       wrong down to 1 mV at any corner.
     - ``comparator`` (comparator_errors), ``pex``
   * - 41
     - The comparator's wiring slows its decision and the retimed DAC
       edge, which the loop's coefficients assume half a clock after the
       decision.
     - medium
     - The delay at 1 mV is 2.23 ns at ss_cold (9 ns allowed) and the DAC
       edge moved 0.2 to 0.4 ns later, against a half clock of 44.4 ns.
       The model fits TD0, TAU and the DAC edge from the drawn block, and
       its SNDR moved by less than 0.7 dB at every corner.
     - ``comparator`` (comparator_delay_1mv, comparator_retime_spread),
       ``model``
   * - 42
     - The model's comparator run asked for decisions at 0.1 mV, below the
       drawn comparator's offset, and at ss_cold and ss_hot it voided the
       model bench.
     - medium
     - The run decides at 100, 10, 3 and 1 mV, as low as the comparator
       bench.
     - ``model`` at all five corners
   * - 43
     - Unequal DAC legs or reference paths give the two feedback paths
       different levels or edges, which the loop does not shape.
     - medium
     - The four legs are drawn and wired alike in one row, with dummies
       at the ends, and each reference reaches every leg through a tree
       of equal branches. The worst skew reads 0.053 ns and the worst
       level error 0.54 mV, extracted.
     - ``dac`` (dac_skew, dac_levels), ``modulator`` mean rows
   * - 44
     - A planted fault in the DAC's schematic alone no longer changes what
       the benches simulate once the DAC is extracted, and the estimated
       wire loads of both blocks would be counted twice.
     - medium
     - tests/faults/dac_d2_gates.patch swaps the d2 legs' gates in the
       layout, the schematic and its netlist alike and is built by
       ``make gds``. The wire loads are gone from both schematics, and
       each block has a planted LVS fault of its own.
     - ``faults`` in signoff/suisigma.toml, signoff/comparator.toml and
       signoff/dac.toml, ``lvs``

Fourth round
------------

The fourth revision of the plan lowers the first integrator's noise and
offset for the stretch rows, then draws the whole modulator as one macro
and adds the figures of a codec's datasheet. Cases 45 to 51 were measured
on the project at commit 74ed8d3 and on a trial netlist of int1 (R1 = Rd1
= 200 k, C1 = 4.4 pF, OTA1's fingers about 1.41 times in W and L, Rd2 =
1.43 M), and cases 52 to 56 come from a reader who had no part in the
plan. Cases 51, 53, 54 and 56 concern the drawn macro and the
characterisation, which are not built yet, and say so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 45
     - 80 dB at -6 dBFS allows 31.8 uVrms of in-band error in all. The
       first integrator gave 34.3 to 39.2 uVrms (OTA 24.7 to 28.0,
       resistors 21.5 to 28.1) and the quantisation 8.4 to 17.6 uVrms, so
       sndr_stretch read 77.71 dB at ff_hot.
     - high
     - R1 = Rd1 = 120 k with C1 = 7.33 pF, the load nmos at 2.5 times and
       the INV1/2 nmos at 1.5 times their gate area: 22.43 to 25.24 uVrms
       with int1 extracted (resistors 11.91 to 15.58, OTA 17.68 to 20.11). The
       own row int1_noise_in_band is held to 26 uV.
     - ``int1_noise`` at all five corners (int1_noise_in_band);
       sndr_stretch
   * - 46
     - c = 0.25 is a resistor ratio while w1 T follows the RC product
       (0.074 to 0.123), so c / (w1 T) moves the NTF, and the noiseless
       model read 85.1 to 85.2 dB at the fast corners.
     - high
     - c = 0.28 (Rd2 = 1.43 M), taken from the model with each corner's
       parameters of the resized cell at c = 0.25, 0.28, 0.30 and 0.32:
       0.28 gave the best worst corner with the noise estimate (81.0 dB
       at ff_hot, schematic). With int1 extracted the noiseless model
       reads 86.12 to 91.95 dB.
     - ``model`` at all five corners (sndr, sndr_stretch)
   * - 47
     - With the resized OTA the model's two-pole fit missed the integrator
       runs at 50 kHz by up to 40 % and the model bench stopped at tt,
       ss_cold and ss_hot.
     - high
     - The model's OTA is a pole and the right-half-plane zero gm/C of
       its integrating capacitor, fitted from runs at 1 Hz, 22 kHz,
       100 kHz, 500 kHz, 2 MHz, fs/2 and fs. The fit passes its own 10 %
       check at every corner.
     - ``model`` at all five corners; tests/test_model.py
   * - 48
     - ``int1_offset`` closed its DC loop with 400 k across C1 and took
       vos as 2/3 of the output, which holds only for Rf = R1 = Rd1.
     - medium
     - Rf is four pieces of the deck's rpiece, which follows R1's pieces
       (29.86 um), and the deck states the factor.
     - ``int1_offset``
   * - 49
     - The OTA's summing-node offset fell only from 0.82 to 0.74 mV sigma
       for about twice the gate area, so its largest term seemed not to
       scale with area.
     - high
     - A table of each device's share (design notes, "Offset by
       device") shows that every term scales with gate area and that the
       load pmos carried 58 % of the variance. Doubling every device gave
       0.585 mV, not 0.74. The load pmos are 1.34 times their first cut's
       area, 5.1 um long: 4.12 mV from the table and 4.20 mV in the
       row with int1 extracted.
     - ``int1_offset`` (int1_offset, int1_offset_stretch)
   * - 50
     - Longer devices move the trip points, and the first OTA's common
       mode read 78.1 mV at ss_cold on the trial.
     - medium
     - The load pmos widths centre it again: 72.49 mV at ss_cold and
       72.54 mV at ff_hot with int1 extracted.
     - ``modulator`` at all five corners (int1_ota_cm)
   * - 51
     - A listed parent with drawn children in a configuration of kind
       models is untried.
     - medium
     - Not built yet: the drawn macro comes with its own configuration.
     - none yet
   * - 52
     - Doubling every OTA1 device gave at least 12250 um2 against the
       11000 um2 row.
     - high
     - Floorplan first: the resistor bank is 45 by 25 um at 120 k, the
       gate area went to the load nmos and the load pmos only, and C1's
       sixteen units lie over the OTA rows and the bank. The cell is
       108.1 by 98.45 um, 10644 um2.
     - ``signoff run signoff/int1.toml`` (int1_area, DRC, LVS)
   * - 53
     - With the top drawn, the model bench's own transistor runs would
       compare the model with a top that has no wiring.
     - high
     - Not built yet: the drawn macro comes with it.
     - none yet
   * - 54
     - A first test of the drawn top with only its placements cannot
       match in LVS.
     - medium
     - Not built yet: the drawn macro comes with it.
     - none yet
   * - 55
     - The trial missed its own budget on both halves (28.3 uVrms, 87.5 dB
       noiseless), and area alone would put the slow corners' int1 loop
       crossing near 2.1 MHz.
     - medium
     - Resistance first, then area in the load devices: the crossing
       reads 3.76 MHz at its lowest (ss_hot), extracted, and the noise
       25.24 uVrms. The noiseless model misses its 88.5 dB budget at
       ff_hot only (86.12 dB), where the second OTA's 32.5 dB sets it
       (89.6 dB with that OTA ideal, model on the schematic), and
       sndr_stretch reads 80.41 dB at its worst.
     - ``int1_noise``, ``int1_loop`` and ``model`` at all five corners
   * - 56
     - The characterisation as first written would add about 104 minutes
       of CPU time to CI.
     - medium
     - Not built yet. The README gives this revision's CI time on two
       cores.
     - ``.ci/run`` under ``taskset -c 0,1``
   * - 57
     - Transistor tone at ff_hot read 70.59 dB: the OTAs lose gain with
       swing, which the model (80.41 dB) left out.
     - high
     - Input fed forward to int2, C2 doubled; the model takes each OTA's
       static transfer.
     - tone_sndr_ff_hot, ``model``
