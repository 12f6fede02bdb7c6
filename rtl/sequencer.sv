// Holds the shunt on through power-down and for 8 to 9 clock cycles after it.
module sequencer #(
    parameter int HOLD_EDGES = 9        // rising edge after pd falls that releases the shunt
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic force_on
);

    localparam int LAST_COUNT = HOLD_EDGES - 3;

    logic [1:0] pd_sync;
    logic [3:0] count;
    logic       busy;

    // PD SYNCHRONISER
    // pd sets both stages, so a pulse with no clock edge in it still leaves
    // two edges of synchronised high after it falls, like any other pulse.
    always_ff @(posedge clk or posedge pd or negedge rst_n) begin
        if (pd)
            pd_sync <= 2'b11;
        else if (!rst_n)
            pd_sync <= 2'b00;
        else
            pd_sync <= {pd_sync[0], 1'b0};
    end

    // HOLD COUNTER
    always_ff @(posedge clk or posedge pd or negedge rst_n) begin
        if (pd) begin
            busy  <= 1'b1;
            count <= '0;
        end else if (!rst_n) begin
            busy  <= 1'b0;
            count <= '0;
        end else if (pd_sync[1]) begin
            count <= '0;
        end else if (busy) begin
            count <= count + 4'd1;
            if (count == 4'(LAST_COUNT))
                busy <= 1'b0;
        end
    end

    assign force_on = pd | busy;

endmodule
