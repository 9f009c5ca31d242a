`timescale 1ns / 10ps

module engine_random_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int PULSES = 40;

    logic              clk;
    logic              rst_n;
    logic [2:0]        therm1;
    logic [1:0]        code2, code3, code4, code5;
    logic [6:0]        flash;
    logic              n;
    logic signed [9:0] dout;
    logic              dout_valid;
    logic              gain_fault;
    logic              test_freeze;
    logic [1:0]        test_force;
    logic              scan_en;
    logic              scan_in;
    logic              scan_out;

    engine #(.SHIFT(4), .WINDOW(3)) dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .therm1     (therm1),
        .code2      (code2),
        .code3      (code3),
        .code4      (code4),
        .code5      (code5),
        .flash      (flash),
        .n          (n),
        .dout       (dout),
        .dout_valid (dout_valid),
        .gain_fault (gain_fault),
        .test_freeze(test_freeze),
        .test_force (test_force),
        .scan_en    (scan_en),
        .scan_in    (scan_in),
        .scan_out   (scan_out)
    );

    // Icarus 13 reports every concatenation as unknown inside $isunknown, so the outputs go through a net
    wire [14:0] outputs = {n, dout, dout_valid, gain_fault, scan_out};

    int   unknown;
    int   failures;
    int   checks;
    int   releases;
    int   seed;
    int   tester_seed;
    int   reset_seed;
    logic clock_on;
    real  last_rise;
    real  last_assertion;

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

    // value from low to high out of a draw of $random
    function automatic int pick(input int value, input int low, input int high);
        return low + int'({1'b0, value} % (high - low + 1));
    endfunction

    // decisions unknown while reset is asserted, random otherwise
    always @(posedge clk or negedge clk or rst_n) begin
        if (rst_n === 1'b1)
            {therm1, code2, code3, code4, code5, flash} = 18'($random(seed));
        else
            {therm1, code2, code3, code4, code5, flash} = 'x;
    end

    // tester inputs change at random instants, scan only to read
    initial begin : tester
        int scan_left;
        test_freeze = 1'b0;
        test_force = 2'b00;
        scan_en = 1'b0;
        scan_in = 1'b0;
        scan_left = 0;
        tester_seed = 41;
        forever begin
            #(0.1 * pick($random(tester_seed), 10, 3000));
            if (pick($random(tester_seed), 0, 7) == 0) test_freeze = ~test_freeze;
            if (pick($random(tester_seed), 0, 3) == 0) test_force = 2'(pick($random(tester_seed), 0, 3));
            if (scan_left > 0) begin
                scan_left--;
                if (scan_left == 0) scan_en = 1'b0;
            end else if (pick($random(tester_seed), 0, 50) == 0) begin
                scan_en = 1'b1;
                scan_left = 40;
            end
        end
    end

    // outputs checked every nanosecond once reset has been asserted
    initial begin
        #0.5;
        forever begin
            checks++;
            if ($isunknown(outputs)) begin
                if (unknown < 10)
                    $display("error: unknown output at %0.1f ns: n %b dout %b valid %b fault %b scan_out %b",
                             $realtime, n, dout, dout_valid, gain_fault, scan_out);
                unknown++;
            end
            #1;
        end
    end

    // n changes at a rising edge, or at once when reset is asserted
    always @(posedge clk) last_rise = $realtime;
    always @(negedge rst_n) last_assertion = $realtime;

    always @(n) begin
        if ($realtime > 0 && $realtime != last_rise && $realtime != last_assertion) begin
            $display("error: n changed at %0.2f ns, neither at a rising edge nor at reset", $realtime);
            failures++;
        end
    end

    task automatic expect_running(input real release_time, input int limit);
        int toggles;
        logic previous;
        logic seen_valid;

        toggles = 0;
        seen_valid = 1'b0;
        previous = n;
        repeat (limit) begin
            @(posedge clk);
            #1;
            if (n !== previous) toggles++;
            previous = n;
            if (dout_valid === 1'b1) seen_valid = 1'b1;
        end
        if (!seen_valid || toggles == 0) begin
            $display("error: engine not running %0d cycles after the release at %0.1f ns", limit, release_time);
            failures++;
        end
    endtask

    initial begin
        real wait_time;
        unknown = 0;
        failures = 0;
        checks = 0;
        releases = 0;
        seed = 29;
        reset_seed = 53;
        last_rise = -1.0;
        last_assertion = -1.0;
        rst_n = 1'b0;
        #(1234.5) rst_n = 1'b1;
        releases++;
        expect_running(1234.5, 60);

        // assertion and release at random instants, some released within a cycle
        for (int pulse = 0; pulse < PULSES; pulse++) begin
            wait_time = 0.1 * pick($random(reset_seed), 1, 20000);
            #(wait_time);
            rst_n = 1'b0;
            #1;
            if (dout_valid !== 1'b0 || n !== 1'b1) begin
                $display("error: dout_valid %b and n %b 1 ns after reset at %0.1f ns", dout_valid, n, $realtime);
                failures++;
            end
            #(0.1 * pick($random(reset_seed), 3, 4000));
            rst_n = 1'b1;
            releases++;
            if (pulse % 4 == 3)
                expect_running($realtime, 60);
        end
        #(PERIOD * 10);

        $display("releases = %0d", releases);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
