`timescale 1ns / 10ps

module engine_reset_tb;

    localparam real PERIOD = 100.0;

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

    int   unknown;
    int   failures;
    int   checks;
    logic clock_on;
    logic inputs_known;
    int   seed;

    // clock held low for the first 300 ns, so the reset alone must define every output
    initial begin
        clk = 1'b0;
        clock_on = 1'b0;
        #300 clock_on = 1'b1;
    end

    always begin
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    // every input unknown while reset is asserted
    always @(posedge clk or negedge clk or negedge inputs_known) begin
        if (inputs_known) begin
            {therm1, code2, code3, code4, code5, flash} = 18'($urandom(seed));
            seed = seed + 1;
        end else begin
            {therm1, code2, code3, code4, code5, flash} = 'x;
        end
    end

    // outputs checked every nanosecond
    initial begin
        #0.5;
        forever begin
            checks++;
            if ($isunknown(outputs)) begin
                if (unknown < 10)
                    $display("error: unknown output at %0.1f ns: n %b valid %b D %b N %b 2db %b", $realtime, n,
                             word_valid, word_stage1, word_injection, word_backend);
                unknown++;
            end
            #1;
        end
    end

    task automatic expect_running(input real release_time);
        int toggles;
        logic previous;

        toggles = 0;
        previous = n;
        repeat (40) begin
            @(posedge clk);
            #1;
            if (n !== previous) toggles++;
            previous = n;
        end
        if (word_valid !== 1'b1 || toggles == 0) begin
            $display("error: engine not running 40 cycles after the release at %0.1f ns", release_time);
            failures++;
        end
    endtask

    initial begin
        unknown = 0;
        failures = 0;
        checks = 0;
        seed = 17;
        inputs_known = 1'b0;
        rst_n = 1'b0;

        #900 inputs_known = 1'b1;
        #334.5 rst_n = 1'b1;
        expect_running(1234.5);

        // asserted again in phi2, with the inputs unknown at once
        #(5321.7 - $realtime);
        rst_n = 1'b0;
        inputs_known = 1'b0;
        #1;
        if (word_valid !== 1'b0) begin
            $display("error: word_valid still high 1 ns after reset");
            failures++;
        end
        #700 inputs_known = 1'b1;
        #111.1 rst_n = 1'b1;
        expect_running(6132.8);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
