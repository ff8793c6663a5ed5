// LNA timed real-number model

`timescale 1ns / 1ps

module lna_model #(
    // Typical corner, extracted core, model bench at tt (iref_scale 1)
    parameter real ICC_CODE0_MA    = 5.95431,
    parameter real ICC_CODE15_MA   = 10.9484,
    parameter real GAIN_CODE0_DB   = 16.878,
    parameter real GAIN_CODE15_DB  = 19.5176,
    parameter real LOW_CODE0_DB    = 14.73,
    parameter real LOW_CODE15_DB   = 18.5803,
    parameter real HIGH_CODE0_DB   = 14.4848,
    parameter real HIGH_CODE15_DB  = 16.4538,
    parameter real NOISE_CODE0_NV  = 0.716395,
    parameter real NOISE_CODE15_NV = 0.667075,
    parameter real TAU_CODE_NS     = 463.151,
    parameter real TAU_POWER_NS    = 858.448,
    parameter real UPDATE_NS       = 5.0
) (
    input  logic       powered,
    input  logic [3:0] trim,
    output real        icc_ma,
    output real        gain_db,
    output real        noise_nv,
    output real        nf_db,
    output logic       settled
);

    // Band points of the gain
    localparam real LOW_HZ  = 3.1e9;
    localparam real MID_HZ  = 6.0e9;
    localparam real HIGH_HZ = 10.6e9;

    // Source noise of 50 ohm at 290 K, nV^2/Hz
    localparam real SOURCE_NOISE_NV2 = 4.0 * 1.380649e-23 * 290.0 * 50.0 * 1e18;

    // Corner parameters, which plusargs of the same names override
    real icc_code0_ma, icc_code15_ma;
    real gain_code0_db, gain_code15_db, low_code0_db, low_code15_db, high_code0_db, high_code15_db;
    real noise_code0_nv, noise_code15_nv;
    real tau_code_ns, tau_power_ns;

    function automatic real plusarg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    initial begin
        icc_code0_ma    = plusarg("icc_code0_ma", ICC_CODE0_MA);
        icc_code15_ma   = plusarg("icc_code15_ma", ICC_CODE15_MA);
        gain_code0_db   = plusarg("gain_code0_db", GAIN_CODE0_DB);
        gain_code15_db  = plusarg("gain_code15_db", GAIN_CODE15_DB);
        low_code0_db    = plusarg("low_code0_db", LOW_CODE0_DB);
        low_code15_db   = plusarg("low_code15_db", LOW_CODE15_DB);
        high_code0_db   = plusarg("high_code0_db", HIGH_CODE0_DB);
        high_code15_db  = plusarg("high_code15_db", HIGH_CODE15_DB);
        noise_code0_nv  = plusarg("noise_code0_nv", NOISE_CODE0_NV);
        noise_code15_nv = plusarg("noise_code15_nv", NOISE_CODE15_NV);
        tau_code_ns     = plusarg("tau_code_ns", TAU_CODE_NS);
        tau_power_ns    = plusarg("tau_power_ns", TAU_POWER_NS);
    end

    // Settled supply current, linear in code because the DAC gives 17 + code units
    function automatic real settled_icc_ma(input logic [3:0] code);
        return icc_code0_ma + (icc_code15_ma - icc_code0_ma) * code / 15.0;
    endfunction

    // Position of the code's current between codes 0 and 15 on a log scale,
    // because gm follows the bias current
    function automatic real bias_position(input logic [3:0] code);
        return $ln(settled_icc_ma(code) / icc_code0_ma) / $ln(icc_code15_ma / icc_code0_ma);
    endfunction

    // Gain in dB at one of the band points, interpolated on the bias
    function automatic real point_gain_db(input real code0_db, input real code15_db, input logic [3:0] code);
        return code0_db + (code15_db - code0_db) * bias_position(code);
    endfunction

    // S21 across the band, piecewise linear in log frequency through the band points
    function automatic real s21_db(input real frequency_hz, input logic [3:0] code);
        real low, mid, high;
        low  = point_gain_db(low_code0_db, low_code15_db, code);
        mid  = point_gain_db(gain_code0_db, gain_code15_db, code);
        high = point_gain_db(high_code0_db, high_code15_db, code);
        if (frequency_hz <= MID_HZ)
            return low + (mid - low) * $ln(frequency_hz / LOW_HZ) / $ln(MID_HZ / LOW_HZ);
        return mid + (high - mid) * $ln(frequency_hz / MID_HZ) / $ln(HIGH_HZ / MID_HZ);
    endfunction

    // Input-referred noise density at 6 GHz, a power law in the bias current
    function automatic real noise_density_nv(input logic [3:0] code);
        return noise_code0_nv * $pow(noise_code15_nv / noise_code0_nv, bias_position(code));
    endfunction

    // Supply current settling, first order from the value at the last change
    real    target_ma, start_ma, tau_ns;
    realtime change_time;
    logic   was_powered = 1'b0;

    initial begin
        icc_ma      = 0.0;
        target_ma   = 0.0;
        start_ma    = 0.0;
        tau_ns      = TAU_POWER_NS;
        change_time = 0.0;
        settled     = 1'b0;
    end

    always @(powered or trim) begin
        settled     = 1'b0;
        start_ma    = icc_ma;
        change_time = $realtime;
        target_ma   = (powered === 1'b1 && !$isunknown(trim)) ? settled_icc_ma(trim) : 0.0;
        tau_ns      = (powered === 1'b1 && !was_powered) ? tau_power_ns : tau_code_ns;
        was_powered = (powered === 1'b1);
    end

    always #(UPDATE_NS) begin
        icc_ma  = target_ma + (start_ma - target_ma) * $exp(-($realtime - change_time) / tau_ns);
        settled = (powered === 1'b1) && (target_ma > 0.0) && ($abs(icc_ma - target_ma) <= 0.01 * target_ma);

        // Small-signal figures of the present code
        if (!$isunknown(trim)) begin
            gain_db  = point_gain_db(gain_code0_db, gain_code15_db, trim);
            noise_nv = noise_density_nv(trim);
            nf_db    = 10.0 * $log10(1.0 + noise_nv * noise_nv / SOURCE_NOISE_NV2);
        end
    end

endmodule
