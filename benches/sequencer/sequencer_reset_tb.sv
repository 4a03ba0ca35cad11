// ------------------------------------------------------------------------------
// sequencer_reset_tb.sv : sequencer outputs from an unknown power-up
// ------------------------------------------------------------------------------

`timescale 1ps / 1fs

module sequencer_reset_tb;

    localparam longint Period     = 12500;    // ps, 80 MHz
    localparam longint ClockStart = 20000;    // unknown CLK before this
    localparam int     Units      = 3;
    localparam int     WaitCycles = 100;      // longest wait for READY
    localparam int     LastCycles = 4;        // checked after READY
    localparam longint Settle     = 1000;     // check after each CLK edge

    // Each unit starts unknown and gets its own PD, asserted and released at
    // these instants. Unit 0 sees PD while CLK is still unknown, unit 1 in
    // CLK high phases and unit 2 in low phases.
    longint assert_time[Units]  = '{5000, 53250, 60000};
    longint release_time[Units] = '{71750, 103250, 123750};

    string output_name[4] = '{"BIAS_EN", "CMFB_RST", "SAMPLE_EN", "READY"};

    logic clk = 1'bx;
    logic [Units-1:0] pd = 'x;
    wire  [Units-1:0] bias_en;
    wire  [Units-1:0] cmfb_rst;
    wire  [Units-1:0] sample_en;
    wire  [Units-1:0] ready;

    initial begin
        #(ClockStart);
        clk = 1'b0;
        forever #(Period / 2) clk = ~clk;
    end

    int unknown_outputs = 0;
    int checks = 0;
    int unit_checks[Units];
    int finished = 0;

    for (genvar unit = 0; unit < Units; unit++) begin : units

        wake_sequencer dut (
            .CLK      (clk),
            .PD       (pd[unit]),
            .BIAS_EN  (bias_en[unit]),
            .CMFB_RST (cmfb_rst[unit]),
            .SAMPLE_EN(sample_en[unit]),
            .READY    (ready[unit])
        );

        wire [3:0] outputs = {ready[unit], sample_en[unit], cmfb_rst[unit], bias_en[unit]};

        task automatic check(string when);
            checks++;
            unit_checks[unit]++;
            for (int index = 0; index < 4; index++) begin
                if ($isunknown(outputs[index])) begin
                    unknown_outputs++;
                    $display("UNKNOWN at %0.3f ns: unit %0d %s is %b %s", $realtime / 1000.0,
                             unit, output_name[index], outputs[index], when);
                end
            end
        endtask

        initial begin : drive
            #(assert_time[unit]);
            pd[unit] = 1'b1;
            #(release_time[unit] - assert_time[unit]);
            pd[unit] = 1'b0;
        end

        // Reset, then every CLK edge through READY and a few cycles more
        initial begin : watch
            int cycles;
            #(assert_time[unit] + 1);
            check("1 ps after PD rose");

            cycles = 0;
            while (ready[unit] !== 1'b1 && cycles < WaitCycles) begin
                @(clk);
                #(Settle);
                check(pd[unit] === 1'b1 ? "while PD was high" : "after the release");
                if (clk === 1'b1 && pd[unit] === 1'b0) cycles++;
            end
            if (ready[unit] !== 1'b1)
                $fatal(1, "unit %0d: READY did not rise within %0d CLK cycles", unit, WaitCycles);

            repeat (2 * LastCycles) begin
                @(clk);
                #(Settle);
                check("after READY");
            end

            $display("unit %0d: released at %0.3f ns, READY at CLK rise %0d after it, %0d checks",
                     unit, release_time[unit] / 1000.0, cycles, unit_checks[unit]);
            finished++;
        end

    end

    initial begin
        wait (finished == Units);
        $display("end of bench: %0d units, %0d checks", Units, checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
