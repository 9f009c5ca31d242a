`timescale 1ns / 1ps

module engine_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic t1,
    input  logic t2,
    input  logic t3,
    input  logic c2h,
    input  logic c2l,
    input  logic c3h,
    input  logic c3l,
    input  logic c4h,
    input  logic c4l,
    input  logic c5h,
    input  logic c5l,
    input  logic f0,
    input  logic f1,
    input  logic f2,
    input  logic f3,
    input  logic f4,
    input  logic f5,
    input  logic f6,
    output logic n
);

    logic signed [9:0] dout;
    logic              dout_valid;
    logic              gain_fault;
    logic              scan_out;

    // tester inputs held inactive
    engine core (
        .clk        (clk),
        .rst_n      (rst_n),
        .therm1     ({t3, t2, t1}),
        .code2      ({c2h, c2l}),
        .code3      ({c3h, c3l}),
        .code4      ({c4h, c4l}),
        .code5      ({c5h, c5l}),
        .flash      ({f6, f5, f4, f3, f2, f1, f0}),
        .n          (n),
        .dout       (dout),
        .dout_valid (dout_valid),
        .gain_fault (gain_fault),
        .test_freeze(1'b0),
        .test_force (2'b00),
        .scan_en    (1'b0),
        .scan_in    (1'b0),
        .scan_out   (scan_out)
    );

    // the words of the front end, which the converter bench corrects itself
    wire              word_valid = core.front.word_valid;
    wire signed [1:0] word_stage1 = core.front.word_stage1;
    wire              word_injection = core.front.word_injection;
    wire signed [7:0] word_backend = core.front.word_backend;

    // a word is complete 4.5 periods after its sample, so five falling edges are kept
    integer file;
    real    sample_time [5];

    initial begin
        file = $fopen("engine_words.txt", "w");
        for (int index = 0; index < 5; index++)
            sample_time[index] = 0.0;
    end

    always @(negedge clk) begin
        if (word_valid) begin
            $fdisplay(file, "%0.3f %0d %0d %0d", sample_time[4], word_stage1, word_injection ? 1 : -1, word_backend);
            $fflush(file);
        end
        for (int index = 4; index > 0; index--)
            sample_time[index] = sample_time[index - 1];
        sample_time[0] = $realtime;
    end

endmodule
