`timescale 1ns / 1ps

module engine_lfsr #(
    parameter logic [22:0] SEED = 23'h123457
) (
    input  logic clk,
    input  logic rst_n,
    input  logic force_enable,
    input  logic force_value,
    output logic n
);

    logic [22:0] state;
    logic        next_bit;

    // taps at stages 23 and 18, newest bit out
    assign next_bit = state[22] ^ state[17];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else
            state <= {state[21:0], next_bit};
    end

    // n has its own register, so a forced value also changes only at the rising edge;
    // the sequence runs on underneath and resumes where it would have been
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            n <= SEED[0];
        else
            n <= force_enable ? force_value : next_bit;
    end

endmodule
