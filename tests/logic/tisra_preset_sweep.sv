// ============================================================================
// tisra_preset_sweep.sv : cold-start preset at every warm-up count
// ============================================================================
`timescale 1ns/1ps

module tisra_preset_sweep;

    logic        low = 0;
    logic [9:0]  acc_in = '0;
    logic [31:0] dco_sel, filter_sel;
    logic        dco_en, ana_en, locked;
    logic [4:0]  code;
    logic [9:0]  acc;

    tisra_logic logic_top (
        .ref_clk(low), .sample_clk(low), .dco_clk(low), .rst_n(low), .pd(low), .acc_load(low), .acc_in(acc_in),
        .dco_sel(dco_sel), .filter_sel(filter_sel), .dco_en(dco_en), .ana_en(ana_en), .code(code), .acc(acc),
        .locked(locked)
    );

    // one line a count: the sum of the two warm-up periods and the preset A
    initial begin
        for (int sum = 0; sum < 256; sum++)
            $display("%0d %0d", sum, logic_top.sequencer.preset_of(8'(sum)));
        $finish;
    end

endmodule
