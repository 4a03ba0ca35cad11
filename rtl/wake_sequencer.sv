// ------------------------------------------------------------------------------
// wake_sequencer.sv : power-down clock gate, reset synchroniser and counter
// ------------------------------------------------------------------------------

module wake_sequencer (
    input  logic CLK,
    input  logic PD,
    output logic BIAS_EN,
    output logic CMFB_RST,
    output logic SAMPLE_EN,
    output logic READY
);

    logic pd_n;
    logic gated_clk;
    logic sync_first;
    logic sync_first_n;
    logic release_n;
    logic release_n_n;
    logic bias_en;
    logic cmfb_rst;
    logic sample_en;
    logic ready;

    // Clock gate
    sg13g2_inv_1 pd_inverter (
        .Y(pd_n),
        .A(PD)
    );

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (CLK),
        .GATE(pd_n)
    );

    // Reset synchroniser
    sg13g2_dfrbp_1 sync_stage1 (
        .Q      (sync_first),
        .Q_N    (sync_first_n),
        .CLK    (gated_clk),
        .D      (1'b1),
        .RESET_B(pd_n)
    );

    sg13g2_dfrbp_1 sync_stage2 (
        .Q      (release_n),
        .Q_N    (release_n_n),
        .CLK    (gated_clk),
        .D      (sync_first),
        .RESET_B(pd_n)
    );

    // Counter core
    wake_control core (
        .clk      (gated_clk),
        .rst_n    (release_n),
        .bias_en  (bias_en),
        .cmfb_rst (cmfb_rst),
        .sample_en(sample_en),
        .ready    (ready)
    );

    // Output buffers
    sg13g2_buf_1 bias_buffer (
        .X(BIAS_EN),
        .A(bias_en)
    );

    sg13g2_buf_1 cmfb_buffer (
        .X(CMFB_RST),
        .A(cmfb_rst)
    );

    sg13g2_buf_1 sample_buffer (
        .X(SAMPLE_EN),
        .A(sample_en)
    );

    sg13g2_buf_1 ready_buffer (
        .X(READY),
        .A(ready)
    );

endmodule
