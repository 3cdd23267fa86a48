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
       (c = 2.5 w1 T, now 0.25). The model will take the measured delay against x2.
     - ``comparator`` (retiming delay against input amplitude),
       ``modulator_tone``
   * - 9
     - Rows that must hold on the extracted first integrator are judged on
       its schematic while the configuration is of kind models only.
     - high
     - Not built yet. The first integrator gets a layout and a
       configuration of kind analog. Until then each such row shows its
       schematic item on the pending list.
     - pending list (layout)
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
