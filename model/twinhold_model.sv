// ------------------------------------------------------------------------------
// twinhold_model.sv : real-number model of both interleaved channels
// ------------------------------------------------------------------------------

`timescale 1ps / 1fs

module twinhold_model #(
    // Channel A
    parameter real GainA   = 1.0,    // mismatch bench, two levels
    parameter real OffsetA = 0.0,    // mismatch bench, two levels (V, at the output)
    parameter real DelayA  = 0.0,    // mismatch bench, ramp (s, CLK edge to effective instant)
    parameter real TauA    = 1e-12,  // mismatch bench, ramp lag behind the bottom-plate fall (s)

    // Channel B
    parameter real GainB   = 1.0,    // mismatch bench, two levels
    parameter real OffsetB = 0.0,    // mismatch bench, two levels (V, at the output)
    parameter real DelayB  = 0.0,    // mismatch bench, ramp (s, CLK edge to effective instant)
    parameter real TauB    = 1e-12,  // mismatch bench, ramp lag behind the bottom-plate fall (s)

    // Both channels
    parameter real Settle  = 0.0,    // settle bench, held value at 11 ns over its final value, less 1
    parameter real Second  = 0.0,    // harmonics run, second-order coefficient (1/V)
    parameter real Third   = 0.0,    // harmonics run, third-order coefficient (1/V^2)
    parameter real Noise   = 0.0,    // noise bench, output noise (V rms, estimate from .noise)
    parameter bit  NoiseOn = 1'b1,
    parameter int  Seed    = 1
) (
    input  logic clk,
    input  logic sample_en,
    input  real  vin,          // differential input (V), updated every few ps
    output real  out_a,        // held differential output (V)
    output real  out_b,
    output logic hold_a,
    output logic hold_b
);

    localparam real Picosecond = 1e-12;

    // ==========================================================================
    // Tracking, first order
    // ==========================================================================

    // dv/dt = (vin - v) / tau, solved exactly for an input that moves linearly
    // from x0 with slope s over the time h. Between input updates the last
    // slope is carried on, so the input must change at every update.
    function automatic real tracked(real v, real tau, real x0, real s, real h);
        return x0 + s * h - tau * s + (v - x0 + tau * s) * $exp(-h / tau);
    endfunction

    real track_a = 0.0;
    real track_b = 0.0;
    real input_last = 0.0;
    real time_last = 0.0;
    real slope = 0.0;

    always @(vin) begin : tracking
        real now;
        real step;
        now = $realtime * Picosecond;
        step = now - time_last;
        if (step > 0.0) begin
            slope = (vin - input_last) / step;
            track_a = tracked(track_a, TauA, input_last, slope, step);
            track_b = tracked(track_b, TauB, input_last, slope, step);
        end
        input_last = vin;
        time_last = now;
    end

    // ==========================================================================
    // Channel select, divide-by-two on CLK rise
    // ==========================================================================

    // A samples on even edges after enable, B on odd ones
    logic channel_b;

    always_ff @(posedge clk or negedge sample_en) begin
        if (!sample_en) channel_b <= 1'b0;
        else            channel_b <= ~channel_b;
    end

    // ==========================================================================
    // Aperture
    // ==========================================================================

    // The switch opens tau after the effective instant, because the tracked
    // value lags a ramp by tau.
    logic aperture_a = 1'b0;
    logic aperture_b = 1'b0;

    always @(posedge clk) begin
        if (sample_en && !channel_b) aperture_a <= #((DelayA + TauA) / Picosecond) ~aperture_a;
        if (sample_en &&  channel_b) aperture_b <= #((DelayB + TauB) / Picosecond) ~aperture_b;
    end

    // ==========================================================================
    // Held value
    // ==========================================================================

    // The sampled value x passes the static nonlinearity, the channel gain
    // and the settling at 11 ns, then gets the channel offset and one draw
    // of output noise.
    function automatic real transfer(real x);
        return x + Second * x ** 2 + Third * x ** 3;
    endfunction

    int noise_state = Seed;

    function automatic real noise_draw();
        if (!NoiseOn || Noise == 0.0) return 0.0;
        return Noise * $dist_normal(noise_state, 0, 1_000_000) / 1.0e6;
    endfunction

    always @(aperture_a) begin : held_a
        real x;
        x      = tracked(track_a, TauA, input_last, slope, $realtime * Picosecond - time_last);
        out_a  = GainA * (1.0 + Settle) * transfer(x) + OffsetA + noise_draw();
        hold_a = 1'b1;
        hold_b = 1'b0;
    end

    always @(aperture_b) begin : held_b
        real x;
        x      = tracked(track_b, TauB, input_last, slope, $realtime * Picosecond - time_last);
        out_b  = GainB * (1.0 + Settle) * transfer(x) + OffsetB + noise_draw();
        hold_b = 1'b1;
        hold_a = 1'b0;
    end

endmodule
