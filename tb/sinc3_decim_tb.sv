`timescale 1ns / 1fs

module sinc3_decim_tb;

    localparam real SAMPLE_RATE = 11.264e6;
    localparam real PERIOD = 1.0e9 / SAMPLE_RATE;
    // tone at -6 dBFS
    localparam real TONE = 1000.0;
    localparam real COMMON_MODE = 0.9;
    localparam real PEAK = 0.45;
    localparam real PI = 3.14159265358979;

    localparam int RATIO = 64;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam int FULL_SCALE = RATIO * RATIO * RATIO;
    localparam int HISTORY = 256;

    // The newest bit in a word was sampled this many edges before the edge
    // that loads dout: two for the registered integrators, one for dout.
    localparam int LAG = 3;

    localparam int START_RESET = 4;
    localparam int FIRST_RUN = 30011;
    localparam int MIDDLE_RESET = 5;
    localparam int SECOND_RUN = 40000;
    localparam int RESTART = START_RESET + FIRST_RUN;
    localparam int LAST_CLOCK = RESTART + MIDDLE_RESET + SECOND_RUN;

    localparam int REPORTED = 10;

    logic clk = 1'b0;
    logic model_rst_n = 1'b0;
    logic rst_n = 1'b0;
    real inp = COMMON_MODE;
    real inn = COMMON_MODE;
    logic model_bit;
    logic bit_in = 1'b0;
    logic signed [19:0] dout;
    logic dout_valid;

    suisigma_model modulator (
        .clk(clk),
        .rst_n(model_rst_n),
        .inp(inp),
        .inn(inn),
        .bit_out(model_bit)
    );

    sinc3_decim dut (
        .clk(clk),
        .rst_n(rst_n),
        .bit_in(bit_in),
        .dout(dout),
        .dout_valid(dout_valid)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // The bit is taken three quarters into each clock, so that the model's
    // output delay cannot race the decimator's sampling edge.
    always @(posedge clk) begin
        #(0.75 * PERIOD);
        bit_in = model_bit;
    end

    // reference taps: three 64-tap boxcars convolved
    int taps[TAPS];
    int partial[TAPS];
    int tap_sum;

    initial begin
        for (int n = 0; n < TAPS; n++)
            taps[n] = n == 0;
        repeat (3) begin
            for (int n = 0; n < TAPS; n++)
                partial[n] = taps[n];
            for (int n = 0; n < TAPS; n++) begin
                taps[n] = 0;
                for (int k = 0; k < RATIO && k <= n; k++)
                    taps[n] += partial[n - k];
            end
        end

        tap_sum = 0;
        for (int n = 0; n < TAPS; n++)
            tap_sum += taps[n];
        if (tap_sum != FULL_SCALE)
            $fatal(1, "reference taps sum to %0d, not %0d", tap_sum, FULL_SCALE);
    end

    // reference input history, restarted by every reset
    int history[HISTORY];
    int edges = 0;
    logic signed [19:0] held = '0;
    logic reset_seen = 1'b0;
    logic reset_edge = 1'b0;

    always @(posedge clk) begin
        if (!rst_n) begin
            edges = 0;
            held = '0;
            reset_seen = 1'b1;
            reset_edge = 1'b1;
        end else begin
            history[edges % HISTORY] = bit_in ? 1 : -1;
            edges++;
            reset_edge = 1'b0;
        end
    end

    function automatic int reference(int newest);
        int sum = 0;
        for (int k = 0; k < TAPS && k <= newest; k++)
            sum += taps[k] * history[(newest - k) % HISTORY];
        return sum;
    endfunction

    // checks, half a clock after each edge
    int clocks = 0;
    int failures = 0;
    int checked = 0;
    int highest = 0;
    int lowest = 0;
    int word;

    task automatic fail(string what);
        failures++;
        if (failures <= REPORTED)
            $display("clock %0d: %s", clocks, what);
    endtask

    always @(negedge clk) begin
        clocks++;

        if (reset_seen) begin
            if ($isunknown(dout) || $isunknown(dout_valid)) begin
                fail($sformatf("unknown output, dout %b, dout_valid %b", dout, dout_valid));
            end else if (reset_edge) begin
                if (dout != 0 || dout_valid)
                    fail($sformatf("in reset, dout %0d, dout_valid %b", dout, dout_valid));
            end else if (edges % RATIO == 0) begin
                word = reference(edges - 1 - LAG);
                checked++;
                highest = word > highest ? word : highest;
                lowest = word < lowest ? word : lowest;
                if (!dout_valid)
                    fail($sformatf("word %0d after reset has no dout_valid", edges / RATIO - 1));
                else if (dout != word)
                    fail($sformatf("word %0d after reset, dout %0d, reference %0d",
                                   edges / RATIO - 1, dout, word));
                held = dout;
            end else begin
                if (dout_valid)
                    fail($sformatf("dout_valid at edge %0d after reset", edges - 1));
                if (dout != held)
                    fail($sformatf("dout moved from %0d to %0d between words", held, dout));
            end
        end

        // stimulus
        model_rst_n = clocks >= START_RESET;
        rst_n = clocks >= START_RESET && !(clocks >= RESTART && clocks < RESTART + MIDDLE_RESET);
        inp = COMMON_MODE + 0.5 * PEAK * $sin(2.0 * PI * TONE * clocks / SAMPLE_RATE);
        inn = 2.0 * COMMON_MODE - inp;

        if (clocks == LAST_CLOCK) begin
            if (highest < 0.4 * FULL_SCALE || highest > 0.6 * FULL_SCALE
                    || lowest > -0.4 * FULL_SCALE || lowest < -0.6 * FULL_SCALE)
                $fatal(1, "the model's bitstream does not carry the -6 dBFS tone: words from %0d to %0d",
                       lowest, highest);
            $display("failures = %0d", failures);
            $display("checked = %0d", checked);
            $finish;
        end
    end

endmodule
