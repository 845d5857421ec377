`timescale 1ns / 1ps

// Channel model at the model bench's points, with the parameters of LOGSENSE_AFE_MEASURED
module logsense_afe_model_tb;

    parameter real VDDA = 1.2;
    parameter real FIRST_DECADE = -11.0;
    parameter real LAST_DECADE = -6.0;
    parameter integer POINTS_PER_DECADE = 5;
    // A point is held for SETTLE_CHARGE / I and at least SETTLE_LEAST. At 1 nA that is 250 us, some 30
    // time constants of the photoreceptor, and the model's steps are exact over any interval.
    parameter real SETTLE_CHARGE = 2.5e-13;  // A s
    parameter real SETTLE_LEAST = 50e-6;     // s
    parameter real WAKE_CURRENT = 1e-9;      // A
    parameter real WAKE_START = 0.5e-6;      // s, en rises
    parameter real WAKE_STOP = 21e-6;        // s, end of each record
    parameter real WAKE_SAMPLE = 50e-9;      // s

    real vdda = VDDA;
    real sweep_current = 0.0;
    real sweep_output;
    logic sweep_enable = 1'b0;
    logic sweep_mode = 1'b1;
    real wake_output;
    logic wake_enable = 1'b0;
    logic wake_mode = 1'b1;

    // The sweep holds each point for many time constants, so its model takes long steps.
    logsense_afe_model `LOGSENSE_AFE_MEASURED sweep (
        .vdda(vdda), .photocurrent(sweep_current), .en(sweep_enable), .mode(sweep_mode), .vout(sweep_output)
    );
    defparam sweep.TIME_STEP = 1e-6;

    logsense_afe_model `LOGSENSE_AFE_MEASURED wake (
        .vdda(vdda), .photocurrent(WAKE_CURRENT), .en(wake_enable), .mode(wake_mode), .vout(wake_output)
    );

    real decade;
    real hold;
    real record_start;
    integer point;
    integer mode_index;
    integer points;

    initial begin
        // wake-ups from the bias-off state, fast mode first
        for (mode_index = 0; mode_index < 2; mode_index = mode_index + 1) begin
            wake_mode = (mode_index == 0);
            record_start = $realtime * 1e-9;
            fork
                #(WAKE_START * 1e9) wake_enable = 1'b1;
            join_none
            while ($realtime * 1e-9 - record_start < WAKE_STOP + 0.5 * WAKE_SAMPLE) begin
                $display("wake %0d %.6e %.9f", wake_mode, $realtime * 1e-9 - record_start, wake_output);
                #(WAKE_SAMPLE * 1e9);
            end
            wake_enable = 1'b0;
            #1000;
        end

        // transfer, from the bottom so that each point approaches from below
        points = $rtoi((LAST_DECADE - FIRST_DECADE) * POINTS_PER_DECADE + 0.5);
        for (mode_index = 0; mode_index < 2; mode_index = mode_index + 1) begin
            sweep_mode = (mode_index == 0);
            sweep_enable = 1'b1;
            for (point = 0; point <= points; point = point + 1) begin
                decade = FIRST_DECADE + $itor(point) / POINTS_PER_DECADE;
                sweep_current = 10.0 ** decade;
                hold = SETTLE_CHARGE / sweep_current;
                if (point == 0)
                    hold = 3.0 * hold;
                if (hold < SETTLE_LEAST)
                    hold = SETTLE_LEAST;
                #(hold * 1e9);
                $display("transfer %0d %.6e %.9f", sweep_mode, sweep_current, sweep_output);
            end
            sweep_enable = 1'b0;
            #1000;
        end
        $finish;
    end

endmodule
