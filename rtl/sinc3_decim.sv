`timescale 1ns / 1ps

module sinc3_decim (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bit_in,
    output logic signed [19:0] dout,
    output logic               dout_valid
);

    localparam int RATIO = 64;

    // The integrators wrap around. Because the combs' result (at most 2^18
    // in size) fits in 20 signed bits, the modular arithmetic gives it exactly.
    localparam int WIDTH = 20;

    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [$clog2(RATIO)-1:0] phase;
    logic strobe;

    assign sample = bit_in ? WIDTH'(1) : -WIDTH'(1);

    // integrators at fs
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + sample;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // decimation
    always_ff @(posedge clk) begin
        if (!rst_n)
            phase <= '0;
        else
            phase <= phase + 1'b1;
    end

    assign strobe = phase == RATIO - 1;

    // combs at fs/64
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            dout <= '0;
            dout_valid <= 1'b0;
        end else begin
            dout_valid <= strobe;
            if (strobe) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                dout <= comb3;
            end
        end
    end

endmodule
