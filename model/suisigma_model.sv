`timescale 1ns / 1fs

// Voltages are differential, in volts, and times in seconds. Both integrators
// invert. With each node's own capacitance as a share of C (cp at the summing
// node, co at the OTA's output), and the OTA a transconductor of gm = wz C
// whose output conductance grows with its swing:
//   d(vsum - x)/dt + cp dvsum/dt = g (u - vsum) + gd (vdac - vsum) + gf (uf - vsum)
//                                    summing node: currents into C and cp
//   co dx/dt + wz (vsum + hold(x)) = d(vsum - x)/dt
//                                    output node: C's current meets the OTA's
// hold(x) is the summing-node voltage, sign reversed, that keeps the output
// at x in the steady state: x/a0 plus a polynomial in x from the OTA's static
// transfer, and straight beyond the swing it was fitted over. For small
// signals -x/vsum = a0 (1 - s/wz)/(1 + s/wp), with wp = wz/(a0 (1 + co)).
// The second integrator's forward input uf is the modulator's input with its
// sign reversed. The comparator decides on the sign of x2 at each rising
// edge, and the retimed DAC follows half a clock later.
module suisigma_model #(
  // first integrator
  parameter real G1 = 1.136e6,
  parameter real GD1 = 1.136e6,
  parameter real A1 = 65.0,
  parameter real WP1 = 2.3e6,
  parameter real WZ1 = 2.2e8,
  parameter real CP1 = 0.0,
  parameter real VOS1 = 0.0,
  parameter real H1_2 = 0.0,
  parameter real H1_3 = 0.0,
  parameter real H1_4 = 0.0,
  parameter real H1_5 = 0.0,
  parameter real H1_6 = 0.0,
  parameter real H1_7 = 0.0,
  parameter real X1_FIT = 0.45,

  // second integrator
  parameter real G2 = 4.17e6,
  parameter real GD2 = 1.04e6,
  parameter real A2 = 104.0,
  parameter real WP2 = 1.9e6,
  parameter real WZ2 = 3.6e8,
  parameter real CP2 = 0.0,
  parameter real VOS2 = 0.0,
  parameter real GF2 = 0.0,
  parameter real H2_2 = 0.0,
  parameter real H2_3 = 0.0,
  parameter real H2_4 = 0.0,
  parameter real H2_5 = 0.0,
  parameter real H2_6 = 0.0,
  parameter real H2_7 = 0.0,
  parameter real X2_FIT = 0.45,

  // dac legs, differential, with the bit high and low
  parameter real VD1_HIGH = -0.9,
  parameter real VD1_LOW = 0.9,
  parameter real VD2_HIGH = 0.9,
  parameter real VD2_LOW = -0.9,

  // comparator: td = TD0 + TAU ln(1 V / |x2|), and the retimed edge after the falling clock
  parameter real TD0 = 0.35e-9,
  parameter real TAU = 0.1e-9,
  parameter real T_RETIME = 0.3e-9,

  // input-referred noise of the first integrator, rms in the band
  parameter real NOISE_RMS = 0.0,
  parameter real BAND = 22.0e3,
  parameter real FS = 11.264e6,
  parameter integer NOISE_PERIOD = 65536,
  parameter integer SEED = 1,

  parameter real MAX_STEP = 8.0e-9
) (
  input logic clk,
  input logic rst_n,
  input real inp,
  input real inn,
  output logic bit_out
);

  localparam real CO1 = WZ1 / (A1 * WP1) - 1.0;
  localparam real CO2 = WZ2 / (A2 * WP2) - 1.0;

  // vsum1, x1, vsum2, x2
  real state [0:3];
  real probe [0:3];
  real rate [0:3];
  real k1 [0:3];
  real k2 [0:3];
  real k3 [0:3];
  real vd1, vd2;
  real u_last, t_last, t_switch;
  real input_error, noise_amplitude;
  localparam integer NOISE_LINES = $rtoi(BAND * NOISE_PERIOD / FS);
  real noise_phase [1:NOISE_LINES];
  logic decision, pending;
  integer seed, clocks;
  localparam real PI = 3.14159265358979323846;

  // The noise is a line at every multiple of FS / NOISE_PERIOD up to BAND,
  // of equal power and seeded random phase, so every record of NOISE_PERIOD
  // clocks holds exactly NOISE_RMS in the band. White noise drawn afresh would
  // put a spread of about 1 dB on the band's share in a 2^16-clock record.
  initial begin
    integer line;
    seed = SEED;
    noise_amplitude = NOISE_RMS * $sqrt(2.0 / NOISE_LINES);
    for (line = 1; line <= NOISE_LINES; line = line + 1)
      noise_phase[line] = 2.0 * PI * ($unsigned($random(seed)) % 1000000) / 1.0e6;
  end

  function real noise_at(input integer clock);
    integer line;
    real sum;
    sum = 0.0;
    if (NOISE_RMS == 0.0)
      return 0.0;
    for (line = 1; line <= NOISE_LINES; line = line + 1)
      sum = sum + $cos(2.0 * PI * line * (clock % NOISE_PERIOD) / NOISE_PERIOD + noise_phase[line]);
    return noise_amplitude * sum;
  endfunction

  function real level1(input logic b);
    return b ? VD1_HIGH : VD1_LOW;
  endfunction

  function real level2(input logic b);
    return b ? VD2_HIGH : VD2_LOW;
  endfunction

  // both nodes of one integrator are solved together, from the resistors'
  // current into its summing node
  localparam real DET1 = (1.0 + CP1) * (1.0 + CO1) - 1.0;
  localparam real DET2 = (1.0 + CP2) * (1.0 + CO2) - 1.0;

  // The fastest node of each integrator decays at about this rate. The step
  // stays short of 2 over it, inside the Runge-Kutta stability limit of 2.8,
  // because a fast OTA with little capacitance on its nodes needs less than
  // MAX_STEP.
  localparam real RATE1 = ((1.0 + CO1) * (G1 + GD1) + WZ1 * (1.0 + (1.0 + CP1) / A1)) / DET1;
  localparam real RATE2 = ((1.0 + CO2) * (G2 + GD2 + GF2) + WZ2 * (1.0 + (1.0 + CP2) / A2)) / DET2;
  localparam real FASTEST = (RATE1 > RATE2) ? RATE1 : RATE2;
  localparam real STEP = (MAX_STEP * FASTEST < 2.0) ? MAX_STEP : 2.0 / FASTEST;

  // Each OTA's static transfer, the summing-node voltage (sign reversed) that
  // holds its output at x: the fitted polynomial up to xfit, straight beyond
  // it with the slope at its ends. The polynomial is written out in slopes(),
  // because Icarus runs a function call there at half the speed.
  localparam real H1_1 = 1.0 / A1;
  localparam real H2_1 = 1.0 / A2;
  localparam real SLOPE1_TOP = 1.0 / A1 + X1_FIT * (2.0 * H1_2 + X1_FIT * (3.0 * H1_3 + X1_FIT * (4.0 * H1_4
                               + X1_FIT * (5.0 * H1_5 + X1_FIT * (6.0 * H1_6 + X1_FIT * 7.0 * H1_7)))));
  localparam real SLOPE1_BOTTOM = 1.0 / A1 - X1_FIT * (2.0 * H1_2 - X1_FIT * (3.0 * H1_3 - X1_FIT * (4.0 * H1_4
                                  - X1_FIT * (5.0 * H1_5 - X1_FIT * (6.0 * H1_6 - X1_FIT * 7.0 * H1_7)))));
  localparam real SLOPE2_TOP = 1.0 / A2 + X2_FIT * (2.0 * H2_2 + X2_FIT * (3.0 * H2_3 + X2_FIT * (4.0 * H2_4
                               + X2_FIT * (5.0 * H2_5 + X2_FIT * (6.0 * H2_6 + X2_FIT * 7.0 * H2_7)))));
  localparam real SLOPE2_BOTTOM = 1.0 / A2 - X2_FIT * (2.0 * H2_2 - X2_FIT * (3.0 * H2_3 - X2_FIT * (4.0 * H2_4
                                  - X2_FIT * (5.0 * H2_5 - X2_FIT * (6.0 * H2_6 - X2_FIT * 7.0 * H2_7)))));

  // loop equations at probe[], into rate[]; u is the modulator's input
  task slopes(input real u);
    real current, ota, x, beyond, held;

    // first integrator, with its own offset and noise at the input
    current = G1 * (u + input_error - probe[0]) + GD1 * (vd1 - probe[0]);
    x = probe[1];
    beyond = 0.0;
    if (x > X1_FIT) begin
      beyond = SLOPE1_TOP * (x - X1_FIT);
      x = X1_FIT;
    end else if (x < -X1_FIT) begin
      beyond = SLOPE1_BOTTOM * (x + X1_FIT);
      x = -X1_FIT;
    end
    held = x * (H1_1 + x * (H1_2 + x * (H1_3 + x * (H1_4 + x * (H1_5 + x * (H1_6 + x * H1_7)))))) + beyond;
    ota = -WZ1 * (probe[0] + held);
    rate[0] = ((1.0 + CO1) * current + ota) / DET1;
    rate[1] = (current + (1.0 + CP1) * ota) / DET1;

    // second integrator, driven by x1 and, reversed, by the input
    current = G2 * (probe[1] + VOS2 - probe[2]) + GD2 * (vd2 - probe[2]) - GF2 * (u + probe[2]);
    x = probe[3];
    beyond = 0.0;
    if (x > X2_FIT) begin
      beyond = SLOPE2_TOP * (x - X2_FIT);
      x = X2_FIT;
    end else if (x < -X2_FIT) begin
      beyond = SLOPE2_BOTTOM * (x + X2_FIT);
      x = -X2_FIT;
    end
    held = x * (H2_1 + x * (H2_2 + x * (H2_3 + x * (H2_4 + x * (H2_5 + x * (H2_6 + x * H2_7)))))) + beyond;
    ota = -WZ2 * (probe[2] + held);
    rate[2] = ((1.0 + CO2) * current + ota) / DET2;
    rate[3] = (current + (1.0 + CP2) * ota) / DET2;
  endtask

  // Fourth-order Runge-Kutta over one step, the input linear across it. The
  // four states are written out by index, because Icarus runs this about
  // twice as fast as loops over the arrays.
  task step(input real h, input real ua, input real ub);
    probe[0] = state[0];
    probe[1] = state[1];
    probe[2] = state[2];
    probe[3] = state[3];
    slopes(ua);

    k1[0] = rate[0];
    k1[1] = rate[1];
    k1[2] = rate[2];
    k1[3] = rate[3];
    probe[0] = state[0] + 0.5 * h * k1[0];
    probe[1] = state[1] + 0.5 * h * k1[1];
    probe[2] = state[2] + 0.5 * h * k1[2];
    probe[3] = state[3] + 0.5 * h * k1[3];
    slopes(0.5 * (ua + ub));

    k2[0] = rate[0];
    k2[1] = rate[1];
    k2[2] = rate[2];
    k2[3] = rate[3];
    probe[0] = state[0] + 0.5 * h * k2[0];
    probe[1] = state[1] + 0.5 * h * k2[1];
    probe[2] = state[2] + 0.5 * h * k2[2];
    probe[3] = state[3] + 0.5 * h * k2[3];
    slopes(0.5 * (ua + ub));

    k3[0] = rate[0];
    k3[1] = rate[1];
    k3[2] = rate[2];
    k3[3] = rate[3];
    probe[0] = state[0] + h * k3[0];
    probe[1] = state[1] + h * k3[1];
    probe[2] = state[2] + h * k3[2];
    probe[3] = state[3] + h * k3[3];
    slopes(ub);

    state[0] = state[0] + h / 6.0 * (k1[0] + 2.0 * k2[0] + 2.0 * k3[0] + rate[0]);
    state[1] = state[1] + h / 6.0 * (k1[1] + 2.0 * k2[1] + 2.0 * k3[1] + rate[1]);
    state[2] = state[2] + h / 6.0 * (k1[2] + 2.0 * k2[2] + 2.0 * k3[2] + rate[2]);
    state[3] = state[3] + h / 6.0 * (k1[3] + 2.0 * k2[3] + 2.0 * k3[3] + rate[3]);
  endtask

  // integrate from ta to tb with the dac held, the input going from ua to ub
  task advance(input real ta, input real tb, input real ua, input real ub);
    integer n, i;
    real h;
    if (tb <= ta)
      return;
    n = $rtoi((tb - ta) / STEP) + 1;
    h = (tb - ta) / n;
    for (i = 0; i < n; i = i + 1)
      step(h, ua + (ub - ua) * i / n, ua + (ub - ua) * (i + 1) / n);
  endtask

  function real comparator_delay(input real v);
    real magnitude;
    magnitude = (v < 0.0) ? -v : v;
    if (magnitude < 1.0e-30)
      magnitude = 1.0e-30;
    return TD0 + TAU * $ln(1.0 / magnitude);
  endfunction

  function real input_now();
    return inp - inn;
  endfunction

  always @(posedge clk) begin
    real now, u_now, u_switch, td;
    now = $realtime * 1.0e-9;
    if (!rst_n) begin
      for (int i = 0; i < 4; i = i + 1) state[i] = 0.0;
      decision = 1'b0;
      pending = 1'b0;
      bit_out <= 1'b0;
      vd1 = level1(1'b0);
      vd2 = level2(1'b0);
      clocks = 0;
      input_error = VOS1;
      u_last = input_now();
      t_last = now;
    end else begin
      // the clock just ended, split at the dac edge
      u_now = input_now();
      if (pending && t_switch < now) begin
        u_switch = u_last + (u_now - u_last) * (t_switch - t_last) / (now - t_last);
        advance(t_last, t_switch, u_last, u_switch);
        vd1 = level1(decision);
        vd2 = level2(decision);
        advance(t_switch, now, u_switch, u_now);
        pending = 1'b0;
      end else begin
        advance(t_last, now, u_last, u_now);
      end

      // a decision not reached by the falling edge is lost, and the latch holds
      td = comparator_delay(state[3]);
      if (td < 0.5 / FS)
        decision = state[3] > 0.0;

      clocks = clocks + 1;
      input_error = VOS1 + noise_at(clocks);
      u_last = input_now();
      t_last = now;
    end
  end

  always @(negedge clk) begin
    if (rst_n) begin
      t_switch = $realtime * 1.0e-9 + T_RETIME;
      pending = 1'b1;
      bit_out <= #(T_RETIME * 1.0e9) decision;
    end
  end

endmodule
