`timescale 1ns / 10ps

module engine_tb #(
    parameter int SHIFT = 20,
    parameter int WINDOW = 12
);

    localparam int CAPACITY = 65536;
    localparam real PERIOD = 100.0;
    localparam real RELEASE_TIME = 1234.5;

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

    engine #(.SHIFT(SHIFT), .WINDOW(WINDOW)) dut (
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
    wire [47:0] observed = {n, dout_valid, gain_fault, scan_out, 2'b00, dout, dut.estimate};

    // stimulus lines as in the front-end bench; control lines hold
    // {test_freeze, test_force, scan_en, scan_in} and the instant of the change in 0.1 ns
    logic [99:0] stimulus [CAPACITY];
    logic [19:0] controls [CAPACITY];
    logic [47:0] expected [CAPACITY];
    int          count;
    int          cycles;
    int          failures;
    int          compared;
    int          record;
    logic        checking;
    real         first_sample_time;
    logic        started;
    real         last_rise;

    initial begin
        string stimulus_file, controls_file, expected_file, record_file;

        failures = 0;
        compared = 0;
        record = 0;
        first_sample_time = 0.0;
        started = 1'b0;
        last_rise = 0.0;
        test_freeze = 1'b0;
        test_force = 2'b00;
        scan_en = 1'b0;
        scan_in = 1'b0;
        if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("controls=%s", controls_file)
                || !$value$plusargs("samples=%d", count)) begin
            $display("error: give +stimulus=FILE +controls=FILE +samples=COUNT and +expected=FILE or +record=FILE");
            $fatal(1);
        end
        checking = $value$plusargs("expected=%s", expected_file);
        if ($value$plusargs("record=%s", record_file)) begin
            record = $fopen(record_file, "w");
            if (record == 0) begin
                $display("error: cannot write %s", record_file);
                $fatal(1);
            end
        end
        if (!checking && record == 0) begin
            $display("error: give +expected=FILE, +record=FILE or both");
            $fatal(1);
        end
        cycles = count + 6;
        if (count < 1 || cycles > CAPACITY) begin
            $display("error: %0d samples, the bench holds 1 to %0d", count, CAPACITY - 6);
            $fatal(1);
        end
        $readmemh(stimulus_file, stimulus, 0, count - 1);
        $readmemh(controls_file, controls, 0, cycles - 1);
        if (checking)
            $readmemh(expected_file, expected, 0, cycles - 1);
        for (int index = 0; index < cycles; index++) begin
            if ((index < count && $isunknown(stimulus[index])) || $isunknown(controls[index])
                    || (checking && $isunknown(expected[index]))) begin
                $display("error: line %0d of the stimulus, controls or expected outputs is missing or unreadable",
                         index + 1);
                $fatal(1);
            end
        end
    end

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // cycle 0 begins at the rising edge that releases the synchronised reset
    initial begin
        rst_n = 1'b0;
        #(RELEASE_TIME) rst_n = 1'b1;
        @(posedge clk);
        @(posedge clk);
        first_sample_time = $realtime + PERIOD / 2;
        started = 1'b1;
        #(PERIOD * cycles);
        if (checking && compared != cycles) begin
            $display("error: %0d of %0d cycles compared", compared, cycles);
            failures += cycles - compared;
        end
        if (record != 0)
            $fclose(record);
        $display("compared = %0d", compared);
        $display("failures = %0d", failures);
        $finish;
    end

    // row r changes during cycle r - 1, so the synchronisers first take it at the rising edge of cycle r
    initial begin
        wait (started);
        for (int row = 1; row < cycles; row++) begin
            real instant;
            instant = first_sample_time - PERIOD / 2 + (row - 1) * PERIOD + 0.1 * controls[row][11:0];
            #(instant - $realtime);
            {test_freeze, test_force, scan_en, scan_in} = controls[row][16:12];
        end
    end

    `include "decision_drive.svh"

    // outputs of cycle k against the model in phi2 of that cycle
    always @(negedge clk) begin
        int cycle;
        logic [47:0] model;

        cycle = sample_of(1);
        if ($realtime > 0 && $isunknown(outputs)) begin
            $display("error: unknown output at %0.2f ns", $realtime);
            failures++;
        end
        if (started && cycle >= 0 && cycle < cycles) begin
            if (record != 0)
                $fdisplay(record, "%h", observed);
            if (checking) begin
                model = expected[cycle];
                compared++;
                if (observed[47:44] !== model[47:44] || observed[31:0] !== model[31:0]
                        || (model[46] && observed[41:32] !== model[41:32])) begin
                    if (failures < 20)
                        $display("error: cycle %0d n %b valid %b fault %b scan_out %b dout %0d estimate %h, model %h",
                                 cycle, n, dout_valid, gain_fault, scan_out, dout, dut.estimate, model);
                    failures++;
                end
            end
        end
    end

endmodule
