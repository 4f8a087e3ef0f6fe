`timescale 1ns / 1fs

module tb_f0_tune;

    localparam real CLOCK_HZ       = 20.0e6;
    localparam real WANTED_HZ      = 434.0e6;
    localparam int  WINDOW         = 800;
    localparam int  SETTLE         = 60;
    localparam int  RESET_CYCLES   = 10;
    localparam int  SEARCH_LIMIT   = 10000;
    localparam int  SWEEP_TARGETS  = 12;
    localparam real SETTLING_NS    = 2000.0;

    // f0 worth of one count of the window
    localparam real COUNT_HZ = 8.0 * CLOCK_HZ / WINDOW;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        osc   = 1'b0;
    logic        start = 1'b0;
    logic [15:0] target_count  = '0;
    logic [15:0] window_cycles = WINDOW;
    logic [7:0]  settle_cycles = SETTLE;
    logic [4:0]  master_code;
    logic [4:0]  filter_code;
    logic        busy;
    logic        done;
    logic        range_error;
    logic [15:0] last_count;

    f0_tune dut (.*);

    logic [31:0] f0_table [0:31];
    string       corner;
    string       table_file;
    int          failures = 0;
    int          checks   = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("fail %s: %s at %0.3f us", corner, what, $realtime / 1000.0);
        end
    endtask

    // reference clock
    always #(0.5e9 / CLOCK_HZ) clk = ~clk;

    // master oscillator after its divide-by-8, following the code after its own settling time
    real        settling_ns  = 0.0;
    logic [4:0] applied_code = 5'd16;

    always @(master_code) applied_code <= #(settling_ns) master_code;

    function automatic real half_period_ns(input logic [4:0] code);
        // an unknown code runs the oscillator at code 0 so that time still advances
        if ($isunknown(code)) return 4.0e9 / f0_table[0];
        return 4.0e9 / f0_table[code];
    endfunction

    initial begin
        #3.3;
        forever #(half_period_ns(applied_code)) osc = ~osc;
    end

    // filter code may change only on the clock where done rises
    bit         watching = 1'b0;
    logic [4:0] filter_before;
    logic       done_before;

    always @(negedge clk)
        if (watching) begin
            if ($isunknown({filter_code, done})) check(1'b0, "filter_code or done unknown");
            else if (filter_code !== filter_before && !(done && !done_before))
                check(1'b0, $sformatf("filter_code moved from %0d to %0d before done", filter_before, filter_code));
            filter_before = filter_code;
            done_before   = done;
        end

    function automatic real distance_hz(input int code, input real wanted_hz);
        real difference = f0_table[code] - wanted_hz;
        return (difference < 0.0) ? -difference : difference;
    endfunction

    // A code is accepted if its f0 is within two counts of the nearest code's distance from the f0 that the
    // target count stands for, because each of the two counts compared can be off by one edge.
    task automatic search(input real target_hz, input string label);
        real wanted_hz;
        real nearest_hz;
        int  cycles;
        bit  under_span, over_span, in_span;

        target_count = $rtoi(target_hz / 8.0 * WINDOW / CLOCK_HZ + 0.5);
        wanted_hz    = target_count * COUNT_HZ;

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        check(busy === 1'b1 && done === 1'b0, {label, ": search did not start"});

        cycles = 0;
        while (done !== 1'b1 && cycles < SEARCH_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        if (done !== 1'b1) begin
            check(1'b0, $sformatf("%s: no done within %0d cycles", label, SEARCH_LIMIT));
            return;
        end

        nearest_hz = distance_hz(0, wanted_hz);
        for (int code = 1; code < 32; code++)
            if (distance_hz(code, wanted_hz) < nearest_hz) nearest_hz = distance_hz(code, wanted_hz);

        check(distance_hz(filter_code, wanted_hz) <= nearest_hz + 2.0 * COUNT_HZ,
              $sformatf("%s: code %0d (%0.3f MHz) is not the nearest to %0.3f MHz", label, filter_code,
                        f0_table[filter_code] / 1.0e6, wanted_hz / 1.0e6));
        check(master_code === filter_code, {label, ": master and filter codes differ at done"});
        check(busy === 1'b0, {label, ": busy at done"});

        // range flag, with one count of either end left open
        under_span = wanted_hz < f0_table[0] - COUNT_HZ;
        over_span  = wanted_hz > f0_table[31] + COUNT_HZ;
        in_span    = wanted_hz > f0_table[0] + COUNT_HZ && wanted_hz < f0_table[31] - COUNT_HZ;
        if (under_span) check(range_error === 1'b1 && filter_code == 0, {label, ": no range error at code 0"});
        if (over_span)  check(range_error === 1'b1 && filter_code == 31, {label, ": no range error at code 31"});
        if (in_span)    check(range_error === 1'b0, {label, ": range error inside the span"});

        $display("note %s %s: target count %0d, code %0d, range_error %0b, last count %0d, %0d cycles", corner,
                 label, target_count, filter_code, range_error, last_count, cycles);
        repeat (5) @(negedge clk);
    endtask

    function automatic bit table_valid();
        for (int code = 0; code < 32; code++)
            if ($isunknown(f0_table[code]) || f0_table[code] == 0) return 1'b0;
        for (int code = 1; code < 32; code++)
            if (f0_table[code] <= f0_table[code - 1]) return 1'b0;
        return 1'b1;
    endfunction

    initial begin
        real span_hz;

        if (!$value$plusargs("corner=%s", corner) || !$value$plusargs("table=%s", table_file)) begin
            $display("error: +corner and +table are needed");
            $finish(0);
        end
        $readmemh(table_file, f0_table);
        if (!table_valid()) begin
            $display("error: %s does not hold 32 rising f0 values", table_file);
            $finish(0);
        end

        // reset with both clocks running
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check(filter_code === 5'd0 && done === 1'b0 && busy === 1'b0, "filter not at code 0 and idle after reset");
        filter_before = filter_code;
        done_before   = done;
        watching      = 1'b1;

        // first start, then restarts after done
        search(WANTED_HZ, "wanted");
        search(0.98 * f0_table[0], "below span");
        search(1.02 * f0_table[31], "above span");
        search(WANTED_HZ, "wanted again");

        span_hz = f0_table[31] - f0_table[0];
        for (int i = 0; i < SWEEP_TARGETS; i++)
            search(f0_table[0] + span_hz * (i + 0.37) / SWEEP_TARGETS, $sformatf("sweep %0d", i));

        // master that settles after each code change, within the controller's wait
        settling_ns = SETTLING_NS;
        search(WANTED_HZ, "slow master");

        watching = 1'b0;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
