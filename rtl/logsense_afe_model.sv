`timescale 1ns / 1ps

// Real-number model of the logsense_afe channel for chip simulations. The settled output follows the
// replica photoreceptor, vlog = LEVEL_RATIO vdda + S log10((I + Idark + leakage) / IREF) with
// S = n (kT/q) ln 10, through the buffer's offset and gain. After en rises vmid settles, vlog is released,
// ramps up to the level of the current that charged pd, and then comes down only as fast as the
// photocurrent removes the feedback capacitor's charge. While en is low the ADC input holds the output.
module logsense_afe_model #(
    // Defaults are the typical corner's, as the model bench measured them. Every corner's set is a
    // macro in logsense_afe_model_corners.svh.

    // reference and slope
    parameter real IREF = 9.932e-9,                      // A
    parameter real SLOPE_FACTOR = 1.289,                 // n of the feedback device
    parameter real TEMPERATURE = 27.0,                   // C, die
    parameter real DARK_CURRENT_85C = 10e-12,            // A, halves every 10 C
    parameter real LEAKAGE_FAST = 0.089e-12,             // A, at pd besides the photodiode
    parameter real LEAKAGE_LOW_POWER = 0.638e-12,        // A
    parameter real LEVEL_RATIO_FAST = 0.5803,            // settled vlog at IREF over vdda
    parameter real LEVEL_RATIO_LOW_POWER = 0.5799,

    // buffer, offset taken at the level of IREF
    parameter real BUFFER_OFFSET_FAST = 5.590e-3,        // V
    parameter real BUFFER_OFFSET_LOW_POWER = 7.258e-3,   // V
    parameter real BUFFER_GAIN_FAST = 0.9762,
    parameter real BUFFER_GAIN_LOW_POWER = 0.9790,
    parameter real BUFFER_TAU_FAST = 56.4e-9,            // s
    parameter real BUFFER_TAU_LOW_POWER = 275e-9,        // s
    parameter real BUFFER_SLEW_FAST = 1.629e6,           // V/s
    parameter real BUFFER_SLEW_LOW_POWER = 0.237e6,      // V/s

    // photoreceptor pole at 1 nA, tau = C n Ut / I
    parameter real CAPACITANCE_FAST = 0.2574e-12,        // F
    parameter real CAPACITANCE_LOW_POWER = 0.2209e-12,   // F

    // wake-up
    parameter real REFERENCE_TAU = 0.470e-6,             // s, vmid after en
    parameter real RELEASE_DELAY = 0.562e-6,             // s, en to ready
    parameter real RELEASE_SLEW_FAST = 0.611e6,          // V/s, vlog from vss to its peak
    parameter real RELEASE_SLEW_LOW_POWER = 0.129e6,     // V/s
    parameter real WAKE_CURRENT_FAST = 79.9e-9,          // A, feedback current at the peak
    parameter real WAKE_CURRENT_LOW_POWER = 25.8e-9,     // A

    parameter real TIME_STEP = 10e-9                     // s
) (
    input  real  vdda,          // V
    input  real  photocurrent,  // A, light only
    input  logic en,
    input  logic mode,          // high for fast mode
    output real  vout           // V
);

    localparam real LN10 = 2.302585092994046;
    localparam real THERMAL_VOLTAGE = 1.380649e-23 * (TEMPERATURE + 273.15) / 1.602176634e-19;
    localparam real SLOPE = SLOPE_FACTOR * THERMAL_VOLTAGE * LN10;  // V per decade
    localparam real DARK_CURRENT = DARK_CURRENT_85C * 2.0 ** ((TEMPERATURE - 85.0) / 10.0);

    // inputs as of the last update
    logic enabled = 1'b0;
    logic fast = 1'b0;
    real supply = 0.0;
    real light = 0.0;

    // state
    real last_time = 0.0;       // s
    real elapsed = 0.0;         // s since en rose
    logic released = 1'b0;
    logic ramping = 1'b0;
    real photoreceptor = 0.0;   // V, vlog
    real held = 0.0;            // V, buffer output

    // Advance the state by dt with the inputs held since the last update. The log stage is solved
    // exactly for a constant input, since u = 10^((v_final - vlog) / S) relaxes to 1 with
    // tau = C S / (ln 10 I), which is dv/dt = -(I / C) (10^((v - v_final) / S) - 1).
    task automatic settle(input real dt);
        real centre, level, total, final_level, wake, tau, relax, target, change, limit;
        real capacitance, wake_current, release_slew, buffer_offset, buffer_gain, buffer_tau, buffer_slew;

        capacitance = fast ? CAPACITANCE_FAST : CAPACITANCE_LOW_POWER;
        wake_current = fast ? WAKE_CURRENT_FAST : WAKE_CURRENT_LOW_POWER;
        release_slew = fast ? RELEASE_SLEW_FAST : RELEASE_SLEW_LOW_POWER;
        buffer_offset = fast ? BUFFER_OFFSET_FAST : BUFFER_OFFSET_LOW_POWER;
        buffer_gain = fast ? BUFFER_GAIN_FAST : BUFFER_GAIN_LOW_POWER;
        buffer_tau = fast ? BUFFER_TAU_FAST : BUFFER_TAU_LOW_POWER;
        buffer_slew = fast ? BUFFER_SLEW_FAST : BUFFER_SLEW_LOW_POWER;

        elapsed = elapsed + dt;
        centre = (fast ? LEVEL_RATIO_FAST : LEVEL_RATIO_LOW_POWER) * supply;
        level = centre * (1.0 - $exp(-elapsed / REFERENCE_TAU));
        total = (light > 0.0 ? light : 0.0) + DARK_CURRENT + (fast ? LEAKAGE_FAST : LEAKAGE_LOW_POWER);
        final_level = level + SLOPE * $log10(total / IREF);

        // vlog held at vss until ready, then pulled up until pd reaches vref
        if (!released && elapsed >= RELEASE_DELAY) begin
            released = 1'b1;
            ramping = 1'b1;
        end
        if (released && ramping) begin
            wake = level + SLOPE * $log10(wake_current / IREF);
            if (final_level > wake)
                wake = final_level;
            photoreceptor = photoreceptor + release_slew * dt;
            if (photoreceptor >= wake) begin
                photoreceptor = wake;
                ramping = 1'b0;
            end
        end else if (released) begin
            tau = capacitance * SLOPE / (LN10 * total);
            relax = 10.0 ** ((final_level - photoreceptor) / SLOPE);
            relax = 1.0 + (relax - 1.0) * $exp(-dt / tau);
            photoreceptor = final_level - SLOPE * $log10(relax);
        end

        // follower with its offset and gain about the level of IREF
        target = centre + buffer_offset + buffer_gain * (photoreceptor - centre);
        change = (target - held) * (1.0 - $exp(-dt / buffer_tau));
        limit = buffer_slew * dt;
        if (change > limit)
            change = limit;
        else if (change < -limit)
            change = -limit;
        held = held + change;
    endtask

    task automatic update;
        real now;
        now = $realtime * 1e-9;
        if (enabled && now > last_time)
            settle(now - last_time);
        last_time = now;

        if (en === 1'b1 && !enabled) begin
            elapsed = 0.0;
            released = 1'b0;
            ramping = 1'b0;
            photoreceptor = 0.0;
        end
        enabled = (en === 1'b1);
        fast = (mode === 1'b1);
        supply = vdda;
        light = photocurrent;
        vout = held;
    endtask

    // Inputs take effect at once, and the state is brought up to date first with the old ones.
    always @(en, mode, vdda, photocurrent)
        update();

    initial begin
        update();
        forever begin
            if (en === 1'b1)
                #(TIME_STEP * 1e9) update();
            else
                @(en);
        end
    end

endmodule
