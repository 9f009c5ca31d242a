// comparators of stage k fire (k - 1) half periods after stage 1, the flash one period after stage 5
function automatic int sample_of(input int stage);
    int half_periods;
    half_periods = stage < 6 ? stage - 1 : 6;
    return int'(($realtime - first_sample_time - half_periods * PERIOD / 2) / PERIOD);
endfunction

function automatic int row(input int sample);
    return ((sample % count) + count) % count;
endfunction

function automatic real delay_of(input int sample, input int stage);
    return 0.1 * stimulus[row(sample)][71 - 12 * (stage - 1) -: 12];
endfunction

// a decision is unknown from 0.1 ns before its edge until it resolves, so a capture on that edge reads x
always @(negedge clk) begin : stage1
    int sample;
    real delay;
    sample = sample_of(1);
    delay = delay_of(sample, 1);
    #(delay) therm1 = stimulus[row(sample)][98:96];
    #(PERIOD - delay - 0.1) therm1 = 'x;
end

always @(posedge clk) begin : stage2
    int sample;
    real delay;
    sample = sample_of(2);
    delay = delay_of(sample, 2);
    #(delay) code2 = stimulus[row(sample)][93:92];
    #(PERIOD - delay - 0.1) code2 = 'x;
end

always @(negedge clk) begin : stage3
    int sample;
    real delay;
    sample = sample_of(3);
    delay = delay_of(sample, 3);
    #(delay) code3 = stimulus[row(sample)][89:88];
    #(PERIOD - delay - 0.1) code3 = 'x;
end

always @(posedge clk) begin : stage4
    int sample;
    real delay;
    sample = sample_of(4);
    delay = delay_of(sample, 4);
    #(delay) code4 = stimulus[row(sample)][85:84];
    #(PERIOD - delay - 0.1) code4 = 'x;
end

always @(negedge clk) begin : stage5
    int sample;
    real delay;
    sample = sample_of(5);
    delay = delay_of(sample, 5);
    #(delay) code5 = stimulus[row(sample)][81:80];
    #(PERIOD - delay - 0.1) code5 = 'x;
end

always @(negedge clk) begin : flash_comparators
    int sample;
    real delay;
    sample = sample_of(6);
    delay = delay_of(sample, 6);
    #(delay) flash = stimulus[row(sample)][78:72];
    #(PERIOD - delay - 0.1) flash = 'x;
end

// n changes only at the start of phi1
always @(posedge clk) last_rise = $realtime;

always @(n) begin
    if ($realtime > 0 && $realtime != last_rise) begin
        $display("error: n changed at %0.2f ns, between clock edges", $realtime);
        failures++;
    end
end
