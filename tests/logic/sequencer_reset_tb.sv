// -----------------------------------------------------------------------------
// sequencer_reset_tb.sv    Reset test, fails on unknown pgood
// -----------------------------------------------------------------------------

`timescale 1ns/10ps

module sequencer_reset_tb;

    localparam real HalfPeriod = 250.0;

    logic clk   = 1'b0;
    logic rst_n = 1'bx;
    logic pgood;

    int unknown = 0;
    int samples = 0;
    bit armed   = 1'b0;

    sequencer dut (.clk(clk), .rst_n(rst_n), .pgood(pgood));

    always #(HalfPeriod) clk = ~clk;

    // pgood sampled every 10 ns and on every change
    always #10 if (armed) begin
        samples++;
        if ($isunknown(pgood)) begin
            unknown++;
            $display("FAIL  %0t ns  pgood is %b", $time, pgood);
        end
    end

    always @(pgood) if (armed && $isunknown(pgood)) begin
        unknown++;
        $display("FAIL  %0t ns  pgood changed to %b", $time, pgood);
    end

    // Reset is applied at 1 ns with every flop unknown and checking starts
    // 1 ns later. Reset is then released,
    // pulsed at a rising clock edge, and finally released for good.
    initial begin
        #1 rst_n = 1'b0;
        #1 armed = 1'b1;
        #3;
        repeat (3) @(posedge clk);
        #40  rst_n = 1'b1;
        repeat (3) @(posedge clk);
        rst_n = 1'b0;
        #1   rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #120 rst_n = 1'b0;
        #300 rst_n = 1'b1;
        repeat (12) @(posedge clk);
        #1;
        if (pgood !== 1'b1) begin
            unknown++;
            $display("FAIL  %0t ns  pgood %b after twelve edges", $time, pgood);
        end

        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", samples - unknown, unknown);
        $finish;
    end

endmodule
