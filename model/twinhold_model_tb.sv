// ------------------------------------------------------------------------------
// twinhold_model_tb.sv : coherent record of the channel model
// ------------------------------------------------------------------------------

`timescale 1ps / 1fs

`include "twinhold_params.svh"

module twinhold_model_tb;

    localparam real Period    = 12500.0;    // ps, 80 MS/s
    localparam real Phase     = 0.3;        // rad
    localparam real Step      = 5.0;        // ps between input updates
    localparam real ReadDelay = 11000.0;    // ps after the sampling edge
    localparam int  Warmup    = 8;          // edges before the record

    localparam real Pi = 3.14159265358979323846;

    logic clk = 1'b0;
    logic sample_en;
    real  vin = 0.0;
    real  out_a;
    real  out_b;
    logic hold_a;
    logic hold_b;

    // Record length, tone bin and amplitude (V, differential peak)
    int  samples   = 128;
    int  tone_bin  = 31;
    real amplitude = 0.5;
    real tone;

    twinhold_model #(
        .GainA  (`TWINHOLD_GAIN_A),
        .OffsetA(`TWINHOLD_OFFSET_A),
        .DelayA (`TWINHOLD_DELAY_A),
        .TauA   (`TWINHOLD_TAU_A),
        .GainB  (`TWINHOLD_GAIN_B),
        .OffsetB(`TWINHOLD_OFFSET_B),
        .DelayB (`TWINHOLD_DELAY_B),
        .TauB   (`TWINHOLD_TAU_B),
        .Settle (`TWINHOLD_SETTLE),
        .Second (`TWINHOLD_SECOND),
        .Third  (`TWINHOLD_THIRD),
        .Noise  (`TWINHOLD_NOISE),
        .NoiseOn(`TWINHOLD_NOISE_ON),
        .Seed   (`TWINHOLD_SEED)
    ) dut (
        .clk      (clk),
        .sample_en(sample_en),
        .vin      (vin),
        .out_a    (out_a),
        .out_b    (out_b),
        .hold_a   (hold_a),
        .hold_b   (hold_b)
    );

    // ==========================================================================
    // Stimulus
    // ==========================================================================

    // CLK runs from the start, so the channel select is reset before the
    // enable rises at 10 ns
    initial begin
        sample_en = 1'b0;
        #(10000.0);
        sample_en = 1'b1;
    end

    always #(Period / 2) clk = ~clk;

    initial begin
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("bin=%d", tone_bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        if (samples < 8 || tone_bin < 1 || 2 * tone_bin >= samples || amplitude <= 0.0)
            $fatal(1, "record of %0d samples with a tone at bin %0d and %f V is not valid",
                   samples, tone_bin, amplitude);
        tone = tone_bin / (samples * Period * 1e-12);
        forever begin
            vin = amplitude * $sin(2.0 * Pi * tone * $realtime * 1e-12 + Phase);
            #(Step);
        end
    end

    // ==========================================================================
    // Record, one held value for each edge
    // ==========================================================================

    string path;
    int    file;
    int    edge_count = 0;
    int    written = 0;

    initial begin
        if (!$value$plusargs("record=%s", path)) $fatal(1, "no +record=PATH given");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $fwrite(file, "index,edge_time_s,channel,held_v\n");
    end

    // The read returns 11 ns later, before the next edge.
    always @(posedge clk) begin : record
        int index;
        if (sample_en) begin
            index = edge_count - Warmup;
            edge_count++;
            if (index >= 0 && index < samples) read_held(index, $realtime);
            if (index > samples) $fatal(1, "only %0d of %0d samples written", written, samples);
        end
    end

    task automatic read_held(int index, real edge_time);
        string channel;
        #(ReadDelay);
        if ((hold_a ^ hold_b) !== 1'b1)
            $fatal(1, "both or neither channel holds at %0t", $realtime);
        channel = hold_b ? "B" : "A";
        $fwrite(file, "%0d,%.12e,%s,%.15e\n", index, edge_time * 1e-12,
                channel, hold_b ? out_b : out_a);
        written++;
        if (written == samples) begin
            $fclose(file);
            $finish;
        end
    endtask

endmodule
