`timescale 1ns / 1ps

module engine #(
    parameter int SHIFT = 20,
    parameter int WINDOW = 12
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [2:0]        therm1,
    input  logic [1:0]        code2,
    input  logic [1:0]        code3,
    input  logic [1:0]        code4,
    input  logic [1:0]        code5,
    input  logic [6:0]        flash,
    output logic              n,
    output logic signed [9:0] dout,
    output logic              dout_valid,
    output logic              gain_fault,
    input  logic              test_freeze,
    input  logic [1:0]        test_force,
    input  logic              scan_en,
    input  logic              scan_in,
    output logic              scan_out
);

    localparam logic signed [31:0] GAIN_NOMINAL = 32'sh2000_0000;
    localparam logic signed [31:0] FAULT_LOW = 32'sd515396076;
    localparam logic signed [31:0] FAULT_HIGH = 32'sd558345748;
    localparam logic [29:0] DIVISOR_MIN = 30'h1000_0000;
    localparam logic [29:0] DIVISOR_MAX = 30'h3fff_ffff;
    localparam logic [29:0] DIVIDEND_TOP = 30'h0800_0000;
    localparam logic [21:0] RECIPROCAL_NOMINAL = 22'h10_0000;
    localparam logic [4:0] DIVIDE_LAST = 5'd23;
    localparam logic [3:0] HOLD_CYCLES = 4'd8;
    localparam logic signed [11:0] SPAN_MIN = 12'sd64;
    localparam logic signed [33:0] HALF_STEP = 34'sd1 <<< (SHIFT - 1);

    logic              reset_n;
    logic              force_enable;
    logic              force_value;
    logic              word_valid;
    logic signed [1:0] word_stage1;
    logic              word_injection;
    logic signed [7:0] word_backend;

    engine_front front (
        .clk           (clk),
        .rst_n         (rst_n),
        .therm1        (therm1),
        .code2         (code2),
        .code3         (code3),
        .code4         (code4),
        .code5         (code5),
        .flash         (flash),
        .force_enable  (force_enable),
        .force_value   (force_value),
        .reset_sync_n  (reset_n),
        .n             (n),
        .word_valid    (word_valid),
        .word_stage1   (word_stage1),
        .word_injection(word_injection),
        .word_backend  (word_backend)
    );

    // tester inputs, two flip-flops each
    logic [4:0] tester_meta, tester_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tester_meta <= '0;
            tester_sync <= '0;
        end else begin
            tester_meta <= {test_freeze, test_force, scan_en, scan_in};
            tester_sync <= tester_meta;
        end
    end

    logic       freeze;
    logic [1:0] force_code;
    logic       shift_enable;
    logic       shift_in;

    assign {freeze, force_code, shift_enable, shift_in} = tester_sync;

    // 01 forces N = +1 and 10 forces N = -1, only while frozen
    assign force_enable = freeze && (force_code == 2'b01 || force_code == 2'b10);
    assign force_value = force_code[0];

    // words already in the pipeline may carry a forced N, so the hold outlasts its cause
    logic       hold;
    logic [3:0] hold_count;

    assign hold = freeze || force_code != 2'b00 || shift_enable;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            hold_count <= '0;
        else if (hold)
            hold_count <= HOLD_CYCLES;
        else if (hold_count != '0)
            hold_count <= hold_count - 4'd1;
    end

    // output at the nominal gain, which depends on neither N nor the estimate
    logic signed [10:0] stage1_term;
    logic signed [10:0] injection_term;
    logic signed [10:0] backend_term;
    logic signed [10:0] nominal;

    assign stage1_term = {{1{word_stage1[1]}}, word_stage1, 8'd128};
    assign injection_term = word_injection ? -11'sd64 : 11'sd64;
    assign backend_term = {{2{word_backend[7]}}, word_backend, 1'b0};
    assign nominal = stage1_term + injection_term + backend_term;

    // span of each window of valid words enables the updates of the next window
    logic [WINDOW-1:0]  span_count;
    logic signed [10:0] span_high, span_low;
    logic signed [10:0] high_next, low_next;
    logic signed [11:0] span_width;
    logic               span_enable;

    assign high_next = (span_count == '0 || nominal > span_high) ? nominal : span_high;
    assign low_next = (span_count == '0 || nominal < span_low) ? nominal : span_low;
    assign span_width = {high_next[10], high_next} - {low_next[10], low_next};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            span_count <= '0;
            span_high <= '0;
            span_low <= '0;
            span_enable <= 1'b0;
        end else if (word_valid) begin
            span_count <= span_count + 1'b1;
            span_high <= high_next;
            span_low <= low_next;
            if (&span_count)
                span_enable <= span_width >= SPAN_MIN;
        end
    end

    // estimate, a in units of 2^-25 of Vref/64
    logic signed [31:0] estimate;
    logic signed [32:0] product;
    logic signed [32:0] target;
    logic signed [32:0] error;
    logic signed [33:0] rounded;
    logic signed [31:0] step;
    logic               middle_code;
    logic               update;

    assign product = {word_backend[7], word_backend, 24'd0};
    assign target = word_injection ? product : -product;
    assign error = target - {estimate[31], estimate};
    assign rounded = {error[32], error} + HALF_STEP;
    assign step = 32'(rounded >>> SHIFT);

    // D = -1 or 0, the codes whose residues cannot clip
    assign middle_code = word_stage1[1] == word_stage1[0];
    assign update = word_valid && middle_code && span_enable && !hold && hold_count == '0;

    // scan word {write enable, estimate}, shifted in most significant bit first
    logic [32:0] shadow;
    logic        shift_enable_last;
    logic        load;

    assign load = !shift_enable && shift_enable_last && shadow[32];
    assign scan_out = shadow[32];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            shadow <= '0;
            shift_enable_last <= 1'b0;
        end else begin
            shift_enable_last <= shift_enable;
            if (shift_enable && !shift_enable_last)
                shadow <= {1'b0, estimate};
            else if (shift_enable)
                shadow <= {shadow[31:0], shift_in};
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            estimate <= GAIN_NOMINAL;
        else if (load)
            estimate <= shadow[31:0];
        else if (update)
            estimate <= estimate + step;
    end

    // reciprocal floor(2^49 / a) by restoring division, one quotient bit a cycle
    logic [4:0]  divide_step;
    logic [29:0] divisor;
    logic [29:0] clamped;
    logic [29:0] remainder;
    logic [30:0] doubled;
    logic        fits;
    logic [21:0] quotient;
    logic [21:0] reciprocal;
    logic        stale;

    assign clamped = estimate < $signed({2'b00, DIVISOR_MIN}) ? DIVISOR_MIN
                   : estimate > $signed({2'b00, DIVISOR_MAX}) ? DIVISOR_MAX : estimate[29:0];
    assign doubled = {remainder, 1'b0};
    assign fits = doubled >= {1'b0, divisor};

    // a load restarts the division, so a reciprocal written later is always the new estimate's
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            divide_step <= '0;
            divisor <= DIVISOR_MIN;
            remainder <= '0;
            quotient <= '0;
            reciprocal <= RECIPROCAL_NOMINAL;
            stale <= 1'b1;
        end else if (load) begin
            divide_step <= '0;
            stale <= 1'b1;
        end else if (divide_step == '0) begin
            divisor <= clamped;
            remainder <= DIVIDEND_TOP;
            quotient <= '0;
            divide_step <= 5'd1;
        end else if (divide_step == DIVIDE_LAST) begin
            reciprocal <= quotient;
            stale <= 1'b0;
            divide_step <= '0;
        end else begin
            remainder <= fits ? 30'(doubled - {1'b0, divisor}) : doubled[29:0];
            quotient <= {quotient[20:0], fits};
            divide_step <= divide_step + 5'd1;
        end
    end

    // dout = 128 (2D + 1) - 64 N + round(2 d_b r / 2^19), saturated
    logic signed [30:0] scaled;
    logic signed [11:0] residue;
    logic signed [11:0] corrected;

    assign scaled = $signed(word_backend) * $signed({1'b0, reciprocal});
    assign residue = 12'((scaled + 31'sd262144) >>> 19);
    assign corrected = {{2{word_stage1[1]}}, word_stage1, 8'd128} + (word_injection ? -12'sd64 : 12'sd64)
                     + residue;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            dout <= '0;
            dout_valid <= 1'b0;
            gain_fault <= 1'b0;
        end else begin
            if (corrected > 12'sd511)
                dout <= 10'sd511;
            else if (corrected < -12'sd512)
                dout <= -10'sd512;
            else
                dout <= corrected[9:0];
            dout_valid <= word_valid && !stale;
            gain_fault <= estimate < FAULT_LOW || estimate > FAULT_HIGH;
        end
    end

endmodule
