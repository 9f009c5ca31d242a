`timescale 1ns / 1ps

module engine_front (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [2:0]        therm1,
    input  logic [1:0]        code2,
    input  logic [1:0]        code3,
    input  logic [1:0]        code4,
    input  logic [1:0]        code5,
    input  logic [6:0]        flash,
    input  logic              force_enable,
    input  logic              force_value,
    output logic              reset_sync_n,
    output logic              n,
    output logic              word_valid,
    output logic signed [1:0] word_stage1,
    output logic              word_injection,
    output logic signed [7:0] word_backend
);

    logic rst_sync_n;

    engine_reset_sync reset_sync (
        .clk       (clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_sync_n)
    );

    assign reset_sync_n = rst_sync_n;

    engine_lfsr lfsr (
        .clk         (clk),
        .rst_n       (rst_sync_n),
        .force_enable(force_enable),
        .force_value (force_value),
        .n           (n)
    );

    // capture at the end of the phase after the comparators fire
    logic [2:0] therm1_capture;
    logic [1:0] code2_capture, code3_capture, code4_capture, code5_capture;
    logic [6:0] flash_capture;
    logic       capture_valid;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            therm1_capture <= '0;
            code3_capture <= '0;
            code5_capture <= '0;
            flash_capture <= '0;
            capture_valid <= 1'b0;
        end else begin
            therm1_capture <= therm1;
            code3_capture <= code3;
            code5_capture <= code5;
            flash_capture <= flash;
            capture_valid <= 1'b1;
        end
    end

    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            code2_capture <= '0;
            code4_capture <= '0;
        end else begin
            code2_capture <= code2;
            code4_capture <= code4;
        end
    end

    // align to the flash, which is captured last
    logic [2:0][2:0] therm1_delay;
    logic [2:0][1:0] code2_delay;
    logic [1:0][1:0] code3_delay, code4_delay;
    logic [1:0] code5_delay;
    logic [3:0] injection_delay;
    logic [2:0] valid_delay;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            therm1_delay <= '0;
            code2_delay <= '0;
            code3_delay <= '0;
            code4_delay <= '0;
            code5_delay <= '0;
            injection_delay <= '0;
            valid_delay <= '0;
        end else begin
            therm1_delay <= {therm1_delay[1:0], therm1_capture};
            code2_delay <= {code2_delay[1:0], code2_capture};
            code3_delay <= {code3_delay[0], code3_capture};
            code4_delay <= {code4_delay[0], code4_capture};
            code5_delay <= code5_capture;
            injection_delay <= {injection_delay[2:0], n};
            valid_delay <= {valid_delay[1:0], capture_valid};
        end
    end

    // word of one sample
    function automatic logic [1:0] ones(input logic [1:0] code);
        return 2'(code[1]) + 2'(code[0]);
    endfunction

    function automatic logic signed [1:0] stage1_value(input logic [2:0] therm);
        logic [1:0] count;
        count = 2'(therm[2]) + 2'(therm[1]) + 2'(therm[0]);
        return $signed(count - 2'd2);
    endfunction

    function automatic logic signed [7:0] backend_value(
        input logic [1:0] stage2,
        input logic [1:0] stage3,
        input logic [1:0] stage4,
        input logic [1:0] stage5,
        input logic [6:0] thermometer
    );
        logic [7:0] total;
        total = {ones(stage2), 6'd0} + {1'b0, ones(stage3), 5'd0} + {2'b0, ones(stage4), 4'd0}
              + {3'b0, ones(stage5), 3'd0} + {4'b0, 3'($countones(thermometer)), 1'b0};
        return $signed(total - 8'd127);
    endfunction

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            word_valid <= 1'b0;
            word_stage1 <= '0;
            word_injection <= 1'b0;
            word_backend <= '0;
        end else begin
            word_valid <= valid_delay[2];
            word_stage1 <= stage1_value(therm1_delay[2]);
            word_injection <= injection_delay[3];
            word_backend <= backend_value(code2_delay[2], code3_delay[1], code4_delay[1],
                                          code5_delay, flash_capture);
        end
    end

endmodule
