// ------------------------------------------------------------------------------
// sequencer_tb.sv : wake-up order, cycle counts and PD restarts
// ------------------------------------------------------------------------------

`timescale 1ps / 1fs

module sequencer_tb;

    localparam longint Period       = 12500;    // ps, 80 MHz
    localparam longint FirstRise    = Period / 2;
    localparam int     SyncCycles   = 2;
    localparam int     BiasCycles   = 32;
    localparam int     CmfbCycles   = 8;
    localparam int     SampleCycles = 24;
    localparam int     WaitCycles   = 100;      // longest wait for READY

    // CLK rise after the release at which each output moves
    localparam int BiasEdge   = SyncCycles;
    localparam int SampleEdge = BiasEdge + BiasCycles + CmfbCycles;
    localparam int ReadyEdge  = SampleEdge + SampleCycles;

    localparam real Pi = 3.14159265358979323846;

    logic clk = 1'b0;
    logic pd  = 1'bx;
    wire  bias_en;
    wire  cmfb_rst;
    wire  sample_en;
    wire  ready;
    real  vin = 0.0;
    real  out_a;
    real  out_b;
    logic hold_a;
    logic hold_b;
    logic held_valid;

    wake_sequencer dut (
        .CLK      (clk),
        .PD       (pd),
        .BIAS_EN  (bias_en),
        .CMFB_RST (cmfb_rst),
        .SAMPLE_EN(sample_en),
        .READY    (ready)
    );

    twinhold_model model (
        .clk       (clk),
        .sample_en (sample_en),
        .vin       (vin),
        .out_a     (out_a),
        .out_b     (out_b),
        .hold_a    (hold_a),
        .hold_b    (hold_b),
        .bias_en   (bias_en),
        .cmfb_rst  (cmfb_rst),
        .held_valid(held_valid)
    );

    // ==========================================================================
    // Clock and input
    // ==========================================================================

    always #(Period / 2) clk = ~clk;

    initial forever begin
        vin = 0.4 * $sin(2.0 * Pi * 1.0e6 * $realtime * 1e-12);
        #100;
    end

    // ==========================================================================
    // Failures and the clock grid
    // ==========================================================================

    int failures = 0;
    int sequence_index = 0;

    task automatic fail(string text);
        failures++;
        $display("FAIL at %0.3f ns: sequence %0d: %s", $realtime / 1000.0, sequence_index, text);
    endtask

    // CLK rises up to and including the instant
    function automatic longint rises_until(longint instant);
        return instant < FirstRise ? 0 : (instant - FirstRise) / Period + 1;
    endfunction

    function automatic longint edge_time(longint start, int edge_number);
        return FirstRise + (rises_until(start) + edge_number - 1) * Period;
    endfunction

    // ==========================================================================
    // Output changes since the last release
    // ==========================================================================

    // Outputs in the order bias, CMFB release, sampling, READY
    localparam int Outputs = 4;

    wire [Outputs-1:0] outputs = {ready, sample_en, cmfb_rst, bias_en};

    string  output_name[Outputs]   = '{"BIAS_EN", "CMFB_RST", "SAMPLE_EN", "READY"};
    logic   moved_level[Outputs]   = '{1'b1, 1'b0, 1'b1, 1'b1};
    logic   reset_level[Outputs]   = '{1'b0, 1'b1, 1'b0, 1'b0};
    int     expected_edge[Outputs] = '{BiasEdge, SampleEdge, SampleEdge, ReadyEdge};
    int     change_count[Outputs];
    longint change_time[Outputs];
    logic   change_level[Outputs];

    longint release_time = 0;
    longint assert_time = 0;

    // A change while PD is high is allowed only as the drop at the assertion.
    task automatic note_change(int index, logic level);
        if (pd === 1'b0) begin
            if (change_count[index] == 0) begin
                change_time[index]  = $time;
                change_level[index] = level;
            end
            change_count[index]++;
        end else if (pd === 1'b1 && $time != assert_time) begin
            fail($sformatf("%s moved to %b while PD was high", output_name[index], level));
        end
    endtask

    always @(bias_en)   note_change(0, bias_en);
    always @(cmfb_rst)  note_change(1, cmfb_rst);
    always @(sample_en) note_change(2, sample_en);
    always @(ready)     note_change(3, ready);

    // ==========================================================================
    // Sequence checks
    // ==========================================================================

    // Each output must move exactly once, at its expected CLK rise, if PD
    // stayed low that long, and never otherwise.
    task automatic check_sequence(longint close_time);
        longint edges;
        int     moved;
        edges = rises_until(close_time) - rises_until(release_time);
        moved = 0;

        for (int index = 0; index < Outputs; index++) begin
            if (edges < expected_edge[index]) begin
                if (change_count[index] != 0)
                    fail($sformatf("%s moved at CLK rise %0d after the release, before its rise %0d",
                                   output_name[index],
                                   rises_until(change_time[index]) - rises_until(release_time),
                                   expected_edge[index]));
            end else if (change_count[index] == 0) begin
                fail($sformatf("%s did not move by CLK rise %0d after the release",
                               output_name[index], expected_edge[index]));
            end else begin
                moved++;
                if (change_count[index] != 1)
                    fail($sformatf("%s moved %0d times", output_name[index], change_count[index]));
                if (change_level[index] !== moved_level[index])
                    fail($sformatf("%s moved to %b, not %b", output_name[index],
                                   change_level[index], moved_level[index]));
                if (change_time[index] != edge_time(release_time, expected_edge[index]))
                    fail($sformatf("%s moved at CLK rise %0d after the release, expected %0d",
                                   output_name[index],
                                   rises_until(change_time[index]) - rises_until(release_time),
                                   expected_edge[index]));
            end
        end

        // Order of the steps
        if (moved == Outputs) begin
            if (!(change_time[0] < change_time[1]))
                fail("the CMFB reset ended before the bias was enabled");
            if (change_time[1] != change_time[2])
                fail("the CMFB reset did not end as sampling started");
            if (!(change_time[2] < change_time[3]))
                fail("READY rose before sampling started");
        end

        if (edges >= ReadyEdge && change_count[3] != 0)
            $display("sequence %0d: released at %0.3f ns, READY %0.3f ns later",
                     sequence_index, release_time / 1000.0,
                     (change_time[3] - release_time) / 1000.0);
        else
            $display("sequence %0d: released at %0.3f ns, PD again after %0d CLK rises",
                     sequence_index, release_time / 1000.0, edges);
    endtask

    // ==========================================================================
    // Model validity
    // ==========================================================================

    always @(posedge ready)
        if (pd === 1'b0 && held_valid !== 1'b1) fail("the model's held output is not valid at READY");

    always @(negedge held_valid)
        if (pd === 1'b0 && ready === 1'b1) fail("the model's held output turned invalid while READY was high");

    always @(posedge held_valid)
        if (sample_en !== 1'b1 || cmfb_rst !== 1'b0)
            fail("the model's held output turned valid before sampling started");

    // ==========================================================================
    // PD
    // ==========================================================================

    // The sequence is checked up to the assertion, and every output must be
    // at its reset level 1 ps later.
    task automatic assert_pd();
        if (pd === 1'b0) check_sequence($time);
        assert_time = $time;
        pd = 1'b1;
        #1;
        for (int index = 0; index < Outputs; index++)
            if (outputs[index] !== reset_level[index])
                fail($sformatf("%s was %b 1 ps after PD rose, not %b", output_name[index],
                               outputs[index], reset_level[index]));
        if (held_valid !== 1'b0) fail("the model's held output still valid 1 ps after PD rose");
    endtask

    task automatic release_pd();
        for (int index = 0; index < Outputs; index++) change_count[index] = 0;
        sequence_index++;
        release_time = $time;
        pd = 1'b0;
    endtask

    // PD pulse of the given width, offset ps after the count-th CLK rise
    task automatic pulse_after(int count, longint offset, longint width);
        repeat (count) @(posedge clk);
        #(offset);
        assert_pd();
        #(width - 1);
        release_pd();
    endtask

    // Returns as READY rises, or after WaitCycles CLK rises without it
    task automatic wait_ready();
        int cycles = 0;
        while (ready !== 1'b1 && cycles < WaitCycles) begin
            @(posedge clk or posedge ready);
            if (ready !== 1'b1) cycles++;
        end
    endtask

    // ==========================================================================
    // Stimulus
    // ==========================================================================

    // No PD edge falls on a CLK edge. Offsets count from a CLK rise, and the
    // clock falls 6250 ps after it.
    initial begin
        // Power-up from an unknown PD, released in a low phase
        #1000;
        assert_pd();
        #38999;
        release_pd();

        // Complete sequences, each ended by a PD pulse
        wait_ready();
        pulse_after(5, 1000, 3000);       // inside a high phase
        wait_ready();
        pulse_after(3, 11000, 50000);     // four periods, from a low phase
        wait_ready();
        #2000;                            // 2 ns after READY, across a fall
        assert_pd();
        #8999;
        release_pd();
        wait_ready();
        pulse_after(2, 8000, 9000);       // across a rise, released high

        // Sequences cut short
        pulse_after(1, 3000, 2000);       // in the synchroniser
        pulse_after(10, 7000, 14500);     // while the bias starts
        pulse_after(38, 500, 5000);       // during the CMFB reset
        pulse_after(42, 1000, 3000);      // as sampling starts
        pulse_after(50, 6000, 8000);      // while sampling, across a fall
        pulse_after(65, 12000, 1000);     // over the rise that would raise READY

        // Last complete sequence
        wait_ready();
        repeat (4) @(posedge clk);
        #1000;
        check_sequence($time);

        $display("end of bench: %0d sequences", sequence_index);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
