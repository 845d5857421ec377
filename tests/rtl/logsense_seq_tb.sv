`timescale 1ns / 1ps

`include "logsense_afe_model_corners.svh"

// Self-checking testbench of logsense_seq. The same checks run on two sequencers at once, one built for
// a 1 MHz and one for a 10 MHz clock, each with its own clock and channel models, and their failures add up.
module logsense_seq_tb;

    int  failures_1mhz;
    int  failures_10mhz;
    bit  done_1mhz;
    bit  done_10mhz;

    logsense_seq_bench #(.CLOCK_PERIOD_NS(1000)) bench_1mhz (.failures(failures_1mhz), .done(done_1mhz));
    logsense_seq_bench #(.CLOCK_PERIOD_NS(100)) bench_10mhz (.failures(failures_10mhz), .done(done_10mhz));

    initial begin
        wait (done_1mhz && done_10mhz);
        $display("failures = %0d", failures_1mhz + failures_10mhz);
        $finish;
    end

endmodule

// checks of one sequencer at one clock period
module logsense_seq_bench #(
    parameter int CLOCK_PERIOD_NS = 1000
) (
    output int failures,
    output bit done
);

    localparam int SAMPLE_HOLD_CYCLES = 2;

    // Shortest times from bias_en to valid that the channel needs, as the sequencer holds them. The
    // sequencer rounds them up to whole clocks of its period.
    localparam int FAST_MINIMUM_WAIT_NS      = 10100;
    localparam int LOW_POWER_MINIMUM_WAIT_NS = 19600;
    localparam int FAST_MINIMUM_WAIT         = (FAST_MINIMUM_WAIT_NS + CLOCK_PERIOD_NS - 1) / CLOCK_PERIOD_NS;
    localparam int LOW_POWER_MINIMUM_WAIT    = (LOW_POWER_MINIMUM_WAIT_NS + CLOCK_PERIOD_NS - 1) / CLOCK_PERIOD_NS;
    localparam int MAX_EDGES          = 20000;
    localparam int MAX_REPORTS        = 40;

    localparam int BIAS  = 0;
    localparam int MODE  = 1;
    localparam int VALID = 2;

    // reset codes of the trims
    localparam logic [5:0] SLOPE_TRIM_MID = 6'd32;
    localparam logic [4:0] LEVEL_TRIM_MID = 5'd16;

    logic        clk            = 1'b0;
    logic        rst_n          = 1'b0;
    logic        start          = 1'b0;
    logic        mode_req       = 1'b0;
    logic [15:0] wait_cycles    = 16'd0;
    logic [5:0]  slope_trim_req = 6'd0;
    logic [4:0]  level_trim_req = 5'd0;
    logic        bias_en;
    logic        mode;
    logic        valid;
    logic [5:0]  slope_trim;
    logic [4:0]  level_trim;

    int fast_waits[]      = '{0, 1, FAST_MINIMUM_WAIT - 1, FAST_MINIMUM_WAIT, FAST_MINIMUM_WAIT + 1,
                              2 * FAST_MINIMUM_WAIT};
    int low_power_waits[] = '{0, 1, LOW_POWER_MINIMUM_WAIT - 1, LOW_POWER_MINIMUM_WAIT,
                              LOW_POWER_MINIMUM_WAIT + 1, 4000};

    int edge_count = 0;
    int armed_from = MAX_EDGES;

    logic        bias_history  [0:MAX_EDGES];
    logic        mode_history  [0:MAX_EDGES];
    logic        valid_history [0:MAX_EDGES];
    logic [10:0] trim_history  [0:MAX_EDGES];

    initial begin
        failures = 0;
        done     = 1'b0;
    end

    logsense_seq #(.CLOCK_PERIOD_NS(CLOCK_PERIOD_NS)) dut (.*);

    // channel, one model a locked corner
    localparam int CORNERS = 5;
    localparam real PHOTOCURRENT = 10e-9;      // A, the light of the minimum waits
    localparam real SAMPLE_BAND  = 5e-3;       // V

    string corner_names [CORNERS] = '{"typ", "ss_cold", "ss_hot", "ff_cold", "ff_hot"};
    real   supplies     [CORNERS] = '{1.20, 1.08, 1.08, 1.32, 1.32};
    real   sampled      [CORNERS];
    real   settled      [CORNERS];

    // Longer steps keep the long waits short to simulate, and each step is solved exactly. The settled
    // references only need to follow a mode change well inside a minimum wait.
    defparam channel_typ.TIME_STEP = 100e-9, channel_ss_cold.TIME_STEP = 100e-9,
             channel_ss_hot.TIME_STEP = 100e-9, channel_ff_cold.TIME_STEP = 100e-9,
             channel_ff_hot.TIME_STEP = 100e-9, settled_typ.TIME_STEP = 500e-9,
             settled_ss_cold.TIME_STEP = 500e-9, settled_ss_hot.TIME_STEP = 500e-9,
             settled_ff_cold.TIME_STEP = 500e-9, settled_ff_hot.TIME_STEP = 500e-9;

    // Each settled reference is enabled throughout and follows the sequencer's mode, because the
    // buffer's offset differs by a few mV between the modes. The mode at each sample is checked apart.
    logsense_afe_model `LOGSENSE_AFE_TYP channel_typ (
        .vdda(supplies[0]), .photocurrent(PHOTOCURRENT), .en(bias_en), .mode(mode), .vout(sampled[0]));
    logsense_afe_model `LOGSENSE_AFE_SS_COLD channel_ss_cold (
        .vdda(supplies[1]), .photocurrent(PHOTOCURRENT), .en(bias_en), .mode(mode), .vout(sampled[1]));
    logsense_afe_model `LOGSENSE_AFE_SS_HOT channel_ss_hot (
        .vdda(supplies[2]), .photocurrent(PHOTOCURRENT), .en(bias_en), .mode(mode), .vout(sampled[2]));
    logsense_afe_model `LOGSENSE_AFE_FF_COLD channel_ff_cold (
        .vdda(supplies[3]), .photocurrent(PHOTOCURRENT), .en(bias_en), .mode(mode), .vout(sampled[3]));
    logsense_afe_model `LOGSENSE_AFE_FF_HOT channel_ff_hot (
        .vdda(supplies[4]), .photocurrent(PHOTOCURRENT), .en(bias_en), .mode(mode), .vout(sampled[4]));

    logsense_afe_model `LOGSENSE_AFE_TYP settled_typ (
        .vdda(supplies[0]), .photocurrent(PHOTOCURRENT), .en(1'b1), .mode(mode), .vout(settled[0]));
    logsense_afe_model `LOGSENSE_AFE_SS_COLD settled_ss_cold (
        .vdda(supplies[1]), .photocurrent(PHOTOCURRENT), .en(1'b1), .mode(mode), .vout(settled[1]));
    logsense_afe_model `LOGSENSE_AFE_SS_HOT settled_ss_hot (
        .vdda(supplies[2]), .photocurrent(PHOTOCURRENT), .en(1'b1), .mode(mode), .vout(settled[2]));
    logsense_afe_model `LOGSENSE_AFE_FF_COLD settled_ff_cold (
        .vdda(supplies[3]), .photocurrent(PHOTOCURRENT), .en(1'b1), .mode(mode), .vout(settled[3]));
    logsense_afe_model `LOGSENSE_AFE_FF_HOT settled_ff_hot (
        .vdda(supplies[4]), .photocurrent(PHOTOCURRENT), .en(1'b1), .mode(mode), .vout(settled[4]));

    // The clock stops when the checks end, while the other bench may still run.
    always #(CLOCK_PERIOD_NS / 2) if (!done) clk = ~clk;

    // reporting
    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL %0d ns clock, edge %0d: %s", CLOCK_PERIOD_NS, edge_count, message);
    endtask

    task automatic check_equal(input string what, input int got, input int expected);
        if (got != expected)
            fail($sformatf("%s is %0d, expected %0d", what, got, expected));
    endtask

    // Unknown bits are found by reduction, because $isunknown of a concatenation reads 1 in Icarus 13
    // even when every bit is known.
    function automatic bit is_unknown(input logic [13:0] value);
        return (^value) === 1'bx;
    endfunction

    // history
    function automatic logic level_at(input int signal, input int edge_index);
        case (signal)
            BIAS:    return bias_history[edge_index];
            MODE:    return mode_history[edge_index];
            default: return valid_history[edge_index];
        endcase
    endfunction

    function automatic int first_edge(input int signal, input logic level, input int from);
        for (int e = from; e <= edge_count; e++)
            if (level_at(signal, e) === level)
                return e;
        return -1;
    endfunction

    function automatic int count_level(input int signal, input logic level, input int from, input int to);
        int count = 0;
        for (int e = from; e <= to; e++)
            if (level_at(signal, e) === level)
                count++;
        return count;
    endfunction

    function automatic int trim_changes(input int from, input int to);
        int count = 0;
        for (int e = from; e <= to; e++)
            if (trim_history[e] !== trim_history[e - 1])
                count++;
        return count;
    endfunction

    // Outputs are recorded 1 ns after each rising edge under that edge's number, and the rules that hold
    // at all times are checked there.
    // The ADC registers valid on the edge after it rises and samples in the clock after that, so the
    // sample is read at the second edge after valid, before that edge moves any output.
    int samples_checked = 0;
    int worst_sample_uv = 0;

    logic expected_modes[$];

    task automatic expect_sample(input logic requested_mode);
        expected_modes.push_back(requested_mode);
    endtask

    task automatic check_sample(input int edge_index);
        real  error;
        logic requested_mode;
        samples_checked++;
        if (expected_modes.size() == 0) begin
            fail($sformatf("sample at edge %0d was not requested", edge_index));
            requested_mode = mode;
        end else begin
            requested_mode = expected_modes.pop_front();
        end
        if (mode !== requested_mode)
            fail($sformatf("sample at edge %0d taken in mode %b, requested %b", edge_index, mode, requested_mode));
        for (int c = 0; c < CORNERS; c++) begin
            error = sampled[c] - settled[c];
            if (error < 0.0)
                error = -error;
            if (error * 1e6 > worst_sample_uv)
                worst_sample_uv = int'(error * 1e6);
            if (error > SAMPLE_BAND)
                fail($sformatf("sample at edge %0d, %s: %.2f mV from the settled output", edge_index,
                               corner_names[c], error * 1e3));
        end
    endtask

    // The time from the rise of bias_en to valid is measured in ns, apart from the counted clocks.
    realtime bias_rise_time = 0;

    always @(posedge clk) begin
        if (rst_n && edge_count - 1 >= armed_from && valid_history[edge_count - 1] === 1'b1)
            check_sample(edge_count + 1);
        edge_count++;
        if (edge_count > MAX_EDGES) begin
            fail("edge record full");
            $fatal(1, "testbench ran past %0d edges", MAX_EDGES);
        end
        #1;
        bias_history[edge_count]  = bias_en;
        mode_history[edge_count]  = mode;
        valid_history[edge_count] = valid;
        trim_history[edge_count]  = {slope_trim, level_trim};
        if (bias_en === 1'b1 && bias_history[edge_count - 1] !== 1'b1)
            bias_rise_time = $realtime;

        if (rst_n && edge_count >= armed_from) begin
            if (is_unknown({bias_en, mode, valid, slope_trim, level_trim}))
                fail($sformatf("unknown output %b%b%b %b %b", bias_en, mode, valid, slope_trim, level_trim));
            if (edge_count > armed_from) begin
                if (bias_history[edge_count - 1] && mode != mode_history[edge_count - 1])
                    fail("mode changed while bias_en was high");
                if ((bias_history[edge_count - 1] || bias_en) && trim_history[edge_count] !== trim_history[edge_count - 1])
                    fail("trim changed while bias_en was high");
                if (valid && valid_history[edge_count - 1])
                    fail("valid high for more than one clock");
                if (valid && !valid_history[edge_count - 1]
                    && $realtime - bias_rise_time < (mode ? FAST_MINIMUM_WAIT_NS : LOW_POWER_MINIMUM_WAIT_NS))
                    fail($sformatf("valid %0.0f ns after bias_en, before the minimum time of mode %b",
                                   $realtime - bias_rise_time, mode));
            end
            if (valid && !bias_en)
                fail("valid high while bias_en is low");
            for (int k = 1; k <= SAMPLE_HOLD_CYCLES; k++)
                if (edge_count - k >= armed_from && valid_history[edge_count - k]) begin
                    if (!bias_en)
                        fail($sformatf("bias_en fell %0d clocks after valid rose", k));
                    if (mode != mode_history[edge_count - k])
                        fail($sformatf("mode changed %0d clocks after valid rose", k));
                end
        end
    end

    // stimulus, applied on falling edges
    task automatic reset_sequencer();
        @(negedge clk);
        if (expected_modes.size() != 0)
            fail($sformatf("%0d requested samples were not taken", expected_modes.size()));
        expected_modes.delete();
        rst_n          = 1'b0;
        start          = 1'b0;
        mode_req       = 1'b0;
        wait_cycles    = 16'd0;
        slope_trim_req = 6'd0;
        level_trim_req = 5'd0;
        armed_from     = MAX_EDGES;
        repeat (2) @(negedge clk);
        rst_n      = 1'b1;
        armed_from = edge_count + 1;
        @(negedge clk);
        check_equal("reset: slope_trim", slope_trim, SLOPE_TRIM_MID);
        check_equal("reset: level_trim", level_trim, LEVEL_TRIM_MID);
    endtask

    task automatic wait_until_edge(input int edge_index);
        while (edge_count < edge_index)
            @(negedge clk);
    endtask

    // Each start requests trims of its own, kept by the edge it is meant for.
    int          start_number = 0;
    logic [10:0] requested_trims [0:MAX_EDGES];

    // The inputs are scrambled right after the sampling edge, so a sequencer that reads them late is caught.
    task automatic start_at(input int edge_index, input logic requested_mode, input int cycles);
        logic [10:0] trims;
        start_number++;
        trims[10:5] = (7 + 13 * start_number) % 64;
        trims[4:0]  = (3 + 11 * start_number) % 32;
        requested_trims[edge_index] = trims;
        wait_until_edge(edge_index - 1);
        start                            = 1'b1;
        mode_req                         = requested_mode;
        wait_cycles                      = cycles[15:0];
        {slope_trim_req, level_trim_req} = trims;
        @(negedge clk);
        if (edge_count != edge_index)
            fail($sformatf("start meant for edge %0d was sampled at edge %0d", edge_index, edge_count));
        start                            = 1'b0;
        mode_req                         = ~requested_mode;
        wait_cycles                      = 16'hA5A5;
        {slope_trim_req, level_trim_req} = ~trims;
    endtask

    function automatic int wait_length(input int cycles, input logic fast);
        int minimum;
        minimum = fast ? FAST_MINIMUM_WAIT : LOW_POWER_MINIMUM_WAIT;
        return (cycles < minimum) ? minimum : cycles;
    endfunction

    // one request from idle
    task automatic check_single_run(input logic requested_mode, input int cycles);
        int origin;
        int length;
        int rise;
        length = wait_length(cycles, requested_mode);
        origin = edge_count + 2;
        rise   = origin + 1;
        expect_sample(requested_mode);
        start_at(origin, requested_mode, cycles);
        wait_until_edge(rise + length + SAMPLE_HOLD_CYCLES + 4);

        check_equal($sformatf("wait %0d: bias_en before start", cycles), bias_history[origin - 1], 0);
        check_equal($sformatf("wait %0d: mode latched at start", cycles), mode_history[origin], requested_mode);
        check_equal($sformatf("wait %0d: bias_en low while the mode is latched", cycles),
                    bias_history[origin], 0);
        check_equal($sformatf("wait %0d: bias_en rise edge", cycles), first_edge(BIAS, 1'b1, origin), rise);
        check_equal($sformatf("wait %0d: clocks from bias_en to valid", cycles),
                    first_edge(VALID, 1'b1, origin) - rise, length);
        check_equal($sformatf("wait %0d: valid fall edge", cycles),
                    first_edge(VALID, 1'b0, rise + length), rise + length + 1);
        check_equal($sformatf("wait %0d: bias_en fall edge", cycles), first_edge(BIAS, 1'b0, rise),
                    rise + length + 1 + SAMPLE_HOLD_CYCLES);
        check_equal($sformatf("wait %0d: valid pulses", cycles),
                    count_level(VALID, 1'b1, origin, edge_count), 1);
        check_equal($sformatf("wait %0d: mode changes", cycles),
                    count_level(MODE, ~requested_mode, origin, edge_count), 0);
        check_equal($sformatf("wait %0d: trims copied at start", cycles), trim_history[origin],
                    requested_trims[origin]);
        check_equal($sformatf("wait %0d: trim changes after start", cycles), trim_changes(origin + 1, edge_count), 0);
    endtask

    int origin;
    int first_valid;
    int second_valid;
    int third_valid;
    int fall;
    int mode_edge;

    initial begin
        // counted waits and their minimum in each mode
        reset_sequencer();
        foreach (fast_waits[i])
            check_single_run(1'b1, fast_waits[i]);
        foreach (low_power_waits[i])
            check_single_run(1'b0, low_power_waits[i]);

        // same-mode start pending during the wait
        reset_sequencer();
        origin = edge_count + 2;
        expect_sample(1'b1);
        expect_sample(1'b1);
        start_at(origin, 1'b1, 10);
        start_at(origin + 4, 1'b1, 6);
        first_valid  = origin + 1 + wait_length(10, 1'b1);
        second_valid = first_valid + 1 + SAMPLE_HOLD_CYCLES + wait_length(6, 1'b1);
        wait_until_edge(second_valid + 8);
        check_equal("same mode: first valid", first_edge(VALID, 1'b1, origin), first_valid);
        check_equal("same mode: second valid", first_edge(VALID, 1'b1, first_valid + 1), second_valid);
        check_equal("same mode: bias_en low clocks within both runs",
                    count_level(BIAS, 1'b0, origin + 1, second_valid + SAMPLE_HOLD_CYCLES), 0);
        check_equal("same mode: bias_en fall edge", first_edge(BIAS, 1'b0, origin + 1),
                    second_valid + 1 + SAMPLE_HOLD_CYCLES);
        check_equal("same mode: mode changes", count_level(MODE, 1'b0, origin, second_valid + 8), 0);
        check_equal("same mode: trims of the first start", trim_history[origin], requested_trims[origin]);
        check_equal("same mode: trim changes", trim_changes(origin + 1, second_valid + 8), 0);

        // other-mode start pending during the wait
        reset_sequencer();
        origin = edge_count + 2;
        expect_sample(1'b1);
        expect_sample(1'b0);
        start_at(origin, 1'b1, 30);
        start_at(origin + 10, 1'b0, 25);
        first_valid  = origin + 1 + wait_length(30, 1'b1);
        fall         = first_valid + 1 + SAMPLE_HOLD_CYCLES;
        second_valid = fall + 2 + wait_length(25, 1'b0);
        wait_until_edge(second_valid + 8);
        mode_edge = first_edge(MODE, 1'b0, origin);
        check_equal("other mode: first valid", first_edge(VALID, 1'b1, origin), first_valid);
        check_equal("other mode: mode at first valid", mode_history[first_valid], 1);
        check_equal("other mode: bias_en fall edge", first_edge(BIAS, 1'b0, origin + 1), fall);
        check_equal("other mode: mode change edge", mode_edge, fall + 1);
        if (mode_edge > 0 && bias_history[mode_edge - 1] !== 1'b0)
            fail("other mode: bias_en not low for a clock before the mode changed");
        check_equal("other mode: bias_en low clocks", count_level(BIAS, 1'b0, origin + 1, second_valid), 2);
        check_equal("other mode: bias_en rise edge", first_edge(BIAS, 1'b1, fall), fall + 2);
        check_equal("other mode: second valid", first_edge(VALID, 1'b1, first_valid + 1), second_valid);
        check_equal("other mode: mode at second valid", mode_history[second_valid], 0);
        check_equal("other mode: bias_en final fall edge", first_edge(BIAS, 1'b0, fall + 2),
                    second_valid + 1 + SAMPLE_HOLD_CYCLES);
        check_equal("other mode: mode changes back", count_level(MODE, 1'b1, mode_edge, second_valid + 8), 0);
        check_equal("other mode: trims of the first start", trim_history[origin], requested_trims[origin]);
        check_equal("other mode: trim changes", trim_changes(origin + 1, second_valid + 8), 0);

        // latest request wins, same mode last
        reset_sequencer();
        origin = edge_count + 2;
        expect_sample(1'b0);
        expect_sample(1'b0);
        start_at(origin, 1'b0, 8);
        start_at(origin + 2, 1'b1, 4);
        start_at(origin + 5, 1'b0, 6);
        first_valid  = origin + 1 + wait_length(8, 1'b0);
        second_valid = first_valid + 1 + SAMPLE_HOLD_CYCLES + wait_length(6, 1'b0);
        wait_until_edge(second_valid + 8);
        check_equal("latest same: second valid", first_edge(VALID, 1'b1, first_valid + 1), second_valid);
        check_equal("latest same: bias_en low clocks within both runs",
                    count_level(BIAS, 1'b0, origin + 1, second_valid + SAMPLE_HOLD_CYCLES), 0);
        check_equal("latest same: bias_en fall edge", first_edge(BIAS, 1'b0, origin + 1),
                    second_valid + 1 + SAMPLE_HOLD_CYCLES);
        check_equal("latest same: mode changes", count_level(MODE, 1'b1, origin, second_valid + 8), 0);

        // latest request wins, other mode last
        reset_sequencer();
        origin = edge_count + 2;
        expect_sample(1'b0);
        expect_sample(1'b1);
        start_at(origin, 1'b0, 8);
        start_at(origin + 2, 1'b0, 4);
        start_at(origin + 5, 1'b1, 6);
        first_valid  = origin + 1 + wait_length(8, 1'b0);
        fall         = first_valid + 1 + SAMPLE_HOLD_CYCLES;
        second_valid = fall + 2 + wait_length(6, 1'b1);
        wait_until_edge(second_valid + 8);
        check_equal("latest other: bias_en fall edge", first_edge(BIAS, 1'b0, origin + 1), fall);
        check_equal("latest other: mode change edge", first_edge(MODE, 1'b1, origin), fall + 1);
        check_equal("latest other: bias_en rise edge", first_edge(BIAS, 1'b1, fall), fall + 2);
        check_equal("latest other: second valid", first_edge(VALID, 1'b1, first_valid + 1), second_valid);
        check_equal("latest other: bias_en final fall edge", first_edge(BIAS, 1'b0, fall + 2),
                    second_valid + 1 + SAMPLE_HOLD_CYCLES);

        // start on the valid edge and on the last hold edge
        reset_sequencer();
        origin = edge_count + 2;
        first_valid  = origin + 1 + wait_length(3, 1'b1);
        second_valid = first_valid + 1 + SAMPLE_HOLD_CYCLES + wait_length(5, 1'b1);
        third_valid  = second_valid + 1 + SAMPLE_HOLD_CYCLES + wait_length(2, 1'b1);
        repeat (3) expect_sample(1'b1);
        start_at(origin, 1'b1, 3);
        start_at(first_valid, 1'b1, 5);
        start_at(second_valid + 1 + SAMPLE_HOLD_CYCLES, 1'b1, 2);
        wait_until_edge(third_valid + 8);
        check_equal("late start: valid after start on the valid edge",
                    first_edge(VALID, 1'b1, first_valid + 1), second_valid);
        check_equal("late start: valid after start on the last hold edge",
                    first_edge(VALID, 1'b1, second_valid + 1), third_valid);
        check_equal("late start: bias_en low clocks within the runs",
                    count_level(BIAS, 1'b0, origin + 1, third_valid + SAMPLE_HOLD_CYCLES), 0);
        check_equal("late start: bias_en fall edge", first_edge(BIAS, 1'b0, origin + 1),
                    third_valid + 1 + SAMPLE_HOLD_CYCLES);

        // other mode on the last hold edge
        reset_sequencer();
        origin = edge_count + 2;
        first_valid  = origin + 1 + wait_length(3, 1'b1);
        fall         = first_valid + 1 + SAMPLE_HOLD_CYCLES;
        second_valid = fall + 2 + wait_length(2, 1'b0);
        expect_sample(1'b1);
        expect_sample(1'b0);
        start_at(origin, 1'b1, 3);
        start_at(fall, 1'b0, 2);
        wait_until_edge(second_valid + 8);
        check_equal("late other: bias_en fall edge", first_edge(BIAS, 1'b0, origin + 1), fall);
        check_equal("late other: mode change edge", first_edge(MODE, 1'b0, origin), fall + 1);
        check_equal("late other: bias_en rise edge", first_edge(BIAS, 1'b1, fall), fall + 2);
        check_equal("late other: valid", first_edge(VALID, 1'b1, first_valid + 1), second_valid);

        // start while the bias is off for a mode change
        reset_sequencer();
        origin = edge_count + 2;
        first_valid  = origin + 1 + wait_length(6, 1'b1);
        fall         = first_valid + 1 + SAMPLE_HOLD_CYCLES;
        second_valid = fall + 2 + wait_length(4, 1'b0);
        third_valid  = second_valid + 1 + SAMPLE_HOLD_CYCLES + wait_length(3, 1'b0);
        expect_sample(1'b1);
        expect_sample(1'b0);
        expect_sample(1'b0);
        start_at(origin, 1'b1, 6);
        start_at(origin + 2, 1'b0, 4);
        start_at(fall + 1, 1'b0, 3);
        wait_until_edge(third_valid + 8);
        check_equal("start in gap: mode change edge", first_edge(MODE, 1'b0, origin), fall + 1);
        check_equal("start in gap: bias_en rise edge", first_edge(BIAS, 1'b1, fall), fall + 2);
        check_equal("start in gap: second valid", first_edge(VALID, 1'b1, first_valid + 1), second_valid);
        check_equal("start in gap: third valid", first_edge(VALID, 1'b1, second_valid + 1), third_valid);
        check_equal("start in gap: bias_en low clocks after the mode change",
                    count_level(BIAS, 1'b0, fall + 2, third_valid + SAMPLE_HOLD_CYCLES), 0);
        check_equal("start in gap: bias_en final fall edge", first_edge(BIAS, 1'b0, fall + 2),
                    third_valid + 1 + SAMPLE_HOLD_CYCLES);
        check_equal("start in gap: trim changes", trim_changes(origin + 1, third_valid + 8), 0);

        // idle start right after bias_en falls
        reset_sequencer();
        origin = edge_count + 2;
        first_valid  = origin + 1 + wait_length(2, 1'b0);
        fall         = first_valid + 1 + SAMPLE_HOLD_CYCLES;
        second_valid = fall + 2 + wait_length(3, 1'b1);
        expect_sample(1'b0);
        expect_sample(1'b1);
        start_at(origin, 1'b0, 2);
        start_at(fall + 1, 1'b1, 3);
        wait_until_edge(second_valid + 8);
        check_equal("back to back: bias_en fall edge", first_edge(BIAS, 1'b0, origin + 1), fall);
        check_equal("back to back: mode latched at the new start", mode_history[fall + 1], 1);
        check_equal("back to back: bias_en low while the mode is latched", bias_history[fall + 1], 0);
        check_equal("back to back: bias_en rise edge", first_edge(BIAS, 1'b1, fall), fall + 2);
        check_equal("back to back: valid", first_edge(VALID, 1'b1, first_valid + 1), second_valid);
        check_equal("back to back: bias_en final fall edge", first_edge(BIAS, 1'b0, fall + 2),
                    second_valid + 1 + SAMPLE_HOLD_CYCLES);
        check_equal("back to back: trims of the second start", trim_history[fall + 1], requested_trims[fall + 1]);
        check_equal("back to back: trim changes", trim_changes(origin + 1, second_valid + 8), 1);

        // asynchronous reset during a wait
        reset_sequencer();
        origin = edge_count + 2;
        start_at(origin, 1'b1, 10);
        wait_until_edge(origin + 4);
        #(CLOCK_PERIOD_NS / 4);
        rst_n      = 1'b0;
        armed_from = MAX_EDGES;
        #1;
        if ({bias_en, mode, valid} !== 3'b000)
            fail($sformatf("reset: outputs are %b during reset", {bias_en, mode, valid}));
        if ({slope_trim, level_trim} !== {SLOPE_TRIM_MID, LEVEL_TRIM_MID})
            fail($sformatf("reset: trims are %0d and %0d during reset", slope_trim, level_trim));
        reset_sequencer();
        wait_until_edge(edge_count + 15);
        check_equal("reset: valid pulses after reset", count_level(VALID, 1'b1, armed_from, edge_count), 0);
        check_equal("reset: bias_en high clocks after reset",
                    count_level(BIAS, 1'b1, armed_from, edge_count), 0);

        reset_sequencer();
        $display("%0d ns clock: %0d edges simulated, %0d samples checked, worst %.2f mV from the settled output",
                 CLOCK_PERIOD_NS, edge_count, samples_checked, worst_sample_uv / 1000.0);
        done = 1'b1;
    end

endmodule
