// ============================================================================
// tisra_stand_in.sv : logic and bench monitor around a stand-in DCO
// ============================================================================
`timescale 1ns/1ps

module tisra_stand_in #(
    parameter real PERIOD_16 = 500.0,    // DCO period at code 16, ns
    parameter real GAIN      = 1.0179,   // period ratio per code
    parameter int  OFFSET    = 0,
    parameter real DIES_AT   = 0.0,      // ns, 0 for a DCO that never stops
    parameter int  RAIL      = 16,       // the monitor's rail periods
    parameter int  LIMIT     = 200       // reference periods before giving up
);

    logic        ref_clk = 0, sample_clk = 0, dco_clk = 0, rst_n = 0, pd = 0, acc_load = 0;
    logic [9:0]  acc_in = '0;
    logic [31:0] dco_sel, filter_sel;
    logic        dco_en, ana_en, locked, rep_step, done;
    logic [4:0]  code;
    logic [9:0]  acc;

    tisra_cosim cosim (.*);
    defparam cosim.logic_top.OFFSET = OFFSET;
    defparam cosim.RAIL_PERIODS     = RAIL;

    // ------------------------------------------------------------------------
    // Clocks and reset
    // ------------------------------------------------------------------------
    always #250 ref_clk = ~ref_clk;

    initial begin
        #3.9;
        forever #7.8125 sample_clk = ~sample_clk;
    end

    initial begin
        #200 rst_n = 1;
    end

    // ------------------------------------------------------------------------
    // Stand-in DCO
    // ------------------------------------------------------------------------
    // The period follows the DCO code geometrically, and the clock halts low
    // while DCO_EN is low, as the relaxation DCO halts at the start of a
    // rising half.
    function automatic real period_of(input logic [4:0] dco_code);
        return PERIOD_16 * GAIN ** ($itor(dco_code) - 16.0);
    endfunction

    initial forever begin
        wait (ana_en && dco_en && !(DIES_AT > 0.0 && $realtime > DIES_AT));
        #(period_of(cosim.logic_top.dco_code) / 2) dco_clk = 1;
        #(period_of(cosim.logic_top.dco_code) / 2) dco_clk = 0;
    end

    // ------------------------------------------------------------------------
    // End
    // ------------------------------------------------------------------------
    initial begin
        fork
            @(posedge done);
            repeat (LIMIT) @(posedge ref_clk);
        join_any
        if (!done) $display("stand-in: no end within %0d reference periods", LIMIT);
        $finish;
    end

endmodule
