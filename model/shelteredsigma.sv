// shelteredsigma real-number model

`timescale 1ns / 1ps

module shelteredsigma #(
    // loop coefficients: a1 = Cs1/Ci1, a2 = Cs2/Ci2, b2 = Cd2/Ci2
    parameter real A1 = 0.25,
    parameter real A2 = 0.5,
    parameter real B2 = 0.25,

    // block figures at one corner, from the model bench's block runs
    parameter real OTA1_GAIN_DB = 100.0,

    // first OTA gain at five held differential outputs (V), in increasing order: the gain bench's
    // levels beyond and at the peak swing of either sign, and the output at rest, where the gain
    // is OTA1_GAIN_DB
    parameter real OTA1_OUT_BEYOND_NEG_V = -0.81,
    parameter real OTA1_OUT_PEAK_NEG_V = -0.71,
    parameter real OTA1_OUT_REST_V = 0.0,
    parameter real OTA1_OUT_PEAK_POS_V = 0.71,
    parameter real OTA1_OUT_BEYOND_POS_V = 0.81,
    parameter real OTA1_GAIN_BEYOND_NEG_DB = OTA1_GAIN_DB,
    parameter real OTA1_GAIN_PEAK_NEG_DB = OTA1_GAIN_DB,
    parameter real OTA1_GAIN_PEAK_POS_DB = OTA1_GAIN_DB,
    parameter real OTA1_GAIN_BEYOND_POS_DB = OTA1_GAIN_DB,
    parameter real OTA2_GAIN_DB = 100.0,
    parameter real SETTLE1_ERROR = 0.0,
    parameter real SETTLE2_ERROR = 0.0,
    parameter real OFFSET1_V = 0.0,

    // chopper's input-referred residual offset while it toggles, from the model bench's clocked
    // block run
    parameter real CHOP_RESIDUAL_V = 0.0,

    // share of the first integrator's output that each toggle adds to it, since the OTA's own
    // output node swaps sides, from the same run
    parameter real CHOP_LEAK = 0.0,
    parameter real COMPARATOR_OFFSET_V = 0.0,
    parameter real PSRR_INPUT_DB = 200.0,
    parameter real VDD_NOMINAL = 1.8,

    // input-referred differential noise: rms of the white part each cycle (V), and the
    // flicker density times frequency (V^2), both estimates from .noise on the held first
    // integrator, since ngspice has no periodic noise analysis
    parameter real NOISE_WHITE_V = 0.0,
    parameter real NOISE_FLICKER_V2 = 0.0,
    parameter int SEED = 1,

    // injected test levels of half A, each one's error in units of full scale
    parameter real LEVEL_ERROR_NEG = 0.0,
    parameter real LEVEL_ERROR_ZERO = 0.0,
    parameter real LEVEL_ERROR_POS = 0.0,

    // differential output limits of each integrator (V), where its OTA saturates; the defaults
    // never clip
    parameter real CLIP1_LOW_V = -1000.0,
    parameter real CLIP1_HIGH_V = 1000.0,
    parameter real CLIP2_LOW_V = -1000.0,
    parameter real CLIP2_HIGH_V = 1000.0,

    // integrator states at time zero, in units of vref
    parameter real START1 = 0.0,
    parameter real START2 = 0.0,

    // dout valid after clk rises
    parameter real DOUT_DELAY_NS = 30.0
) (
    input  real  vdd,
    input  real  vss,
    input  real  vref,
    input  real  inp,
    input  real  inn,
    input  logic clk,
    input  logic por_n,
    input  logic chop_en,
    input  logic tm,
    input  logic apos,
    input  logic aneg,
    output logic dout
);

    localparam real FS_HZ = 2.048e6;
    localparam real PI = 3.14159265358979;
    localparam int FLICKER_POLES = 11;

    // finite-gain integrator: v[n+1] = pole v[n] + gain (inputs), with A the OTA's dc gain and
    // c the sum of the integrator's input capacitors over Ci
    function automatic real leak_pole(real gain_db, real c);
        real a = 10.0 ** (gain_db / 20.0);
        return (1.0 + 1.0 / a) / (1.0 + (1.0 + c) / a);
    endfunction

    function automatic real transfer(real gain_db, real c);
        real a = 10.0 ** (gain_db / 20.0);
        return 1.0 / (1.0 + (1.0 + c) / a);
    endfunction

    // First OTA gain (linear) at a differential output in volts, piecewise linear in dB through
    // the five held points and extended along the outer slopes. It is kept above 20 dB, where the
    // integrator's fixed-point solution still converges, which only a far overloaded loop reaches.
    function automatic real gain1_at(real out);
        real low, high, low_db, high_db, db;
        if (out < OTA1_OUT_PEAK_NEG_V) begin
            low = OTA1_OUT_BEYOND_NEG_V;
            high = OTA1_OUT_PEAK_NEG_V;
            low_db = OTA1_GAIN_BEYOND_NEG_DB;
            high_db = OTA1_GAIN_PEAK_NEG_DB;
        end else if (out < OTA1_OUT_REST_V) begin
            low = OTA1_OUT_PEAK_NEG_V;
            high = OTA1_OUT_REST_V;
            low_db = OTA1_GAIN_PEAK_NEG_DB;
            high_db = OTA1_GAIN_DB;
        end else if (out < OTA1_OUT_PEAK_POS_V) begin
            low = OTA1_OUT_REST_V;
            high = OTA1_OUT_PEAK_POS_V;
            low_db = OTA1_GAIN_DB;
            high_db = OTA1_GAIN_PEAK_POS_DB;
        end else begin
            low = OTA1_OUT_PEAK_POS_V;
            high = OTA1_OUT_BEYOND_POS_V;
            low_db = OTA1_GAIN_PEAK_POS_DB;
            high_db = OTA1_GAIN_BEYOND_POS_DB;
        end
        db = low_db + (high_db - low_db) * (out - low) / (high - low);
        return 10.0 ** (((db > 20.0) ? db : 20.0) / 20.0);
    endfunction

    // The held outputs must rise from one point to the next
    initial begin
        if (!(OTA1_OUT_BEYOND_NEG_V < OTA1_OUT_PEAK_NEG_V && OTA1_OUT_PEAK_NEG_V < OTA1_OUT_REST_V
              && OTA1_OUT_REST_V < OTA1_OUT_PEAK_POS_V && OTA1_OUT_PEAK_POS_V < OTA1_OUT_BEYOND_POS_V)) begin
            $display("shelteredsigma: the first OTA's held outputs %f %f %f %f %f V do not rise",
                     OTA1_OUT_BEYOND_NEG_V, OTA1_OUT_PEAK_NEG_V, OTA1_OUT_REST_V, OTA1_OUT_PEAK_POS_V,
                     OTA1_OUT_BEYOND_POS_V);
            $fatal(1);
        end
    end

    // Each integrator's limits must rise
    initial begin
        if (!(CLIP1_LOW_V < CLIP1_HIGH_V && CLIP2_LOW_V < CLIP2_HIGH_V)) begin
            $display("shelteredsigma: the integrators' limits %f to %f V and %f to %f V do not rise",
                     CLIP1_LOW_V, CLIP1_HIGH_V, CLIP2_LOW_V, CLIP2_HIGH_V);
            $fatal(1);
        end
    end

    // Hold a state, in units of vref, inside limits given in volts
    function automatic real clip(real v, real low_v, real high_v, real reference);
        if (v * reference > high_v) return high_v / reference;
        if (v * reference < low_v) return low_v / reference;
        return v;
    endfunction

    // Summing-node error of the first integrator, in units of vref: its output over the gain
    function automatic real residue1(real v, real reference);
        return v / gain1_at(v * reference);
    endfunction

    localparam real POLE2 = leak_pole(OTA2_GAIN_DB, A2 + B2);
    localparam real GAIN2 = transfer(OTA2_GAIN_DB, A2 + B2) * (1.0 - SETTLE2_ERROR);
    localparam real SUPPLY_GAIN = 10.0 ** (-PSRR_INPUT_DB / 20.0);

    real v1, v2, x, y, supply, noise, white, flicker, drive, chop;
    real flicker_state [FLICKER_POLES];
    real flicker_rho [FLICKER_POLES];
    real flicker_drive [FLICKER_POLES];
    integer seed;

    // one standard normal draw from the seeded stream
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Set up the flicker generator as first-order lags two to a decade from 1 Hz to 100 kHz.
    // Lags of variance s^2 spread d to a decade sum to a density of d s^2 / (ln 10 f), so each
    // lag gets s^2 = K ln 10 / d for a density K / f.
    initial begin
        seed = SEED;
        v1 = START1;
        v2 = START2;
        chop = 1.0;
        dout = 1'b0;
        for (int k = 0; k < FLICKER_POLES; k++) begin
            flicker_rho[k] = $exp(-2.0 * PI * (10.0 ** (k / 2.0)) / FS_HZ);
            flicker_drive[k] = $sqrt(NOISE_FLICKER_V2 * $ln(10.0) / 2.0 * (1.0 - flicker_rho[k] ** 2));
            flicker_state[k] = 0.0;
        end
    end

    // Run one clock cycle: decide in p1, toggle the chopper as p1 falls, integrate in p2
    // The toggle rests in state 1 (+1) while por_n or chop_en is low.
    always @(posedge clk) begin
        y = (v2 * vref > COMPARATOR_OFFSET_V) ? 1.0 : -1.0;
        if (por_n === 1'b1) chop = (chop_en === 1'b1 && chop > 0.0) ? -1.0 : 1.0;
        else chop = 1.0;

        // input sampled by Cs1 in p1, or half A's test level with half B at zero
        if (tm) begin
            if (apos && !aneg) x = 0.5 + LEVEL_ERROR_POS;
            else if (aneg && !apos) x = -0.5 + LEVEL_ERROR_NEG;
            else x = LEVEL_ERROR_ZERO;
        end else begin
            x = (inp - inn) / vref;
        end

        // supply ripple and first-integrator noise, referred to the input
        // The chopper turns the OTA's offset and flicker with it, and adds its own residual
        // while it toggles.
        supply = SUPPLY_GAIN * (vdd - VDD_NOMINAL) / vref;
        white = NOISE_WHITE_V * gaussian();
        flicker = 0.0;
        for (int k = 0; k < FLICKER_POLES; k++) begin
            flicker_state[k] = flicker_rho[k] * flicker_state[k] + flicker_drive[k] * gaussian();
            flicker += flicker_state[k];
        end
        noise = white + chop * (flicker + OFFSET1_V);
        if (por_n === 1'b1 && chop_en === 1'b1) noise += CHOP_RESIDUAL_V;
        x = x + supply + noise / vref;

        // delaying integrators
        // Charge on Ci1 gives v + (1 + a1) r(v) = v_old + r(v_old) + a1 (x - y), with r the
        // summing-node error at the swing-dependent gain. A few fixed-point steps solve it,
        // since r is under a thousandth of v.
        v2 = POLE2 * v2 + GAIN2 * (A2 * v1 - B2 * y);
        drive = v1 + residue1(v1, vref) + (1.0 - SETTLE1_ERROR) * A1 * (x - y);
        if (por_n === 1'b1 && chop_en === 1'b1) drive += CHOP_LEAK * v1;
        v1 = drive;
        for (int step = 0; step < 4; step++) v1 = drive - (1.0 + A1) * residue1(v1, vref);

        // A saturated OTA leaves the rest of the sampled charge on the input capacitors, which
        // the next sampling phase clears, so the state stops at its limit.
        v1 = clip(v1, CLIP1_LOW_V, CLIP1_HIGH_V, vref);
        v2 = clip(v2, CLIP2_LOW_V, CLIP2_HIGH_V, vref);

        dout <= #(DOUT_DELAY_NS) (y > 0.0);
    end

endmodule
