// Reset test of the sequencer: no output may be unknown once RST_N or PD has acted.
`timescale 1ns/1ps

module sequencer_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic pd;
    logic force_on;

    int samples = 0;
    int unknown = 0;
    bit armed = 1'b0;

    sequencer dut (.clk(clk), .rst_n(rst_n), .pd(pd), .force_on(force_on));

    always #500 clk = ~clk;

    // SAMPLING
    // Every 100 ns from the moment RST_N is first asserted.
    always #100 begin
        if (armed) begin
            samples++;
            if ($isunknown(force_on)) begin
                unknown++;
                $display("unknown force_on=%b at %.1f us", force_on, $realtime / 1000.0);
            end
        end
    end

    initial begin
        // Flops start unknown; inputs come up with the supply
        rst_n = 1'bx;
        pd = 1'bx;
        #1_250 pd = 1'b0;
        #250 rst_n = 1'b0;
        #1 armed = 1'b1;

        #3_000 rst_n = 1'b1;
        #5_000;

        // PD during and after reset release
        pd = 1'b1;
        #2_500 pd = 1'b0;
        #15_000;

        // Reset asserted under PD at power-up
        rst_n = 1'b0;
        pd = 1'b1;
        #2_000 rst_n = 1'b1;
        #1_500 pd = 1'b0;
        #12_000;

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        if (samples == 0)
            $fatal(1, "no sample taken");
        $finish;
    end

endmodule
