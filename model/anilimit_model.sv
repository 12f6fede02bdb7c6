// Real-number model of the hysteretic shunt limiter.
`timescale 1ns/1ps

module anilimit_model #(
    parameter real VREF_V                   = 1.236,
    parameter real TAP_RATIO_CMP_LOW        = 0.4052,   // TAP/VDD = (R2||R3) / (R1 + R2||R3)
    parameter real TAP_RATIO_CMP_HIGH       = 0.4190,   // TAP/VDD = R2 / (R2 + R1||R3)
    parameter real COMPARATOR_OFFSET_MV     = 0.0,      // at INP, positive raises both trips
    parameter real COMPARATOR_OVERDRIVE_MV  = 0.0,      // beyond the offset, on the slow ramp of a trip
    parameter real COMPARATOR_DELAY_RISE_US = 0.3,
    parameter real COMPARATOR_DELAY_FALL_US = 0.3,
    parameter real BUFFER_DELAY_RISE_NS     = 100.0,
    parameter real BUFFER_DELAY_FALL_NS     = 100.0,
    parameter real WAKE_US                  = 6.0,      // PD release to a valid VREF
    parameter real VREF_STEP_MV             = 1.51,     // VREF step per trim code
    parameter int  HOLD_EDGES               = 9
) (
    input  real        vdd,
    input  logic       pd,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] trim,        // two's complement code, 0 is the untrimmed centre
    output real        vref,
    output real        tap,
    output logic       vref_valid,
    output logic       cmp,
    output logic       force_on,
    output logic       gate
);

    // TRIM
    // A trim input that is not driven counts as code 0, as the level shifters read it without VCCD.
    wire signed [4:0] code = (^trim === 1'bx) ? 5'sd0 : $signed(trim);
    real vref_trimmed;

    assign vref_trimmed = VREF_V + real'(code) * VREF_STEP_MV / 1000.0;

    // TRIP POINTS
    localparam real RISE_THRESHOLD_V = (COMPARATOR_OFFSET_MV + COMPARATOR_OVERDRIVE_MV) / 1000.0;
    localparam real FALL_THRESHOLD_V = (COMPARATOR_OFFSET_MV - COMPARATOR_OVERDRIVE_MV) / 1000.0;
    real upper_trip_v, lower_trip_v;

    assign upper_trip_v = (vref_trimmed + RISE_THRESHOLD_V) / TAP_RATIO_CMP_LOW;
    assign lower_trip_v = (vref_trimmed + FALL_THRESHOLD_V) / TAP_RATIO_CMP_HIGH;

    // REFERENCE
    // An unknown PD keeps the reference off. VREF is taken as valid WAKE_US after power-up and after
    // each PD release, and a PD pulse inside that time restarts the wait (inertial delay).
    wire reference_on = (pd === 1'b0);
    wire vref_settled;

    assign #(WAKE_US * 1000.0, 0.0) vref_settled = reference_on;
    assign vref_valid = (vref_settled === 1'b1);
    assign vref = reference_on ? vref_trimmed : 0.0;

    // DIVIDER
    // R3 returns to CMP, so TAP steps up with CMP. The divider is open in power-down.
    assign tap = !reference_on ? 0.0
               : (cmp === 1'b1) ? vdd * TAP_RATIO_CMP_HIGH
               :                  vdd * TAP_RATIO_CMP_LOW;

    // COMPARATOR
    // INP is TAP and INN is VREF. On a slow input the output crosses only once the input is the
    // overdrive past the offset, which the model keeps as a window around the offset.
    // CMP is clamped low in power-down and while VREF is not valid.
    logic decided = 1'b0;
    wire  compared;

    always @* begin
        if (!vref_valid)
            decided = 1'b0;
        else if (tap - vref > RISE_THRESHOLD_V)
            decided = 1'b1;
        else if (tap - vref < FALL_THRESHOLD_V)
            decided = 1'b0;
    end

    assign #(COMPARATOR_DELAY_RISE_US * 1000.0, COMPARATOR_DELAY_FALL_US * 1000.0) compared = decided;
    assign cmp = vref_valid && (compared === 1'b1);

    // SEQUENCER
    sequencer #(.HOLD_EDGES(HOLD_EDGES)) hold (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .force_on(force_on)
    );

    // BUFFER
    assign #(BUFFER_DELAY_RISE_NS, BUFFER_DELAY_FALL_NS) gate = cmp | force_on;

endmodule
