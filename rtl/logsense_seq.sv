// logsense channel sequencer
//
// The sequencer powers the channel's bias ahead of each sample and flags the clock in which the output may be
// sampled. A start from idle latches mode_req into mode, raises bias_en one clock later, counts wait_cycles
// clocks (never fewer than the minimum wait of that mode) and then raises valid for one clock. The ADC
// controller registers valid one edge later and samples in the clock after that, so bias_en and mode hold for
// SAMPLE_HOLD_CYCLES clocks after valid falls. A start that arrives during a run waits as the pending request
// and follows without a bias drop if its mode matches, otherwise bias_en drops while the mode changes.
module logsense_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mode_req,
    input  logic [15:0] wait_cycles,
    output logic        bias_en,
    output logic        mode,
    output logic        valid
);

    localparam logic [15:0] SAMPLE_HOLD_CYCLES = 16'd2;

    // Shortest waits that let a 10 nA wake-up settle to 5 mV at the worst corner, a wake-up that follows
    // a sample included. They are local so that no host setting and no integration can shorten them.
    localparam logic [15:0] FAST_MINIMUM_WAIT      = 16'd6;
    localparam logic [15:0] LOW_POWER_MINIMUM_WAIT = 16'd16;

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

    // run control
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
