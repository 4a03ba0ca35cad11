// ------------------------------------------------------------------------------
// wake_control.sv : wake-up cycle counter and enables
// ------------------------------------------------------------------------------

module wake_control #(
    parameter int unsigned BiasCycles   = 32,
    parameter int unsigned CmfbCycles   = 8,
    parameter int unsigned SampleCycles = 24
) (
    input  logic clk,
    input  logic rst_n,
    output logic bias_en,
    output logic cmfb_rst,
    output logic sample_en,
    output logic ready
);

    localparam int unsigned SampleStart = BiasCycles + CmfbCycles;
    localparam int unsigned ReadyStart  = SampleStart + SampleCycles;
    localparam int unsigned Width       = $clog2(ReadyStart + 1);

    logic [Width-1:0] count;
    logic [Width-1:0] count_next;
    logic             sample_q;
    logic             ready_q;

    // Saturating count of gated cycles since release
    always_comb begin
        if (count == Width'(ReadyStart)) begin
            count_next = count;
        end else begin
            count_next = count + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= '0;
            sample_q <= 1'b0;
            ready_q  <= 1'b0;
        end else begin
            count    <= count_next;
            sample_q <= count_next >= Width'(SampleStart);
            ready_q  <= count_next >= Width'(ReadyStart);
        end
    end

    // The bias starts with the release itself, which is already a flop output.
    assign bias_en   = rst_n;
    assign cmfb_rst  = ~sample_q;
    assign sample_en = sample_q;
    assign ready     = ready_q;

endmodule
