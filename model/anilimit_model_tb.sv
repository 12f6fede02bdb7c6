// Self-checking testbench of the limiter's real-number model.
`timescale 1ns/1ps

module anilimit_model_tb #(
    parameter real VREF_V                   = 1.236,
    parameter real TAP_RATIO_CMP_LOW        = 0.4052,
    parameter real TAP_RATIO_CMP_HIGH       = 0.4190,
    parameter real COMPARATOR_OFFSET_MV     = 0.8,      // both nonzero, so that their signs are checked
    parameter real COMPARATOR_OVERDRIVE_MV  = 1.5,
    parameter real COMPARATOR_DELAY_RISE_US = 0.3,
    parameter real COMPARATOR_DELAY_FALL_US = 0.3,
    parameter real BUFFER_DELAY_RISE_NS     = 100.0,
    parameter real BUFFER_DELAY_FALL_NS     = 100.0,
    parameter real WAKE_US                  = 6.0,
    parameter real VREF_STEP_MV             = 1.5,
    parameter int  TRIM_CODE                = -6      // the second sweep's code, 11010: sign set, not a palindrome
);

    localparam realtime PERIOD      = 1000.0;
    localparam realtime STEP        = 5.0;      // rail update
    localparam real     SLOPE_V_NS  = 1.0e-6;   // 1 V/ms, as in the transistor trip bench
    localparam real     TRIP_TOL_V  = 2.0 * STEP * SLOPE_V_NS;
    localparam realtime TIME_TOL    = 0.002;

    real  vdd = 0.0;
    logic pd = 1'b0;
    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic [4:0] trim = 5'd0;

    real  vref, tap;
    logic vref_valid, cmp, force_on, gate;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;

    anilimit_model #(
        .VREF_V(VREF_V),
        .TAP_RATIO_CMP_LOW(TAP_RATIO_CMP_LOW),
        .TAP_RATIO_CMP_HIGH(TAP_RATIO_CMP_HIGH),
        .COMPARATOR_OFFSET_MV(COMPARATOR_OFFSET_MV),
        .COMPARATOR_OVERDRIVE_MV(COMPARATOR_OVERDRIVE_MV),
        .COMPARATOR_DELAY_RISE_US(COMPARATOR_DELAY_RISE_US),
        .COMPARATOR_DELAY_FALL_US(COMPARATOR_DELAY_FALL_US),
        .BUFFER_DELAY_RISE_NS(BUFFER_DELAY_RISE_NS),
        .BUFFER_DELAY_FALL_NS(BUFFER_DELAY_FALL_NS),
        .WAKE_US(WAKE_US),
        .VREF_STEP_MV(VREF_STEP_MV)
    ) dut (
        .vdd(vdd),
        .pd(pd),
        .clk(clk),
        .rst_n(rst_n),
        .trim(trim),
        .vref(vref),
        .tap(tap),
        .vref_valid(vref_valid),
        .cmp(cmp),
        .force_on(force_on),
        .gate(gate)
    );

    // TRIP POINTS FROM THE PARAMETERS
    localparam real UPPER_TRIP_V = (VREF_V + (COMPARATOR_OFFSET_MV + COMPARATOR_OVERDRIVE_MV) / 1000.0) / TAP_RATIO_CMP_LOW;
    localparam real LOWER_TRIP_V = (VREF_V + (COMPARATOR_OFFSET_MV - COMPARATOR_OVERDRIVE_MV) / 1000.0) / TAP_RATIO_CMP_HIGH;
    localparam real MID_BAND_V   = (UPPER_TRIP_V + LOWER_TRIP_V) / 2.0;
    localparam real CODED_SHIFT_V = TRIM_CODE * VREF_STEP_MV / 1000.0;
    localparam real UPPER_CODED_V = UPPER_TRIP_V + CODED_SHIFT_V / TAP_RATIO_CMP_LOW;
    localparam real LOWER_CODED_V = LOWER_TRIP_V + CODED_SHIFT_V / TAP_RATIO_CMP_HIGH;

    // CLOCK
    // Rising edges fall on whole microseconds.
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b0;
            #(PERIOD / 2);
            clk = 1'b1;
            #(PERIOD / 2);
        end
    end

    // EDGE RECORDS
    realtime cmp_rose_at, cmp_fell_at, gate_rose_at, gate_fell_at, valid_rose_at, pd_fell_at;
    real     vdd_at_cmp_rise, vdd_at_cmp_fall;
    int      cmp_rises = 0, cmp_falls = 0, gate_falls = 0;

    always @(posedge cmp) begin
        cmp_rose_at = $realtime;
        vdd_at_cmp_rise = vdd;
        cmp_rises++;
    end

    always @(negedge cmp) begin
        cmp_fell_at = $realtime;
        vdd_at_cmp_fall = vdd;
        cmp_falls++;
    end

    always @(posedge gate) gate_rose_at = $realtime;

    always @(negedge gate) begin
        gate_fell_at = $realtime;
        gate_falls++;
    end

    always @(posedge vref_valid) valid_rose_at = $realtime;
    always @(negedge pd) pd_fell_at = $realtime;

    // UNKNOWN OUTPUTS
    // Watched from the end of the power-up reset on.
    logic armed = 1'b0;

    task automatic look_for_unknowns(string where);
        if (armed && (^{cmp, gate, force_on, vref_valid}) === 1'bx) begin
            unknowns++;
            failures++;
            $display("UNKNOWN at %.3f us (%s): cmp=%b gate=%b force_on=%b vref_valid=%b",
                     $realtime / 1000.0, where, cmp, gate, force_on, vref_valid);
        end
    endtask

    always @(cmp or gate or force_on or vref_valid) look_for_unknowns("output change");
    always @(posedge clk) look_for_unknowns("clock");

    // CHECKS
    task automatic check(bit pass, string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    function automatic bit near(real value, real target, real tolerance);
        return value >= target - tolerance && value <= target + tolerance;
    endfunction

    // RAIL
    task automatic ramp(real target, realtime duration);
        real start = vdd;
        int  steps = int'(duration / STEP);
        for (int n = 1; n <= steps; n++) begin
            #(STEP);
            vdd = start + (target - start) * n / steps;
        end
    endtask

    // A long wake-up time can run a step past the start of the next one
    task automatic wait_until(realtime instant);
        check($realtime <= instant, $sformatf("the previous step ran past %.3f us", instant / 1000.0));
        if ($realtime < instant)
            #(instant - $realtime);
    endtask

    realtime released_at;

    // Checks the release of the forced shunt and the reference's restart after PD falls.
    task automatic expect_release(string name);
        real cycles;
        @(negedge force_on);
        released_at = $realtime;
        cycles = (released_at - pd_fell_at) / PERIOD;
        check(cycles >= 8.0 && cycles <= 9.0,
              $sformatf("%s: shunt released %.3f cycles after PD, outside 8 to 9", name, cycles));
        #(WAKE_US * 1000.0 + BUFFER_DELAY_FALL_NS + 1.0);
        check(vref_valid === 1'b1 && near(valid_rose_at - pd_fell_at, WAKE_US * 1000.0, TIME_TOL),
              $sformatf("%s: VREF valid %.3f us after PD, expected %.3f", name,
                        (valid_rose_at - pd_fell_at) / 1000.0, WAKE_US));
    endtask

    real     upper_v, lower_v, upper_coded_v, lower_coded_v;
    int      rises_before, falls_before, gate_falls_before;
    realtime tripped_at;

    initial begin
        // Power-up reset
        #1 rst_n = 1'b0;
        #999 armed = 1'b1;
        #1500 rst_n = 1'b1;

        // Trip points that the model carries
        check(near(dut.upper_trip_v, UPPER_TRIP_V, 1.0e-9) && near(dut.lower_trip_v, LOWER_TRIP_V, 1.0e-9),
              $sformatf("the model carries trips of %.6f and %.6f V, expected %.6f and %.6f V",
                        dut.upper_trip_v, dut.lower_trip_v, UPPER_TRIP_V, LOWER_TRIP_V));

        // Rail start-up and settling
        ramp(2.6, 20_000.0 - $realtime);
        wait_until(69_000.0);
        check(vref_valid === 1'b1 && cmp === 1'b0 && gate === 1'b0 && force_on === 1'b0,
              "shunt or comparator on at a 2.6 V rail after start-up");

        // Rail 2.6 -> 3.4 -> 2.6 V at 1 V/ms
        wait_until(70_000.0);
        rises_before = cmp_rises;
        falls_before = cmp_falls;
        ramp(3.4, 800_000.0);
        upper_v = vdd_at_cmp_rise;
        ramp(2.6, 800_000.0);
        lower_v = vdd_at_cmp_fall;

        check(cmp_rises - rises_before == 1 && cmp_falls - falls_before == 1,
              $sformatf("CMP rose %0d and fell %0d times in the sweep, expected once each",
                        cmp_rises - rises_before, cmp_falls - falls_before));
        check(near(upper_v, UPPER_TRIP_V + SLOPE_V_NS * COMPARATOR_DELAY_RISE_US * 1000.0, TRIP_TOL_V),
              $sformatf("upper trip %.6f V, expected %.6f V and the comparator delay", upper_v, UPPER_TRIP_V));
        check(near(lower_v, LOWER_TRIP_V - SLOPE_V_NS * COMPARATOR_DELAY_FALL_US * 1000.0, TRIP_TOL_V),
              $sformatf("lower trip %.6f V, expected %.6f V and the comparator delay", lower_v, LOWER_TRIP_V));
        check(upper_v - lower_v > 0.0 &&
              near(upper_v - lower_v, UPPER_TRIP_V - LOWER_TRIP_V
                   + SLOPE_V_NS * (COMPARATOR_DELAY_RISE_US + COMPARATOR_DELAY_FALL_US) * 1000.0, 2.0 * TRIP_TOL_V),
              $sformatf("hysteresis %.3f mV, expected %.3f mV and the comparator delays",
                        (upper_v - lower_v) * 1000.0, (UPPER_TRIP_V - LOWER_TRIP_V) * 1000.0));
        check(near(gate_rose_at - cmp_rose_at, BUFFER_DELAY_RISE_NS, TIME_TOL),
              $sformatf("GATE rose %.3f ns after CMP, expected %.3f", gate_rose_at - cmp_rose_at, BUFFER_DELAY_RISE_NS));
        check(near(gate_fell_at - cmp_fell_at, BUFFER_DELAY_FALL_NS, TIME_TOL),
              $sformatf("GATE fell %.3f ns after CMP, expected %.3f", gate_fell_at - cmp_fell_at, BUFFER_DELAY_FALL_NS));

        // PD for 20 us with the rail inside the band
        ramp(MID_BAND_V, 10_000.0);
        wait_until(1_700_500.0);
        pd = 1'b1;
        #(BUFFER_DELAY_RISE_NS + 1.0);
        check(gate === 1'b1 && force_on === 1'b1 && cmp === 1'b0 && vref_valid === 1'b0,
              "GATE not forced, or CMP and VREF not off, in power-down");
        wait_until(1_720_500.0);
        pd = 1'b0;
        expect_release("20 us PD");
        #(BUFFER_DELAY_FALL_NS + 1.0);
        check(gate === 1'b0 && cmp === 1'b0, "shunt on after the hold with the rail inside the band");

        // PD with the rail rising above the upper trip meanwhile
        // CMP must wait for a valid VREF and then trip after its delay.
        wait_until(1_760_500.0);
        pd = 1'b1;
        gate_falls_before = gate_falls;
        wait_until(1_765_000.0);
        ramp(UPPER_TRIP_V + 0.1, 5_000.0);
        wait_until(1_780_500.0);
        pd = 1'b0;
        fork
            expect_release("PD above the upper trip");
            begin
                @(posedge cmp);
                tripped_at = $realtime;
                check(near($realtime - pd_fell_at, (WAKE_US + COMPARATOR_DELAY_RISE_US) * 1000.0, TIME_TOL),
                      $sformatf("CMP rose %.3f us after PD, expected the wake-up time and the comparator delay",
                                ($realtime - pd_fell_at) / 1000.0));
            end
        join
        #(BUFFER_DELAY_RISE_NS + 1.0);
        // The buffer's inertial delay swallows a gap shorter than its falling delay
        check(gate_falls - gate_falls_before == (tripped_at - released_at > BUFFER_DELAY_FALL_NS ? 1 : 0) && gate === 1'b1,
              $sformatf("GATE fell %0d times from PD to the comparator's trip", gate_falls - gate_falls_before));
        ramp(LOWER_TRIP_V - 0.05, 20_000.0);
        #(COMPARATOR_DELAY_FALL_US * 1000.0 + BUFFER_DELAY_FALL_NS + 1.0);
        check(cmp === 1'b0 && gate === 1'b0, "shunt on with the rail below the lower trip");
        ramp(MID_BAND_V, 10_000.0);

        // PD pulse holding no clock edge
        wait_until(1_850_200.0);
        pd = 1'b1;
        #500 pd = 1'b0;
        expect_release("edgeless PD pulse");

        // PD asserted again while the reference restarts
        wait_until(1_880_500.0);
        pd = 1'b1;
        #2_000 pd = 1'b0;
        #(WAKE_US * 500.0) pd = 1'b1;
        #1_000 pd = 1'b0;
        expect_release("PD during the restart");
        check(cmp === 1'b0 && gate === 1'b0, "shunt on after the restarts with the rail inside the band");

        // Trim code: the sweep again at TRIM_CODE, set below the lower trip
        #10_000;
        ramp(2.6, 20_000.0);
        trim = 5'(TRIM_CODE);
        #10_000;
        check(near(vref, VREF_V + CODED_SHIFT_V, 1.0e-9),
              $sformatf("VREF %.6f V at code %0d, expected %.6f V", vref, TRIM_CODE, VREF_V + CODED_SHIFT_V));
        rises_before = cmp_rises;
        falls_before = cmp_falls;
        ramp(3.4, 800_000.0);
        upper_coded_v = vdd_at_cmp_rise;
        ramp(2.6, 800_000.0);
        lower_coded_v = vdd_at_cmp_fall;
        check(cmp_rises - rises_before == 1 && cmp_falls - falls_before == 1,
              $sformatf("CMP rose %0d and fell %0d times in the sweep at code %0d, expected once each",
                        cmp_rises - rises_before, cmp_falls - falls_before, TRIM_CODE));
        check(near(upper_coded_v, UPPER_CODED_V + SLOPE_V_NS * COMPARATOR_DELAY_RISE_US * 1000.0, TRIP_TOL_V),
              $sformatf("upper trip %.6f V at code %0d, expected %.6f V and the comparator delay",
                        upper_coded_v, TRIM_CODE, UPPER_CODED_V));
        check(near(lower_coded_v, LOWER_CODED_V - SLOPE_V_NS * COMPARATOR_DELAY_FALL_US * 1000.0, TRIP_TOL_V),
              $sformatf("lower trip %.6f V at code %0d, expected %.6f V and the comparator delay",
                        lower_coded_v, TRIM_CODE, LOWER_CODED_V));

        // A trim input that is not driven reads as code 0
        trim = 5'bx;
        #1;
        check(near(vref, VREF_V, 1.0e-9) && near(dut.upper_trip_v, UPPER_TRIP_V, 1.0e-9),
              $sformatf("VREF %.6f V with TRIM unknown, expected the code-0 %.6f V", vref, VREF_V));
        trim = 5'd0;

        #10_000;
        $display("upper_v = %.6f", upper_v);
        $display("lower_v = %.6f", lower_v);
        $display("hyst_mv = %.4f", (upper_v - lower_v) * 1000.0);
        $display("upper_coded_v = %.6f", upper_coded_v);
        $display("lower_coded_v = %.6f", lower_coded_v);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        if (checks == 0)
            $fatal(1, "no check ran");
        $finish;
    end

endmodule
