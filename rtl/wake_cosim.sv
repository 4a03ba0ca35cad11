// ------------------------------------------------------------------------------
// wake_cosim.sv : vector wrapper of wake_control for d_cosim
// ------------------------------------------------------------------------------

// The co-simulated top has exactly one input vector and one output vector,
// because vlnggen reorders scalar ports. The first d_cosim pin is the MSB.
module wake_cosim (
    input  logic [1:0] inputs,
    output logic [3:0] outputs
);

    logic cmfb_rst;

    wake_control core (
        .clk      (inputs[1]),
        .rst_n    (inputs[0]),
        .bias_en  (outputs[3]),
        .cmfb_rst (cmfb_rst),
        .sample_en(outputs[1]),
        .ready    (outputs[0])
    );

    // d_cosim outputs are low at the operating point, before the core first
    // runs. CMFB_RST leaves inverted and its bridge inverts it back, so it is
    // high from the start as in reset.
    assign outputs[2] = ~cmfb_rst;

endmodule
