// ------------------------------------------------------------------------------
// twinhold_model.sv : real-number model of both interleaved channels
// ------------------------------------------------------------------------------

`timescale 1ps / 1fs

module twinhold_model #(
    // Channel A
    parameter real GainA   = 1.0,    // mismatch bench levels, or agree bench tone run
    parameter real OffsetA = 0.0,    // the same (V, at the output)
    parameter real DelayA  = 0.0,    // mismatch bench ramp, or tone phase (s, CLK edge to instant)
    parameter real TauA    = 1e-12,  // mismatch bench, ramp lag behind the bottom-plate fall (s)

    // Channel B
    parameter real GainB   = 1.0,    // mismatch bench levels, or agree bench tone run
    parameter real OffsetB = 0.0,    // the same (V, at the output)
    parameter real DelayB  = 0.0,    // mismatch bench ramp, or tone phase (s, CLK edge to instant)
    parameter real TauB    = 1e-12,  // mismatch bench, ramp lag behind the bottom-plate fall (s)

    // Both channels
    parameter real Settle  = 0.0,    // settle bench, held value at 11 ns over its final value, less 1
    parameter real Second  = 0.0,    // agree bench tone run, second harmonic (1/V)
    parameter real Third   = 0.0,    // agree bench tone run, third harmonic (1/V^2)
    parameter real Noise   = 0.0,    // noise bench, output noise (V rms, estimate from .noise)
    parameter bit  NoiseOn = 1'b1,
    parameter int  Seed    = 1,

    // Wake-up response
    parameter real BiasStart       = 122.5e-9,  // startup bench, typical (s, BIAS_EN rise to bias up)
    parameter int  CmfbResetCycles = 25,        // wake bench, slow (CLK cycles of reset, bias up)
    parameter int  SettleSamples   = 10         // mismatch bench warm-up (samples of each channel)
) (
    input  logic clk,
    input  logic sample_en,
    input  real  vin,          // differential input (V), updated every few ps
    output real  out_a,        // held differential output (V)
    output real  out_b,
    output logic hold_a,
    output logic hold_b,
    input  logic bias_en,
    input  logic cmfb_rst,
    output logic held_valid    // held output at its operating state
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

    // ==========================================================================
    // Wake-up response
    // ==========================================================================

    // Bias up BiasStart after BIAS_EN rises, down at once when it falls. The
    // continuous assignment's delay is inertial, so a BIAS_EN pulse shorter
    // than the start-up never raises the bias.
    logic bias_up;

    assign #(BiasStart / Picosecond, 0) bias_up = bias_en === 1'b1;

    // The CMFB is primed by CmfbResetCycles of reset with the bias up. At
    // slow, the 40 cycles from BIAS_EN to the end of the reset leave 25 whole
    // periods after the startup bench's 176.1 ns, the fewest with which the
    // wake bench has shown the held error at READY within 0.1 %. The cycles
    // are counted on CLK falls, because the sequencer moves CMFB_RST on rises.
    int   reset_cycles = 0;
    logic primed       = 1'b0;

    always @(posedge cmfb_rst or negedge bias_up) begin
        reset_cycles = 0;
        primed       = 1'b0;
    end

    always @(negedge clk) begin
        if (bias_up && cmfb_rst === 1'b1) begin
            reset_cycles = reset_cycles + 1;
            primed       = reset_cycles >= CmfbResetCycles;
        end
    end

    // Samples of each channel since the reset ended. The mismatch bench
    // reads the outputs after ten cycles of each (design note 1.35).
    int samples_a = 0;
    int samples_b = 0;

    always @(aperture_a or posedge cmfb_rst or negedge primed) begin
        if (cmfb_rst !== 1'b0 || !primed)   samples_a = 0;
        else if (samples_a <= SettleSamples) samples_a = samples_a + 1;
    end

    always @(aperture_b or posedge cmfb_rst or negedge primed) begin
        if (cmfb_rst !== 1'b0 || !primed)   samples_b = 0;
        else if (samples_b <= SettleSamples) samples_b = samples_b + 1;
    end

    // Valid from each channel's sample after SettleSamples
    assign held_valid = bias_up && primed && cmfb_rst === 1'b0 &&
                        ((hold_a === 1'b1 && samples_a > SettleSamples) ||
                         (hold_b === 1'b1 && samples_b > SettleSamples));

endmodule
