// ============================================================================
// tisra_decoder.sv : one-hot tap selects for both arrays
// ============================================================================
`timescale 1ns/1ps

module tisra_decoder (
    input  logic [4:0]  dco_code,
    input  logic [4:0]  filter_code,
    output logic [31:0] dco_sel,
    output logic [31:0] filter_sel
);

    assign dco_sel    = 32'd1 << dco_code;
    assign filter_sel = 32'd1 << filter_code;

endmodule
