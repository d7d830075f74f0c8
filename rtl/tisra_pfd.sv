// ============================================================================
// tisra_pfd.sv : tri-state phase-frequency detector
// ============================================================================
`timescale 1ns/1ps

module tisra_pfd (
    input  logic ref_clk,
    input  logic dco_clk,
    input  logic run,
    output logic up,
    output logic down
);

    logic clear_n;

    // Both pulses high clears the pair, as in any tri-state PFD
    assign clear_n = run & ~(up & down);

    always_ff @(posedge ref_clk or negedge clear_n)
        if (!clear_n) up <= 1'b0;
        else          up <= 1'b1;

    always_ff @(posedge dco_clk or negedge clear_n)
        if (!clear_n) down <= 1'b0;
        else          down <= 1'b1;

endmodule
