`timescale 1ns / 1ps

// logsense_seq shell for ngspice d_cosim
module logsense_seq_cosim #(
    // set per build with iverilog -P, one image a bench clock
    parameter int CLOCK_PERIOD_NS = 20
) (
    input  logic [30:0] digital_in,
    output logic [13:0] digital_out
);

    logic        clk;
    logic        rst_n;
    logic        start;
    logic        mode_req;
    logic [15:0] wait_cycles;
    logic [5:0]  slope_trim_req;
    logic [4:0]  level_trim_req;
    logic        bias_en;
    logic        mode;
    logic        valid;
    logic [5:0]  slope_trim;
    logic [4:0]  level_trim;

    // d_cosim gives the first node of each vector the most significant bit, so the deck lists clk first
    // and each bus from its top bit down.
    assign {clk, rst_n, start, mode_req, wait_cycles, slope_trim_req, level_trim_req} = digital_in;
    assign digital_out = {bias_en, mode, valid, slope_trim, level_trim};

    logsense_seq #(.CLOCK_PERIOD_NS(CLOCK_PERIOD_NS)) sequencer (.*);

endmodule
