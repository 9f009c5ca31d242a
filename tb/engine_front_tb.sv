`timescale 1ns / 10ps

module engine_front_tb;

    localparam int CAPACITY = 8192;
    localparam real PERIOD = 100.0;
    localparam real RELEASE_TIME = 1234.5;

    logic              clk;
    logic              rst_n;
    logic [2:0]        therm1;
    logic [1:0]        code2, code3, code4, code5;
    logic [6:0]        flash;
    logic              force_enable = 1'b0;
    logic              force_value = 1'b0;
    logic              reset_sync_n;
    logic              n;
    logic              word_valid;
    logic signed [1:0] word_stage1;
    logic              word_injection;
    logic signed [7:0] word_backend;

    engine_front dut (.*);

    // Icarus 13 reports every concatenation as unknown inside $isunknown, so the outputs go through a net
    wire [12:0] outputs = {n, word_valid, word_stage1, word_injection, word_backend};

    // each stimulus line holds therm1, code2 to code5, flash and six delays in units of 0.1 ns
    logic [99:0] stimulus [CAPACITY];
    logic [15:0] expected [CAPACITY];
    int          count;
    int          failures;
    int          checked;
    real         first_sample_time;
    logic        started;
    real         last_rise;

    initial begin
        string stimulus_file, expected_file;

        failures = 0;
        checked = 0;
        first_sample_time = 0.0;
        started = 1'b0;
        last_rise = 0.0;
        if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("expected=%s", expected_file)
                || !$value$plusargs("samples=%d", count)) begin
            $display("error: give +stimulus=FILE +expected=FILE +samples=COUNT");
            $fatal(1);
        end
        if (count < 1 || count > CAPACITY) begin
            $display("error: %0d samples, the bench holds 1 to %0d", count, CAPACITY);
            $fatal(1);
        end
        $readmemh(stimulus_file, stimulus, 0, count - 1);
        $readmemh(expected_file, expected, 0, count - 1);
        for (int index = 0; index < count; index++) begin
            if ($isunknown(stimulus[index]) || $isunknown(expected[index])) begin
                $display("error: line %0d of the stimulus or expected words is missing or unreadable", index + 1);
                $fatal(1);
            end
        end
    end

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // first sample at the falling edge after the synchronised release
    initial begin
        rst_n = 1'b0;
        #(RELEASE_TIME) rst_n = 1'b1;
        @(posedge clk);
        @(posedge clk);
        first_sample_time = $realtime + PERIOD / 2;
        started = 1'b1;
        #(PERIOD * (count + 6));
        if (checked != count) begin
            $display("error: %0d of %0d words seen", checked, count);
            failures += count - checked;
        end
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

    `include "decision_drive.svh"

    // words and n against the model
    always @(negedge clk) begin
        int sample;

        sample = sample_of(1);
        if ($realtime > 0 && $isunknown(outputs)) begin
            $display("error: unknown output at %0.2f ns", $realtime);
            failures++;
        end

        if (started && sample >= 0 && sample < count && n !== expected[sample][8]) begin
            $display("error: n = %b in phi2 of sample %0d, model %b", n, sample, expected[sample][8]);
            failures++;
        end

        if (word_valid === 1'b1 && checked < count) begin
            if (!started) begin
                $display("error: word valid at %0.2f ns, before the first sample", $realtime);
                failures++;
            end else begin
                if (sample_of(1) != checked + 5) begin
                    $display("error: word %0d appears at %0.2f ns, %0d cycles after its sample",
                             checked, $realtime, sample_of(1) - checked);
                    failures++;
                end
                if ({word_stage1, word_injection, word_backend} !== {expected[checked][13:12], expected[checked][8:0]}) begin
                    $display("error: word %0d is D %0d N %b 2db %0d, model %h", checked, word_stage1,
                             word_injection, word_backend, expected[checked]);
                    failures++;
                end
            end
            checked++;
        end
    end

endmodule
