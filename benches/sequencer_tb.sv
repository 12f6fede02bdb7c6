// Self-checking testbench of the sequencer against a cycle reference model.
`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime PERIOD = 1000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b0;
    logic force_on;

    int checks = 0;
    int failures = 0;

    sequencer dut (.clk(clk), .rst_n(rst_n), .pd(pd), .force_on(force_on));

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

    // REFERENCE MODEL
    logic model_busy = 1'b0;
    int   edges_after_fall = -1;        // -1 while no release is pending

    always @(posedge pd) begin
        model_busy = 1'b1;
        edges_after_fall = -1;
    end

    always @(negedge pd) edges_after_fall = 0;

    always @(posedge clk) begin
        if (!pd && edges_after_fall >= 0) begin
            edges_after_fall++;
            if (edges_after_fall == 9) begin
                model_busy = 1'b0;
                edges_after_fall = -1;
            end
        end
    end

    always @(negedge rst_n or posedge pd) begin
        if (!rst_n && !pd) begin
            model_busy = 1'b0;
            edges_after_fall = -1;
        end
    end

    wire model_force = pd | model_busy;

    // COMPARISON
    // Sample 1 ns after every clock edge and after every input change.
    task automatic compare(string where);
        checks++;
        if (force_on !== model_force) begin
            failures++;
            $display("MISMATCH at %.3f us (%s): force_on=%b expected %b", $realtime / 1000.0, where, force_on, model_force);
        end
    endtask

    always @(clk) begin
        #1;
        compare("clock");
    end

    always @(pd or rst_n) begin
        #1;
        compare("input");
    end

    // RELEASE TIMING
    realtime pd_fall_time;
    always @(negedge pd) pd_fall_time = $realtime;

    task automatic expect_release(realtime low_cycles, realtime high_cycles, string name);
        realtime waited;
        wait (!pd);
        @(negedge force_on);
        waited = ($realtime - pd_fall_time) / PERIOD;
        checks++;
        if (waited < low_cycles || waited > high_cycles) begin
            failures++;
            $display("RELEASE %s: %.3f cycles after PD, outside %.1f to %.1f", name, waited, low_cycles, high_cycles);
        end
    endtask

    task automatic pulse_pd(realtime start_ns, realtime width_ns);
        #(start_ns - $realtime);
        pd = 1'b1;
        #(width_ns);
        pd = 1'b0;
    endtask

    task automatic pulse_and_release(realtime start_ns, realtime width_ns, string name);
        fork
            pulse_pd(start_ns, width_ns);
            expect_release(8.0, 9.0, name);
        join
    endtask

    // SEQUENCES
    initial begin
        // Power-up reset
        #2500 rst_n = 1'b1;
        checks++;
        if (force_on !== 1'b0) begin
            failures++;
            $display("force_on=%b after reset, expected 0", force_on);
        end

        // Long pulse, edges mid-way between clock edges
        pulse_and_release(10_500, 20_000, "long pulse");

        // Pulse shorter than a period, holding one clock edge
        pulse_and_release(50_700, 500, "one-edge pulse");

        // Pulse holding no clock edge
        pulse_and_release(70_200, 500, "edgeless pulse");

        // Pulse caught by one edge exactly
        pulse_and_release(89_999, 2, "pulse on an edge");

        // Re-asserted during the count
        pulse_pd(110_500, 3_000);
        pulse_and_release(118_500, 1_000, "re-asserted pulse");

        // PD falling at several clock phases
        for (int phase = 0; phase < 10; phase++) begin
            pulse_and_release(140_000 + phase * 20_000 + 50 + phase * 99, 4_000, $sformatf("phase %0d", phase));
        end

        // RST_N low while PD is high: pd wins
        #(400_000 - $realtime);
        pd = 1'b1;
        #3_300 rst_n = 1'b0;
        #1_000;
        checks++;
        if (force_on !== 1'b1) begin
            failures++;
            $display("force_on=%b with PD and RST_N both asserted, expected 1", force_on);
        end
        #1_000 rst_n = 1'b1;
        #2_200 pd = 1'b0;
        expect_release(8.0, 9.0, "after reset pulse under PD");

        #20_000;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (checks == 0)
            $fatal(1, "no check ran");
        $finish;
    end

endmodule
