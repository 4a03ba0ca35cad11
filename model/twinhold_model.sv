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
    parameter real TauB    = 1e-12   // mismatch bench, ramp lag behind the bottom-plate fall (s)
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
    // Aperture and hold
    // ==========================================================================

    // The switch opens tau after the effective instant, because the tracked
    // value lags a ramp by tau.
    logic aperture_a = 1'b0;
    logic aperture_b = 1'b0;

    always @(posedge clk) begin
        if (sample_en && !channel_b) aperture_a <= #((DelayA + TauA) / Picosecond) ~aperture_a;
        if (sample_en &&  channel_b) aperture_b <= #((DelayB + TauB) / Picosecond) ~aperture_b;
    end

    always @(aperture_a) begin
        out_a  = GainA * tracked(track_a, TauA, input_last, slope,
                                 $realtime * Picosecond - time_last) + OffsetA;
        hold_a = 1'b1;
        hold_b = 1'b0;
    end

    always @(aperture_b) begin
        out_b  = GainB * tracked(track_b, TauB, input_last, slope,
                                 $realtime * Picosecond - time_last) + OffsetB;
        hold_b = 1'b1;
        hold_a = 1'b0;
    end

endmodule
