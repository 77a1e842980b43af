// -----------------------------------------------------------------------------
// sequencer.sv    Power-up sequencer with gated clock
// -----------------------------------------------------------------------------

module sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic pgood
);

    // Release edges 1 and 2 pass the synchroniser, so the counter sees edges
    // 3 to 7 and the flop behind it sets pgood on edge 8.
    localparam logic [2:0] LastCount = 3'd5;

    logic       gated_clk;
    logic       sync_first;
    logic       sync_release;
    logic [2:0] count;

    // clock gate, closed once pgood is set
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (~pgood)
    );

    // reset synchroniser
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first   <= 1'b0;
            sync_release <= 1'b0;
        end else begin
            sync_first   <= 1'b1;
            sync_release <= sync_first;
        end
    end

    // edge counter and power-good
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 3'd0;
            pgood <= 1'b0;
        end else if (sync_release && !pgood) begin
            if (count == LastCount)
                pgood <= 1'b1;
            else
                count <= count + 3'd1;
        end
    end

endmodule
