// logsense channel sequencer
//
// The sequencer powers the channel's bias ahead of each sample and flags the clock in which the output may be
// sampled. A start from idle latches mode_req into mode, raises bias_en one clock later, counts wait_cycles
// clocks (never fewer than the minimum wait of that mode) and then raises valid for one clock. The ADC
// controller registers valid one edge later and samples in the clock after that, so bias_en and mode hold for
// SAMPLE_HOLD_CYCLES clocks after valid falls. A start that arrives during a run waits as the pending request
// and follows without a bias drop if its mode matches, otherwise bias_en drops while the mode changes. The
// trim codes for the correction stage are taken only at a start from idle, while bias_en is low.
module logsense_seq #(
    // Clock period in ns that the minimum waits are counted in. The default is the fastest system
    // clock, so the minimum times hold at every slower clock.
    parameter int CLOCK_PERIOD_NS = 20
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mode_req,
    input  logic [15:0] wait_cycles,
    input  logic [5:0]  slope_trim_req,
    input  logic [4:0]  level_trim_req,
    output logic        bias_en,
    output logic        mode,
    output logic        valid,
    output logic [5:0]  slope_trim,
    output logic [4:0]  level_trim
);

    localparam logic [15:0] SAMPLE_HOLD_CYCLES = 16'd2;

    // Shortest times from the rise of bias_en to valid. Each is the slowest 10 nA wake-up to 5 mV over the
    // corners, a wake-up after a sample included (5.41 us fast, 13.27 us low power), plus 3 us for the
    // correction stage, with 20 % added. They are provisional until the channel with the correction
    // stage is measured, and local so that no host setting can shorten them.
    localparam int FAST_MINIMUM_WAIT_NS      = 10100;
    localparam int LOW_POWER_MINIMUM_WAIT_NS = 19600;

    // system clock range, 1 to 50 MHz
    localparam int SHORTEST_PERIOD_NS = 20;
    localparam int LONGEST_PERIOD_NS  = 1000;

    localparam logic [5:0] SLOPE_TRIM_MID = 6'd32;
    localparam logic [4:0] LEVEL_TRIM_MID = 5'd16;

    // ns to clocks, rounded up
    function automatic int clocks_for(input int time_ns);
        return (time_ns + CLOCK_PERIOD_NS - 1) / CLOCK_PERIOD_NS;
    endfunction

    localparam int FAST_MINIMUM_CLOCKS      = clocks_for(FAST_MINIMUM_WAIT_NS);
    localparam int LOW_POWER_MINIMUM_CLOCKS = clocks_for(LOW_POWER_MINIMUM_WAIT_NS);

    // The longest count, 19600 ns at 20 ns, is 980 clocks, far inside the 16-bit counter. The checks
    // stop elaboration for a period outside the clock range or a time that no longer fits.
    // Icarus takes a single string in an elaboration task.
    if (CLOCK_PERIOD_NS < SHORTEST_PERIOD_NS || CLOCK_PERIOD_NS > LONGEST_PERIOD_NS) begin : period_out_of_range
        $error("logsense_seq: CLOCK_PERIOD_NS is outside the 20 to 1000 ns clock range");
    end
    if (FAST_MINIMUM_CLOCKS > 16'hFFFF || LOW_POWER_MINIMUM_CLOCKS > 16'hFFFF) begin : wait_overflow
        $error("logsense_seq: a minimum wait does not fit the 16-bit counter");
    end

    localparam logic [15:0] FAST_MINIMUM_WAIT      = 16'(FAST_MINIMUM_CLOCKS);
    localparam logic [15:0] LOW_POWER_MINIMUM_WAIT = 16'(LOW_POWER_MINIMUM_CLOCKS);

    typedef enum logic [2:0] {
        IDLE,
        WAIT,
        SAMPLE,
        HOLD,
        BIAS_OFF,
        MODE_SET
    } state_t;

    state_t      state;
    logic [15:0] count;
    logic        pending;
    logic        pending_mode;
    logic [15:0] pending_wait;

    function automatic logic [15:0] wait_length(input logic [15:0] cycles, input logic fast);
        logic [15:0] minimum;
        minimum = fast ? FAST_MINIMUM_WAIT : LOW_POWER_MINIMUM_WAIT;
        return (cycles < minimum) ? minimum : cycles;
    endfunction

    // next request at the end of a hold
    logic        hold_done;
    logic        next_request;
    logic        next_mode;
    logic [15:0] next_wait;

    always_comb begin
        hold_done    = (state == HOLD) && (count == 16'd1);
        next_request = start || pending;
        next_mode    = start ? mode_req : pending_mode;
        next_wait    = start ? wait_cycles : pending_wait;
    end

    // pending request, latest start wins
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending      <= 1'b0;
            pending_mode <= 1'b0;
            pending_wait <= 16'd0;
        end else if (hold_done) begin
            pending <= 1'b0;
        end else if (start && (state != IDLE)) begin
            pending      <= 1'b1;
            pending_mode <= mode_req;
            pending_wait <= wait_cycles;
        end
    end

    // Trim latch, loaded only on the edge that leaves idle, a clock before bias_en rises. A start that
    // waits as the pending request leaves the trims as they are.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slope_trim <= SLOPE_TRIM_MID;
            level_trim <= LEVEL_TRIM_MID;
        end else if (start && (state == IDLE)) begin
            slope_trim <= slope_trim_req;
            level_trim <= level_trim_req;
        end
    end

    // run control
    // Reset drops bias_en and mode on the same edge, the one case where both move at once. The channel
    // is then being unbiased, so the mode it sees for a moment is harmless.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            count   <= 16'd0;
            bias_en <= 1'b0;
            mode    <= 1'b0;
            valid   <= 1'b0;
        end else begin
            case (state)
                // The mode is latched a clock ahead of bias_en, so that the output buffers' skew cannot
                // put a mode edge inside the enabled interval.
                IDLE: begin
                    if (start) begin
                        mode  <= mode_req;
                        count <= wait_length(wait_cycles, mode_req);
                        state <= MODE_SET;
                    end
                end

                WAIT: begin
                    if (count == 16'd1) begin
                        valid <= 1'b1;
                        state <= SAMPLE;
                    end else begin
                        count <= count - 16'd1;
                    end
                end

                SAMPLE: begin
                    valid <= 1'b0;
                    count <= SAMPLE_HOLD_CYCLES;
                    state <= HOLD;
                end

                HOLD: begin
                    if (!hold_done) begin
                        count <= count - 16'd1;
                    end else if (!next_request) begin
                        bias_en <= 1'b0;
                        state   <= IDLE;
                    end else if (next_mode == mode) begin
                        count <= wait_length(next_wait, mode);
                        state <= WAIT;
                    end else begin
                        bias_en <= 1'b0;
                        count   <= wait_length(next_wait, next_mode);
                        state   <= BIAS_OFF;
                    end
                end

                // The request being served here always has the other mode, so the mode is toggled. It changes
                // one clock after bias_en falls and one clock before it rises again, so the output buffers'
                // skew can never put a mode edge inside an enabled interval.
                BIAS_OFF: begin
                    mode  <= ~mode;
                    state <= MODE_SET;
                end

                MODE_SET: begin
                    bias_en <= 1'b1;
                    state   <= WAIT;
                end

                default: begin
                    bias_en <= 1'b0;
                    valid   <= 1'b0;
                    state   <= IDLE;
                end
            endcase
        end
    end

endmodule
