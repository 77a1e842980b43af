// -----------------------------------------------------------------------------
// harvester_tb.sv    Sequencer around the harvester model, self-checking
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module harvester_tb;

    localparam int  Phases        = 25;
    localparam real HalfPeriod    = 250.0;     // ns
    localparam real PhaseStep     = 20.0;      // ns
    localparam int  ReleaseEdges  = 8;

    // Clock edges sit 3 ns off the model's 10 ns grid, so no edge ever
    // coincides with a step of det or rst_n and the order is never a race.
    localparam real PhaseOffset   = 3.0;       // ns

    // input and loads
    localparam real RfOn          = -10.0;     // dBm
    localparam real RfOff         = -100.0;    // dBm
    localparam real RailLoad      = 120e3;     // ohm
    localparam real RailCap       = 50e-12;    // F
    localparam real StepNs        = 10.0;      // ns

    // limits
    localparam real ReleaseLow    = 0.7;       // V
    localparam real ReleaseHigh   = 0.9;       // V
    localparam real RailLow       = 1.12;      // V
    localparam real RailHigh      = 1.28;      // V
    localparam real StartBelow    = 0.02;      // V
    localparam real Deadline      = 10e3;      // ns
    localparam real ThresholdTol  = 1e-3;      // V

    // waits
    localparam real DetectorWait  = 2e6;       // ns
    localparam real HoldTime      = 50e3;      // ns
    localparam real DischargeTime = 40e3;      // ns
    localparam real RailEmpty     = 0.1;       // V

    // -------------------------------------------------------------------------
    // Harvester model and loads
    // -------------------------------------------------------------------------

    real  pin_dbm = RfOn;
    real  i_store = 0.0;
    real  i_rail  = 0.0;
    real  vstore, vldo;
    logic det, rst_n;

    harvester #(
`include "harvester_params_tt.svh"
        .RAIL_CAPACITANCE (RailCap),
        .STEP_NS          (StepNs)
    ) model (
        .pin_dbm (pin_dbm),
        .i_store (i_store),
        .i_rail  (i_rail),
        .vstore  (vstore),
        .vldo    (vldo),
        .det     (det),
        .rst_n   (rst_n)
    );

    always @(vldo) i_rail = vldo / RailLoad;

    // -------------------------------------------------------------------------
    // Sequencers, one a clock phase
    // -------------------------------------------------------------------------

    logic clk   [Phases];
    logic pgood [Phases];

    int      edges      [Phases];
    realtime last_edge  [Phases];
    int      rises      [Phases];
    int      rise_edge  [Phases];
    realtime rise_delay [Phases];
    int      gated      [Phases];
    int      drops      [Phases];
    int      early      [Phases];
    int      unknown    [Phases];

    for (genvar k = 0; k < Phases; k++) begin : phase
        sequencer dut (.clk(clk[k]), .rst_n(rst_n), .pgood(pgood[k]));

        initial begin
            clk[k]       = 1'b0;
            last_edge[k] = 0.0;
            early[k]     = 0;
            unknown[k]   = 0;
            #(PhaseOffset + PhaseStep * k);
            forever begin
                clk[k] = 1'b1;
                #(HalfPeriod);
                clk[k] = 1'b0;
                #(HalfPeriod);
            end
        end

        always @(posedge clk[k]) begin
            last_edge[k] = $realtime;
            if (rst_n === 1'b1)
                edges[k]++;
        end

        always @(posedge dut.gated_clk) if (pgood[k] === 1'b1) gated[k]++;

        always @(pgood[k]) begin
            if ($isunknown(pgood[k]) && $realtime > 0)
                unknown[k]++;
            if (pgood[k] === 1'b1 && rst_n !== 1'b1)
                early[k]++;
            if (pgood[k] === 1'b1 && rst_n === 1'b1) begin
                rises[k]++;
                rise_edge[k]  = edges[k];
                rise_delay[k] = $realtime - last_edge[k];
            end
            if (pgood[k] === 1'b0 && rst_n === 1'b1)
                drops[k]++;
        end
    end

    // -------------------------------------------------------------------------
    // Events of the storage domain
    // -------------------------------------------------------------------------

    realtime det_rise_time, det_fall_time, release_time, reset_time, start_time;
    real     vstore_at_rise, vstore_at_fall, vldo_at_release;
    logic    det_at_release;
    bit      above_start = 1'b0;

    // The model decides det on vstore as it stood before the step, and the
    // LDO's first step of inrush then pulls vstore down by about 1 mV. vstore
    // is therefore sampled between steps for the threshold checks.
    real settled_vstore = 0.0;

    initial begin
        #(StepNs / 2);
        forever begin
            settled_vstore = vstore;
            #(StepNs);
        end
    end

    always @(posedge det) begin
        det_rise_time  = $realtime;
        vstore_at_rise = settled_vstore;
    end

    always @(negedge det) begin
        det_fall_time  = $realtime;
        vstore_at_fall = settled_vstore;
    end

    always @(posedge rst_n) begin
        release_time    = $realtime;
        vldo_at_release = vldo;
        det_at_release  = det;
    end

    always @(negedge rst_n) reset_time = $realtime;

    // The 10 us window starts where vstore passes 20 mV below the rising
    // threshold on its way up.
    always @(vstore) begin
        if (!above_start && vstore >= model.DETECTOR_RISE - StartBelow) begin
            above_start = 1'b1;
            start_time  = $realtime;
        end else if (vstore < model.DETECTOR_RISE - StartBelow) begin
            above_start = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %10.3f us  %s", $realtime / 1e3, what);
        end
    endtask

    function automatic bit all_pgood(input logic level);
        all_pgood = 1'b1;
        for (int k = 0; k < Phases; k++)
            if (pgood[k] !== level)
                all_pgood = 1'b0;
    endfunction

    function automatic realtime remaining(input realtime moment);
        remaining = (moment > $realtime) ? moment - $realtime : 0.0;
    endfunction

    task automatic clear_records;
        for (int k = 0; k < Phases; k++) begin
            edges[k]      = 0;
            rises[k]      = 0;
            rise_edge[k]  = -1;
            rise_delay[k] = -1.0;
            gated[k]      = 0;
            drops[k]      = 0;
        end
    endtask

    // detector release, reset release and pgood on the eighth edge
    task automatic power_up(input int number);
        realtime deadline, earliest, latest, offset;
        int      high_phase;
        string   label;

        label = $sformatf("power-up %0d", number);
        pin_dbm = RfOn;

        // Each wait ends 1 ns past its event, so the monitors above have
        // recorded it, and still 2 ns ahead of the next clock edge.
        fork
            @(posedge det);
            #(DetectorWait);
        join_any
        disable fork;
        #1;
        check(det === 1'b1, $sformatf("%s: det rises", label));
        if (det !== 1'b1)
            return;
        check(vstore_at_rise >= model.DETECTOR_RISE &&
              vstore_at_rise < model.DETECTOR_RISE + ThresholdTol,
              $sformatf("%s: det rises at the rising threshold (vstore %.4f V)", label, vstore_at_rise));
        deadline = start_time + Deadline;

        fork
            @(posedge rst_n);
            #(remaining(deadline));
        join_any
        disable fork;
        #1;
        check(rst_n === 1'b1, $sformatf("%s: rst_n released", label));
        if (rst_n !== 1'b1)
            return;
        clear_records();
        check(det_at_release === 1'b1 && vldo_at_release >= ReleaseLow && vldo_at_release <= ReleaseHigh,
              $sformatf("%s: release with det high and vldo %.3f V in %.1f to %.1f V",
                        label, vldo_at_release, ReleaseLow, ReleaseHigh));
        for (int k = 0; k < Phases; k++)
            check(early[k] == 0, $sformatf("%s, phase %0d: pgood low throughout reset", label, k));

        // release against the clock, in both halves of the period
        earliest   = 2.0 * HalfPeriod;
        latest     = 0.0;
        high_phase = 0;
        for (int k = 0; k < Phases; k++) begin
            offset = release_time - last_edge[k];
            if (offset < earliest) earliest = offset;
            if (offset > latest)   latest   = offset;
            if (offset < HalfPeriod) high_phase++;
        end
        check(high_phase > 0 && high_phase < Phases,
              $sformatf("%s: release falls in both clock halves (%0d of %0d high)", label, high_phase, Phases));
        $display("%s  det at %.3f us (vstore %.4f V), release at %.3f us (vldo %.3f V), %.0f to %.0f ns after a rising edge",
                 label, det_rise_time / 1e3, vstore_at_rise, release_time / 1e3, vldo_at_release,
                 earliest, latest);

        #(remaining(deadline));
        check(vldo >= RailLow && vldo <= RailHigh,
              $sformatf("%s: vldo %.3f V in %.2f to %.2f V 10 us after vstore passed 20 mV below the threshold",
                        label, vldo, RailLow, RailHigh));
        for (int k = 0; k < Phases; k++)
            check(pgood[k] === 1'b1, $sformatf("%s, phase %0d: pgood high 10 us after vstore passed 20 mV below the threshold",
                                               label, k));

        #(HoldTime);
        for (int k = 0; k < Phases; k++) begin
            check(rises[k] == 1 && rise_edge[k] == ReleaseEdges && rise_delay[k] >= 0.0 && rise_delay[k] < 1.0,
                  $sformatf("%s, phase %0d: pgood rises once, on rising edge %0d (seen %0d rises, edge %0d)",
                            label, k, ReleaseEdges, rises[k], rise_edge[k]));
            check(gated[k] == 0 && pgood[k] === 1'b1 && drops[k] == 0,
                  $sformatf("%s, phase %0d: clock gated and pgood held (%0d gated edges, %0d drops)",
                            label, k, gated[k], drops[k]));
        end
    endtask

    // RF removed, detector fall and reset
    task automatic power_down(input int number);
        string label;

        label = $sformatf("power-down %0d", number);
        pin_dbm = RfOff;

        // pgood low 1 ns after rst_n, before any clock edge, shows an
        // asynchronous reset.
        fork
            @(negedge det);
            #(DetectorWait);
        join_any
        disable fork;
        #1;
        check(det === 1'b0, $sformatf("%s: det falls", label));
        if (det !== 1'b0)
            return;
        check(vstore_at_fall <= model.DETECTOR_FALL &&
              vstore_at_fall > model.DETECTOR_FALL - ThresholdTol,
              $sformatf("%s: det falls at the falling threshold (vstore %.4f V)", label, vstore_at_fall));
        check(rst_n === 1'b0 && reset_time >= det_fall_time && reset_time - det_fall_time <= StepNs,
              $sformatf("%s: rst_n asserted with det", label));
        for (int k = 0; k < Phases; k++)
            check(pgood[k] === 1'b0, $sformatf("%s, phase %0d: pgood low with rst_n, no clock edge", label, k));
        $display("%s  det low at %.3f us (vstore %.4f V)", label, det_fall_time / 1e3, vstore_at_fall);

        #(DischargeTime);
        check(vldo < RailEmpty, $sformatf("%s: rail below %.1f V before the next power-up (%.3f V)",
                                          label, RailEmpty, vldo));
        check(all_pgood(1'b0), $sformatf("%s: pgood low with the rail off", label));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        #(StepNs / 2);
        check(vstore == 0.0 && det === 1'b0 && rst_n === 1'b0 && all_pgood(1'b0),
              "start from 0 V storage, det low, reset asserted, pgood low");

        power_up(1);
        power_down(1);
        power_up(2);

        for (int k = 0; k < Phases; k++)
            check(unknown[k] == 0, $sformatf("phase %0d: pgood never unknown (%0d times)", k, unknown[k]));

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
