// -----------------------------------------------------------------------------
// harvester.sv    Real-number model of the EUCRAD storage domain
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

`define HARVESTER_UNSET (-1.0e99)

module harvester #(
    // storage
    parameter real STORE_CAPACITANCE    = `HARVESTER_UNSET, // F

    // match and rectifier, Thevenin pair at three input powers
    parameter real SOURCE_LOW_DBM       = `HARVESTER_UNSET,
    parameter real SOURCE_LOW_VOC       = `HARVESTER_UNSET, // V
    parameter real SOURCE_LOW_ROUT      = `HARVESTER_UNSET, // ohm
    parameter real SOURCE_MID_DBM       = `HARVESTER_UNSET,
    parameter real SOURCE_MID_VOC       = `HARVESTER_UNSET,
    parameter real SOURCE_MID_ROUT      = `HARVESTER_UNSET,
    parameter real SOURCE_HIGH_DBM      = `HARVESTER_UNSET,
    parameter real SOURCE_HIGH_VOC      = `HARVESTER_UNSET,
    parameter real SOURCE_HIGH_ROUT     = `HARVESTER_UNSET,

    // rectifier with no RF
    parameter real RECTIFIER_IDLE       = `HARVESTER_UNSET, // A at QUIESCENT_VOLTAGE
    parameter real RECTIFIER_IDLE_SLOPE = `HARVESTER_UNSET, // A/V

    // reference, detector, clamp and level shifter with the LDO off
    parameter real QUIESCENT            = `HARVESTER_UNSET, // A at QUIESCENT_VOLTAGE
    parameter real QUIESCENT_SLOPE      = `HARVESTER_UNSET, // A/V
    parameter real QUIESCENT_VOLTAGE    = `HARVESTER_UNSET, // V

    // detector
    parameter real DETECTOR_RISE        = `HARVESTER_UNSET, // V
    parameter real DETECTOR_FALL        = `HARVESTER_UNSET, // V

    // LDO
    parameter real LDO_REGULATION       = `HARVESTER_UNSET, // V at LDO_VOLTAGE
    parameter real LDO_VOLTAGE          = `HARVESTER_UNSET, // V on vstore
    parameter real LDO_LINE             = `HARVESTER_UNSET, // V/V
    parameter real LDO_SLEW             = `HARVESTER_UNSET, // V/s
    parameter real LDO_QUIESCENT        = `HARVESTER_UNSET, // A
    parameter real RELEASE              = `HARVESTER_UNSET, // V on vldo

    // clamp
    parameter real CLAMP_KNEE           = `HARVESTER_UNSET, // V
    parameter real CLAMP_KNEE_CURRENT   = `HARVESTER_UNSET, // A
    parameter real CLAMP_CONDUCTANCE    = `HARVESTER_UNSET, // S

    // bench
    parameter real RAIL_CAPACITANCE     = `HARVESTER_UNSET, // F on vldo
    parameter real STEP_NS              = 10.0
) (
    input  real  pin_dbm,    // available RF power
    input  real  i_store,    // A drawn from vstore outside the macro
    input  real  i_rail,     // A drawn from vldo
    output real  vstore,
    output real  vldo,
    output logic det,
    output logic rst_n
);

    localparam real STEP = STEP_NS * 1e-9;

    real voc, rout;
    real i_source, i_idle, i_quiescent, i_clamp, i_ldo;
    real target, rise;

    // -------------------------------------------------------------------------
    // Parameter check
    // -------------------------------------------------------------------------
    // Every parameter defaults to a marker, so a missing one stops the run
    // instead of simulating a part that was never characterised.

    function automatic bit unset(input real value);
        unset = value == `HARVESTER_UNSET;
    endfunction

    initial begin
        if (unset(STORE_CAPACITANCE) || unset(RAIL_CAPACITANCE) ||
            unset(SOURCE_LOW_DBM) || unset(SOURCE_LOW_VOC) || unset(SOURCE_LOW_ROUT) ||
            unset(SOURCE_MID_DBM) || unset(SOURCE_MID_VOC) || unset(SOURCE_MID_ROUT) ||
            unset(SOURCE_HIGH_DBM) || unset(SOURCE_HIGH_VOC) || unset(SOURCE_HIGH_ROUT) ||
            unset(RECTIFIER_IDLE) || unset(RECTIFIER_IDLE_SLOPE) ||
            unset(QUIESCENT) || unset(QUIESCENT_SLOPE) || unset(QUIESCENT_VOLTAGE) ||
            unset(DETECTOR_RISE) || unset(DETECTOR_FALL) ||
            unset(LDO_REGULATION) || unset(LDO_VOLTAGE) || unset(LDO_LINE) ||
            unset(LDO_SLEW) || unset(LDO_QUIESCENT) || unset(RELEASE) ||
            unset(CLAMP_KNEE) || unset(CLAMP_KNEE_CURRENT) || unset(CLAMP_CONDUCTANCE))
            $fatal(1, "harvester: a parameter is not set");
        if (STORE_CAPACITANCE <= 0.0 || RAIL_CAPACITANCE <= 0.0 || STEP_NS <= 0.0)
            $fatal(1, "harvester: capacitances and step must be positive");
        if (!(SOURCE_LOW_DBM < SOURCE_MID_DBM && SOURCE_MID_DBM < SOURCE_HIGH_DBM))
            $fatal(1, "harvester: source powers must rise from low to high");
        if (SOURCE_LOW_ROUT <= 0.0 || SOURCE_MID_ROUT <= 0.0 || SOURCE_HIGH_ROUT <= 0.0)
            $fatal(1, "harvester: source resistances must be positive");
        if (!(DETECTOR_FALL > 0.0 && DETECTOR_FALL < DETECTOR_RISE))
            $fatal(1, "harvester: detector thresholds out of order");
        if (LDO_REGULATION <= 0.0 || LDO_VOLTAGE <= 0.0 || LDO_SLEW <= 0.0 || RELEASE <= 0.0)
            $fatal(1, "harvester: LDO voltages, slew and release must be positive");
        if (CLAMP_KNEE <= 0.0 || CLAMP_KNEE_CURRENT <= 0.0 || CLAMP_CONDUCTANCE <= 0.0)
            $fatal(1, "harvester: clamp knee and conductance must be positive");
        if (QUIESCENT_VOLTAGE <= 0.0)
            $fatal(1, "harvester: quiescent voltage must be positive");
    end

    // -------------------------------------------------------------------------
    // Source against input power
    // -------------------------------------------------------------------------
    // Each pair is the line through the rectifier's current at two held
    // storage voltages near its operating point. The rectifier's current is
    // nearly flat at low vstore, so the line's intercept (VOC) lies well above
    // the open-circuit voltage that the transistors reach, and the pair is
    // valid near those two voltages only.
    // Linear in dBm between the three points. Below the lowest point the
    // open-circuit voltage falls with the RF amplitude; above the highest the
    // top point is held, where the clamp sets vstore anyway.

    function automatic real between(input real x, input real x0, input real x1,
                                    input real y0, input real y1);
        between = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    task automatic source(input real power, output real open_circuit, output real resistance);
        if (power < SOURCE_LOW_DBM) begin
            open_circuit = SOURCE_LOW_VOC * 10.0 ** ((power - SOURCE_LOW_DBM) / 20.0);
            resistance   = SOURCE_LOW_ROUT;
        end else if (power < SOURCE_MID_DBM) begin
            open_circuit = between(power, SOURCE_LOW_DBM, SOURCE_MID_DBM, SOURCE_LOW_VOC, SOURCE_MID_VOC);
            resistance   = between(power, SOURCE_LOW_DBM, SOURCE_MID_DBM, SOURCE_LOW_ROUT, SOURCE_MID_ROUT);
        end else if (power < SOURCE_HIGH_DBM) begin
            open_circuit = between(power, SOURCE_MID_DBM, SOURCE_HIGH_DBM, SOURCE_MID_VOC, SOURCE_HIGH_VOC);
            resistance   = between(power, SOURCE_MID_DBM, SOURCE_HIGH_DBM, SOURCE_MID_ROUT, SOURCE_HIGH_ROUT);
        end else begin
            open_circuit = SOURCE_HIGH_VOC;
            resistance   = SOURCE_HIGH_ROUT;
        end
    endtask

    // -------------------------------------------------------------------------
    // Storage node, one explicit step at a time
    // -------------------------------------------------------------------------

    initial begin
        vstore = 0.0;
        vldo   = 0.0;
        det    = 1'b0;
        rst_n  = 1'b0;
    end

    always begin
        #(STEP_NS);

        // currents out of and into vstore
        // The Thevenin pair holds the rectifier's own losses with RF on. Where
        // the RF is too weak to reach vstore, the rectifier draws its idle
        // current and no more.
        source(pin_dbm, voc, rout);
        i_idle = RECTIFIER_IDLE + RECTIFIER_IDLE_SLOPE * (vstore - QUIESCENT_VOLTAGE);
        if (i_idle < 0.0 || vstore <= 0.0)
            i_idle = 0.0;
        i_source = (voc - vstore) / rout;
        if (i_source < -i_idle)
            i_source = -i_idle;
        i_quiescent = QUIESCENT + QUIESCENT_SLOPE * (vstore - QUIESCENT_VOLTAGE);
        if (i_quiescent < 0.0 || vstore <= 0.0)
            i_quiescent = 0.0;
        i_clamp = CLAMP_KNEE_CURRENT + CLAMP_CONDUCTANCE * (vstore - CLAMP_KNEE);
        if (i_clamp < 0.0)
            i_clamp = 0.0;

        // detector
        if (!det && vstore >= DETECTOR_RISE)
            det = 1'b1;
        else if (det && vstore <= DETECTOR_FALL)
            det = 1'b0;

        // LDO
        // The pass device only sources: above its target the rail falls with
        // its load alone, and with en low the rail is left to its load.
        if (det) begin
            target = LDO_REGULATION + LDO_LINE * (vstore - LDO_VOLTAGE);
            if (target > vstore)
                target = vstore;
            rise = target - vldo;
            if (rise > LDO_SLEW * STEP)
                rise = LDO_SLEW * STEP;
            if (rise < -i_rail * STEP / RAIL_CAPACITANCE)
                rise = -i_rail * STEP / RAIL_CAPACITANCE;
            i_ldo = LDO_QUIESCENT + i_rail + ((rise > 0.0) ? RAIL_CAPACITANCE * rise / STEP : 0.0);
            vldo  = vldo + rise;
        end else begin
            i_ldo = 0.0;
            vldo  = vldo - i_rail * STEP / RAIL_CAPACITANCE;
        end
        if (vldo < 0.0)
            vldo = 0.0;

        // level shifter
        if (!det)
            rst_n = 1'b0;
        else if (vldo >= RELEASE)
            rst_n = 1'b1;

        // storage capacitor
        vstore = vstore + (i_source - i_quiescent - i_clamp - i_ldo - i_store) * STEP / STORE_CAPACITANCE;
        if (vstore < 0.0)
            vstore = 0.0;
    end

endmodule
