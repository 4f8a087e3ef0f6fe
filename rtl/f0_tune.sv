// f0 tuning controller of the master-slave loop: successive approximation of the master's 5-bit f0 code on a
// frequency count, with the finished code copied to the filter

module f0_tune (
    input  logic        clk,            // reference clock
    input  logic        rst_n,          // asynchronous, active low
    input  logic        osc,            // master oscillator after its own divide-by-8
    input  logic        start,
    input  logic [15:0] target_count,   // osc edges expected in one window at the wanted f0
    input  logic [15:0] window_cycles,  // window length in clk cycles
    input  logic [7:0]  settle_cycles,  // wait after each code change, in clk cycles
    output logic [4:0]  master_code,
    output logic [4:0]  filter_code,
    output logic        busy,
    output logic        done,
    output logic        range_error,
    output logic [15:0] last_count
);

    // reset release in each domain
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];

    logic [1:0] osc_reset_sync;
    logic       osc_rst_n;

    always_ff @(posedge osc or negedge rst_n)
        if (!rst_n) osc_reset_sync <= 2'b00;
        else        osc_reset_sync <= {osc_reset_sync[0], 1'b1};

    assign osc_rst_n = osc_reset_sync[1];

    // gate into the oscillator domain
    logic       gate;
    logic [1:0] gate_sync;
    logic [15:0] edges;

    always_ff @(posedge osc or negedge osc_rst_n)
        if (!osc_rst_n) gate_sync <= 2'b00;
        else            gate_sync <= {gate_sync[0], gate};

    // The count is cleared on the gate's rising edge and holds once the gate falls, so the reference domain reads
    // a static value after the return wait below.
    logic gate_seen;

    always_ff @(posedge osc or negedge osc_rst_n)
        if (!osc_rst_n) begin
            gate_seen <= 1'b0;
            edges     <= '0;
        end else begin
            gate_seen <= gate_sync[1];
            if (gate_sync[1] && !gate_seen) edges <= 16'd1;
            else if (gate_sync[1] && edges != 16'hffff) edges <= edges + 16'd1;
        end

    // search
    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, RETURN, DECIDE, FINISH} state_t;

    localparam logic [7:0] RETURN_CYCLES = 8'd8;

    state_t      state;
    logic [15:0] timer;
    logic [2:0]  bit_index;
    logic [4:0]  trial;
    logic [4:0]  floor_code;
    logic [15:0] floor_count;
    typedef enum logic [1:0] {SEARCH, FLOOR, UPPER} phase_t;

    phase_t      phase;
    logic        start_seen;

    assign master_code = trial;
    assign busy        = (state != IDLE);

    // distance of a count from the target
    function automatic logic [15:0] distance(input logic [15:0] count, input logic [15:0] wanted);
        distance = (count > wanted) ? count - wanted : wanted - count;
    endfunction

    always_ff @(posedge clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state          <= IDLE;
            timer          <= '0;
            bit_index      <= 3'd4;
            trial          <= 5'd16;
            floor_code     <= '0;
            floor_count    <= '0;
            phase          <= SEARCH;
            gate           <= 1'b0;
            // The filter rests at code 0, the lowest core current, until a search finishes, because codes far
            // above the trimmed one can oscillate at the highest Q.
            filter_code    <= 5'd0;
            done           <= 1'b0;
            range_error    <= 1'b0;
            last_count     <= '0;
            start_seen     <= 1'b0;
        end else begin
            start_seen <= start;
            case (state)
                IDLE:
                    if (start && !start_seen) begin
                        done           <= 1'b0;
                        range_error    <= 1'b0;
                        bit_index      <= 3'd4;
                        trial          <= 5'd16;
                        phase          <= SEARCH;
                        timer          <= {8'd0, settle_cycles};
                        state          <= SETTLE;
                    end

                SETTLE:
                    if (timer == 0) begin
                        gate  <= 1'b1;
                        timer <= window_cycles;
                        state <= COUNT;
                    end else timer <= timer - 16'd1;

                // the gate stays high for exactly window_cycles clocks (one at least)
                COUNT:
                    if (timer <= 16'd1) begin
                        gate  <= 1'b0;
                        timer <= {8'd0, RETURN_CYCLES};
                        state <= RETURN;
                    end else timer <= timer - 16'd1;

                RETURN:
                    if (timer == 0) begin
                        last_count <= edges;
                        state      <= DECIDE;
                    end else timer <= timer - 16'd1;

                DECIDE: begin
                    timer <= {8'd0, settle_cycles};
                    state <= SETTLE;
                    case (phase)
                        SEARCH: begin
                            // a higher code raises f0, so a count above the target clears the trial bit
                            if (last_count > target_count) trial[bit_index] <= 1'b0;
                            if (bit_index != 0) begin
                                bit_index               <= bit_index - 3'd1;
                                trial[bit_index - 3'd1] <= 1'b1;
                            end else begin
                                floor_code <= (last_count > target_count) ? trial & ~5'd1 : trial;
                                trial      <= (last_count > target_count) ? trial & ~5'd1 : trial;
                                phase      <= FLOOR;
                            end
                        end

                        // the floor code's own count, then its upper neighbour's
                        FLOOR: begin
                            floor_count <= last_count;
                            // A floor above code 0 can read one count over the target on its second window, and
                            // that is quantisation, so only code 0 reading over the target is out of range.
                            if (floor_code == 5'd0 && last_count > target_count) begin
                                range_error <= 1'b1;
                                state       <= FINISH;
                            end else if (floor_code == 5'd31) begin
                                range_error <= (last_count < target_count);
                                state       <= FINISH;
                            end else begin
                                trial <= floor_code + 5'd1;
                                phase <= UPPER;
                            end
                        end

                        default: begin
                            if (distance(last_count, target_count) >= distance(floor_count, target_count))
                                trial <= floor_code;
                            state <= FINISH;
                        end
                    endcase
                end

                FINISH: begin
                    filter_code <= trial;
                    done        <= 1'b1;
                    state       <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

endmodule
