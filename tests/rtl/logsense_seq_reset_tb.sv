`timescale 1ns / 1ps

// Reset test of logsense_seq
module logsense_seq_reset_tb;

    localparam int CLOCK_PERIOD_NS = 1000;
    localparam int RUN_CYCLES      = 40;

    logic        clk            = 1'bx;
    logic        rst_n          = 1'bx;
    logic        start          = 1'bx;
    logic        mode_req       = 1'bx;
    logic [15:0] wait_cycles    = 16'hxxxx;
    logic [5:0]  slope_trim_req = 6'hxx;
    logic [4:0]  level_trim_req = 5'hxx;
    logic        bias_en;
    logic        mode;
    logic        valid;
    logic [5:0]  slope_trim;
    logic [4:0]  level_trim;
    logic        clock_running = 1'b0;

    int unknown_outputs = 0;

    logsense_seq #(.CLOCK_PERIOD_NS(CLOCK_PERIOD_NS)) dut (.*);

    always #(CLOCK_PERIOD_NS / 2) if (clock_running) clk = ~clk;

    // each X or Z output sample counts, a trim bit as an output of its own
    task automatic count_unknown_outputs();
        if (bias_en !== 1'b0 && bias_en !== 1'b1) unknown_outputs++;
        if (mode !== 1'b0 && mode !== 1'b1) unknown_outputs++;
        if (valid !== 1'b0 && valid !== 1'b1) unknown_outputs++;
        foreach (slope_trim[i])
            if (slope_trim[i] !== 1'b0 && slope_trim[i] !== 1'b1) unknown_outputs++;
        foreach (level_trim[i])
            if (level_trim[i] !== 1'b0 && level_trim[i] !== 1'b1) unknown_outputs++;
    endtask

    initial begin
        // unknown inputs, then reset with the clock still unknown
        #(3 * CLOCK_PERIOD_NS);
        rst_n = 1'b0;
        #1;
        count_unknown_outputs();

        // clock starts inside reset, data inputs stay unknown
        #(CLOCK_PERIOD_NS);
        clk           = 1'b0;
        clock_running = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1;
            count_unknown_outputs();
        end

        // release with defined inputs
        @(negedge clk);
        start          = 1'b0;
        mode_req       = 1'b0;
        wait_cycles    = 16'd0;
        slope_trim_req = 6'd0;
        level_trim_req = 5'd0;
        @(negedge clk);
        rst_n = 1'b1;

        // idle, then one request
        repeat (4) begin
            @(negedge clk);
            count_unknown_outputs();
        end
        start          = 1'b1;
        mode_req       = 1'b1;
        wait_cycles    = 16'd5;
        slope_trim_req = 6'd45;
        level_trim_req = 5'd9;
        @(negedge clk);
        start = 1'b0;
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            count_unknown_outputs();
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
