// -----------------------------------------------------------------------------
// sequencer_tb.sv    Self-checking testbench of the power-up sequencer
// -----------------------------------------------------------------------------

`timescale 1ns/10ps

module sequencer_tb;

    localparam real HalfPeriod   = 250.0;
    localparam int  ReleaseEdges = 8;

    logic clk   = 1'b0;
    logic rst_n = 1'bx;
    logic pgood;

    int passed = 0;
    int failed = 0;
    int edges  = 0;
    int gated_edges;

    sequencer dut (.clk(clk), .rst_n(rst_n), .pgood(pgood));

    always #(HalfPeriod) clk = ~clk;

    // rising edges since release
    always @(posedge clk) if (rst_n) edges <= edges + 1;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %0t ns  %s  (pgood %b, edges %0d)", $time, what, pgood, edges);
        end
    endtask

    // Releases reset at the given offset after a falling clock edge, then
    // checks pgood after every rising edge up to two edges past the eighth.
    task automatic release_and_count(input real offset, input string label);
        @(negedge clk);
        #(offset);
        rst_n = 1'b1;
        edges = 0;
        repeat (ReleaseEdges + 2) begin
            @(posedge clk);
            #1;
            check(pgood === (edges >= ReleaseEdges),
                  $sformatf("%s: pgood after edge %0d", label, edges));
        end
    endtask

    initial begin
        // held in reset
        #1 rst_n = 1'b0;
        #1;
        check(pgood === 1'b0, "pgood low at start of reset");
        repeat (4) @(posedge clk);
        #1;
        check(pgood === 1'b0, "pgood low while held in reset");

        // release in the low phase
        release_and_count(100.0, "low-phase release");

        // clock gated after pgood
        begin
            gated_edges = 0;
            fork
                begin
                    repeat (6) @(posedge clk);
                end
                forever begin
                    @(posedge dut.gated_clk);
                    gated_edges++;
                end
            join_any
            disable fork;
            check(gated_edges == 0, "gated clock stopped after pgood");
            check(pgood === 1'b1, "pgood held with clock gated");
        end

        // asynchronous reset, mid-phase
        #(HalfPeriod / 3);
        rst_n = 1'b0;
        #1;
        check(pgood === 1'b0, "pgood falls with reset, no clock edge");
        repeat (3) @(posedge clk);
        #1;
        check(pgood === 1'b0, "pgood stays low in reset");

        // release in the high phase
        @(posedge clk);
        #(HalfPeriod / 2);
        rst_n = 1'b1;
        edges = 0;
        repeat (ReleaseEdges + 2) begin
            @(posedge clk);
            #1;
            check(pgood === (edges >= ReleaseEdges),
                  $sformatf("high-phase release: pgood after edge %0d", edges));
        end

        // reset pulse during the count restarts it
        rst_n = 1'b0;
        #50;
        release_and_count(30.0, "first attempt");
        rst_n = 1'b0;
        #50;
        @(negedge clk);
        #20;
        rst_n = 1'b1;
        edges = 0;
        repeat (5) @(posedge clk);
        #(HalfPeriod / 2);
        rst_n = 1'b0;
        #1;
        check(pgood === 1'b0, "pgood low after reset during count");
        release_and_count(200.0, "restart after interrupted count");

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
