`timescale 1ns / 1ps

module engine_lfsr #(
    parameter logic [22:0] SEED = 23'h123457
) (
    input  logic clk,
    input  logic rst_n,
    output logic n
);

    logic [22:0] state;

    // taps at stages 23 and 18, newest bit out
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else
            state <= {state[21:0], state[22] ^ state[17]};
    end

    assign n = state[0];

endmodule
