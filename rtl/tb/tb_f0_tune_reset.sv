`timescale 1ns / 1fs

module tb_f0_tune_reset;

    localparam real CLOCK_HALF_NS  = 25.0;
    localparam real OSC_HALF_NS    = 9.2166;
    localparam int  RESET_CYCLES   = 10;
    localparam int  LATER_CYCLES   = 5;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        osc   = 1'b0;
    logic        start = 1'b0;
    logic [15:0] target_count  = 16'd2170;
    logic [15:0] window_cycles = 16'd800;
    logic [7:0]  settle_cycles = 8'd60;
    logic [4:0]  master_code;
    logic [4:0]  filter_code;
    logic        busy;
    logic        done;
    logic        range_error;
    logic [15:0] last_count;

    f0_tune dut (.*);

    always #(CLOCK_HALF_NS) clk = ~clk;

    initial begin
        #3.3;
        forever #(OSC_HALF_NS) osc = ~osc;
    end

    wire [28:0] outputs = {master_code, filter_code, busy, done, range_error, last_count};
    int unknown = 0;

    task automatic count_unknown(input string when);
        int found = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
        if (found > 0) $display("fail %s: %0d output bits unknown (%b)", when, found, outputs);
        unknown += found;
    endtask

    initial begin
        repeat (RESET_CYCLES) @(negedge clk);
        count_unknown("in reset");

        rst_n = 1'b1;
        @(negedge clk);
        count_unknown("at release");

        repeat (LATER_CYCLES) @(negedge clk);
        count_unknown("after release");

        $display("unknown_after_reset = %0d", unknown);
        $finish(0);
    end

endmodule
