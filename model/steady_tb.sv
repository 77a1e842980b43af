// -----------------------------------------------------------------------------
// steady_tb.sv    Steady storage voltage of the harvester model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module steady_tb;

    real pin_dbm    = -10.0;
    real store_load = 80e3;     // ohm on vstore
    real run_us     = 3000.0;
    real settle_uv  = 20.0;     // largest change over the last 100 us

    real  i_store, i_rail;
    real  vstore, vldo, earlier;
    logic det, rst_n;

    harvester #(
`include "harvester_params.svh"
        .RAIL_CAPACITANCE (50e-12),
        .STEP_NS          (10.0)
    ) dut (
        .pin_dbm (pin_dbm),
        .i_store (i_store),
        .i_rail  (i_rail),
        .vstore  (vstore),
        .vldo    (vldo),
        .det     (det),
        .rst_n   (rst_n)
    );

    // loads
    // No rail load, as in the transistor reference with the clock low.
    always @(vstore) i_store = vstore / store_load;
    initial i_rail = 0.0;

    // power-up from 0 V, then the steady value
    initial begin
        void'($value$plusargs("pin_dbm=%f", pin_dbm));
        void'($value$plusargs("store_load=%f", store_load));
        void'($value$plusargs("run_us=%f", run_us));
        if (store_load <= 0.0 || run_us <= 100.0)
            $fatal(1, "steady_tb: bad store_load or run_us");
        i_store = 0.0;

        #((run_us - 100.0) * 1000.0);
        earlier = vstore;
        #(100.0 * 1000.0);
        if ((vstore - earlier) * 1e6 > settle_uv || (earlier - vstore) * 1e6 > settle_uv)
            $fatal(1, "steady_tb: vstore still moving, %.1f uV in the last 100 us",
                   (vstore - earlier) * 1e6);
        $display("vstore_v = %.6f", vstore);
        $display("det = %0d", det);
        $finish;
    end

endmodule
