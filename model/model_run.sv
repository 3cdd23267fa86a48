`timescale 1ns / 1fs

// Runs suisigma_model from reset with a dc level or a sine at its input, as
// the transistor benches do, and writes the bitstream. The block parameters
// come from the command line (iverilog -P), and each is passed down.
module model_run;

  parameter real G1 = 1.136e6, GD1 = 1.136e6, A1 = 65.0, WP1 = 2.3e6, WZ1 = 2.2e8, CP1 = 0.0, VOS1 = 0.0;
  parameter real H1_2 = 0.0, H1_3 = 0.0, H1_4 = 0.0, H1_5 = 0.0, H1_6 = 0.0, H1_7 = 0.0, X1_FIT = 0.45;
  parameter real G2 = 4.17e6, GD2 = 1.04e6, A2 = 104.0, WP2 = 1.9e6, WZ2 = 3.6e8, CP2 = 0.0, VOS2 = 0.0;
  parameter real GF2 = 0.0;
  parameter real H2_2 = 0.0, H2_3 = 0.0, H2_4 = 0.0, H2_5 = 0.0, H2_6 = 0.0, H2_7 = 0.0, X2_FIT = 0.45;
  parameter real VD1_HIGH = -0.9, VD1_LOW = 0.9, VD2_HIGH = 0.9, VD2_LOW = -0.9;
  parameter real TD0 = 0.35e-9, TAU = 0.1e-9, T_RETIME = 0.3e-9;
  parameter real NOISE_RMS = 0.0;
  parameter integer SEED = 1;
  parameter real MAX_STEP = 8.0e-9;

  // input, in units of the 0.9 V differential full scale
  parameter real LEVEL = 0.0;
  parameter real AMPLITUDE = 0.0;
  parameter real TONE_HZ = 0.0;

  // the first rising edge after reset, and the clocks after it
  parameter real FIRST_EDGE = 20.0e-9;
  parameter integer CLOCKS = 1000;

  localparam real FS = 11.264e6;
  localparam real FULL_SCALE = 0.9;
  localparam real VCM = 0.9;
  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD_NS = 1.0e9 / FS;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real inp, inn;
  logic bit_out;
  integer file, edges;

  suisigma_model #(
    .G1(G1), .GD1(GD1), .A1(A1), .WP1(WP1), .WZ1(WZ1), .CP1(CP1), .VOS1(VOS1),
    .H1_2(H1_2), .H1_3(H1_3), .H1_4(H1_4), .H1_5(H1_5), .H1_6(H1_6), .H1_7(H1_7), .X1_FIT(X1_FIT),
    .G2(G2), .GD2(GD2), .A2(A2), .WP2(WP2), .WZ2(WZ2), .CP2(CP2), .VOS2(VOS2), .GF2(GF2),
    .H2_2(H2_2), .H2_3(H2_3), .H2_4(H2_4), .H2_5(H2_5), .H2_6(H2_6), .H2_7(H2_7), .X2_FIT(X2_FIT),
    .VD1_HIGH(VD1_HIGH), .VD1_LOW(VD1_LOW), .VD2_HIGH(VD2_HIGH), .VD2_LOW(VD2_LOW),
    .TD0(TD0), .TAU(TAU), .T_RETIME(T_RETIME),
    .NOISE_RMS(NOISE_RMS), .FS(FS), .SEED(SEED), .MAX_STEP(MAX_STEP)
  ) dut (
    .clk(clk), .rst_n(rst_n), .inp(inp), .inn(inn), .bit_out(bit_out)
  );

  // the input is set just ahead of each clock edge, in the same process, so
  // the model always reads the value at the edge
  task automatic drive();
    real u;
    u = FULL_SCALE * (LEVEL + AMPLITUDE * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9));
    inp = VCM + u / 2.0;
    inn = VCM - u / 2.0;
  endtask

  // reset edge at 1 ps, then the clock from FIRST_EDGE
  initial begin
    drive();
    #0.001 clk = 1'b1;
    #0.001 clk = 1'b0;
    rst_n = 1'b1;
    #(FIRST_EDGE * 1.0e9 - 0.002);
    forever begin
      drive();
      clk = 1'b1;
      #(PERIOD_NS / 2.0);
      drive();
      clk = 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

  // the bit decided at edge k is read at edge k + 1, after the retiming latch
  initial begin
    file = $fopen("bitstream.txt", "w");
    $fwrite(file, "# suisigma bitstream fs=11264000 n=%0d\n", CLOCKS);
    @(posedge rst_n);
    @(posedge clk);
    for (edges = 0; edges < CLOCKS; edges = edges + 1) begin
      @(posedge clk);
      $fwrite(file, "%0d\n", bit_out);
    end
    $fclose(file);
    $finish;
  end

endmodule
