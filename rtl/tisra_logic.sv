// ============================================================================
// tisra_logic.sv : calibration logic top
// ============================================================================
`timescale 1ns/1ps

module tisra_logic #(
    parameter int OFFSET = 34
) (
    input  logic        ref_clk,
    input  logic        sample_clk,
    input  logic        dco_clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        acc_load,
    input  logic [9:0]  acc_in,
    output logic [31:0] dco_sel,
    output logic [31:0] filter_sel,
    output logic        dco_en,
    output logic        ana_en,
    output logic [4:0]  code,
    output logic [9:0]  acc,
    output logic        locked
);

    logic              up, down, pfd_run, track, acquire, settle;
    logic [2:0]        ref_sync, dco_sync;
    logic [1:0]        up_sync, down_sync, pd_sync, load_sync;
    logic              tick, dco_edge, load, preset, filter_clipped;
    logic [9:0]        preset_value;
    logic signed [6:0] error;
    logic [4:0]        dco_code;

    // ------------------------------------------------------------------------
    // Synchronisers into the SAMPLE_CLK domain
    // ------------------------------------------------------------------------
    always_ff @(posedge sample_clk or negedge rst_n)
        if (!rst_n) begin
            ref_sync  <= '0;
            dco_sync  <= '0;
            up_sync   <= '0;
            down_sync <= '0;
            pd_sync   <= 2'b11;
            load_sync <= '0;
        end else begin
            ref_sync  <= {ref_sync[1:0], ref_clk};
            dco_sync  <= {dco_sync[1:0], dco_clk};
            up_sync   <= {up_sync[0], up};
            down_sync <= {down_sync[0], down};
            pd_sync   <= {pd_sync[0], pd};
            load_sync <= {load_sync[0], acc_load};
        end

    assign tick     = ref_sync[1] & ~ref_sync[2];
    assign dco_edge = dco_sync[1] & ~dco_sync[2];
    assign load     = load_sync[1] & pd_sync[1];

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------
    tisra_pfd pfd (
        .ref_clk (ref_clk),
        .dco_clk (dco_clk),
        .run     (pfd_run),
        .up      (up),
        .down    (down)
    );

    tisra_loop_filter #(.OFFSET(OFFSET)) loop_filter (
        .clk         (sample_clk),
        .rst_n       (rst_n),
        .up          (up_sync[1]),
        .down        (down_sync[1]),
        .tick        (tick),
        .track       (track),
        .acquire     (acquire),
        .settle      (settle),
        .load        (load | preset),
        .load_value  (preset ? preset_value : acc_in),
        .error       (error),
        .acc         (acc),
        .dco_code    (dco_code),
        .filter_code (code),
        .filter_clipped(filter_clipped)
    );

    tisra_sequencer sequencer (
        .clk         (sample_clk),
        .rst_n       (rst_n),
        .ref_clk     (ref_clk),
        .dco_clk     (dco_clk),
        .pd          (pd_sync[1]),
        .load        (load),
        .tick        (tick),
        .dco_edge    (dco_edge),
        .error       (error),
        .acc         (acc),
        .filter_code (code),
        .filter_clipped(filter_clipped),
        .ana_en      (ana_en),
        .dco_en      (dco_en),
        .pfd_run     (pfd_run),
        .track       (track),
        .acquire     (acquire),
        .settle      (settle),
        .locked      (locked),
        .preset      (preset),
        .preset_value(preset_value)
    );

    tisra_decoder decoder (
        .dco_code    (dco_code),
        .filter_code (code),
        .dco_sel     (dco_sel),
        .filter_sel  (filter_sel)
    );

endmodule
