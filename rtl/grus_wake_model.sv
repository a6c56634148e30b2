`timescale 1ns/1ps

// Real-number model of the Grus-Wake reference for the microcontroller's simulations.
// The level is vref = I(T, vdd) x (R3(T) + Rtrim(code, T)) with I = VBGeff(T)/R2(T),
// every resistor sharing the unit's temperature coefficient and the string adding its
// own. After enable the output waits out the start-up, then settles first-order with a
// small overshoot, and power-down discharges it to 0 V through the output resistor
// into the load. With hold_en high the pin carries C_H as well: it tracks the core
// while sample is high and holds, with S2's injection step and a leakage droop,
// while sample is low. The defaults come from the model bench at tt, 27 C (every cell
// extracted), and the bench overrides them at every corner it runs.

module grus_wake_model #(
    // Core level, VBGeff(T) = VBG + VBG_TC1 dT + VBG_TC2 dT^2 + VBG_TC3 dT^3, dT = T - 27 C
    parameter real VBG     = 1.24594e+00,
    parameter real VBG_TC1 = 1.21263e-05,
    parameter real VBG_TC2 = -4.89687e-07,
    parameter real VBG_TC3 = 4.59533e-10,

    // Resistor unit, R(T) = R(27 C) (1 + RES_TC1 dT + RES_TC2 dT^2)
    parameter real RES_TC1 = 4.84051e-04,
    parameter real RES_TC2 = 1.16553e-06,
    parameter real R2      = 2.39595e+05,
    parameter real R3      = 1.05422e+05,

    // Trim string, Rtrim = RTRIM0 (1 + ...) + code x RLSB (1 + ...), switches included
    parameter real RTRIM0      = 2405.85,
    parameter real RTRIM0_TC1  = 4.97515e-04,
    parameter real RTRIM0_TC2  = 1.24066e-06,
    parameter real RLSB        = 479.059,
    parameter real RLSB_TC1    = 4.80000e-04,
    parameter real RLSB_TC2    = 1.04160e-06,

    // Supply and output terms: line sensitivity of the branch current (1/V), and the
    // output source's early voltage, its current falling as vref rises above 0.6 V
    parameter real SUPPLY_GAIN = 1.22738e-03,
    parameter real EARLY_V     = 39.9329,
    parameter real EARLY_TC1   = 1.63167e-03,
    parameter real EARLY_TC2   = -2.22843e-06,

    // Part-to-part spread of the untrimmed level, relative
    parameter real SPREAD = 0.0,

    // Wake-up from enable: start-up delay, settling and overshoot
    parameter real WAKE_DELAY_NS  = 832.32,
    parameter real SETTLE_TAU_NS  = 292.736,
    parameter real OVERSHOOT      = 0.0,
    parameter real OVERSHOOT_NS   = 292.736,

    // Load on vref for the power-down discharge
    parameter real LOAD_F = 2.0e-12,

    // Hold: C_H, tracking through the switches, S2's charge injection as it opens, and the
    // leakage droop of the held node, DROOP(T) = DROOP_27 x 2^((T - 27 C)/DROOP_DOUBLING_C).
    // The step and droop defaults are the model bench's fit of the bg_hold block runs at tt.
    parameter real C_HOLD_F         = 21.0e-12,
    parameter real TRACK_TAU_NS     = 2810.0,
    parameter real HOLD_STEP_V      = -66.0e-6,
    parameter real DROOP_27         = 3.71190e-03,
    parameter real DROOP_DOUBLING_C = 17.9629,

    parameter real STEP_NS = 10.0
) (
    input  logic       en,
    input  logic       hold_en,
    input  logic       sample,
    input  logic [4:0] trim,
    input  real        vdd,
    input  real        temp,
    output real        vref
);

    function automatic real poly(input real value, input real tc1, input real tc2, input real dt);
        return value * (1.0 + tc1 * dt + tc2 * dt * dt);
    endfunction

    function automatic real output_ohms(input logic [4:0] code, input real celsius);
        real dt;
        dt = celsius - 27.0;
        return poly(R3, RES_TC1, RES_TC2, dt) + poly(RTRIM0, RTRIM0_TC1, RTRIM0_TC2, dt)
             + code * poly(RLSB, RLSB_TC1, RLSB_TC2, dt);
    endfunction

    // Settled level at code, supply and temperature
    function automatic real level(input logic [4:0] code, input real supply, input real celsius);
        real dt, vbg, r2, current, rout, early;
        dt    = celsius - 27.0;
        vbg   = VBG + VBG_TC1 * dt + VBG_TC2 * dt * dt + VBG_TC3 * dt * dt * dt;
        r2    = poly(R2, RES_TC1, RES_TC2, dt);
        current = (1.0 + SPREAD) * vbg / r2 * (1.0 + SUPPLY_GAIN * (supply - 1.8));
        rout  = output_ohms(code, celsius);
        early = poly(EARLY_V, EARLY_TC1, EARLY_TC2, dt);

        // current (1 - (vref - 0.6)/early) into rout, solved for vref
        return current * rout * (1.0 + 0.6 / early) / (1.0 + current * rout / early);
    endfunction

    real enabled_at;
    real track;
    real since;
    real core;
    real held;

    initial begin
        vref       = 0.0;
        track      = 0.0;
        core       = 0.0;
        held       = 0.0;
        enabled_at = 0.0;
    end

    always @(posedge en)
        enabled_at = $realtime;

    // Held node's droop rate in V/s
    function automatic real droop(input real celsius);
        return DROOP_27 * 2.0 ** ((celsius - 27.0) / DROOP_DOUBLING_C);
    endfunction

    // Output, stepped every STEP_NS
    always begin
        #(STEP_NS);
        since = $realtime - enabled_at - WAKE_DELAY_NS;

        // Core output
        if (en !== 1'b1 || since < 0.0) begin
            track = track * $exp(-STEP_NS / (1e9 * LOAD_F * output_ohms(trim, temp)));
            core  = track;
        end else begin
            track = track + (level(trim, vdd, temp) - track) * (1.0 - $exp(-STEP_NS / SETTLE_TAU_NS));
            core  = track + OVERSHOOT * level(trim, vdd, temp) * bump(since);
        end

        // Pin
        if (hold_en !== 1'b1) begin
            vref = core;
        end else begin
            if (sample === 1'b1)
                held = held + (core - held) * (1.0 - $exp(-STEP_NS / TRACK_TAU_NS));
            else
                held = held - droop(temp) * STEP_NS * 1e-9;

            // Junction leakage to vss stops at 0 V
            if (held < 0.0)
                held = 0.0;
            vref = held;
        end
    end

    // C_H is attached empty and shares its charge with the load, and it leaves the pin to the
    // core as it is detached
    always @(hold_en)
        if (hold_en === 1'b1) begin
            held = vref * LOAD_F / (LOAD_F + C_HOLD_F);
            vref = held;
        end else if (hold_en === 1'b0) begin
            vref = core;
        end

    // S2 opening
    always @(negedge sample)
        if (hold_en === 1'b1) begin
            held = held + HOLD_STEP_V;
            vref = held;
        end

    // Overshoot shape x e^(1 - x), x = t/OVERSHOOT_NS, peaking at 1
    function automatic real bump(input real t);
        real x;
        x = t / OVERSHOOT_NS;
        return x * $exp(1.0 - x);
    endfunction

endmodule
