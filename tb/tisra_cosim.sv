// ============================================================================
// tisra_cosim.sv : logic plus bench sequencer for the co-simulated benches
// ============================================================================
`timescale 1ns/1ps

// The monitor only decides when a transient may stop and when the replica
// is stepped, 24 periods after the code last left a 1 LSB band.  Every figure is taken from the pins by the measurement code.
module tisra_cosim #(
    parameter int SETTLE_PERIODS = 24,
    parameter int MAX_PERIODS    = 144,
    parameter int STEP_PERIODS   = 6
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
    output logic        locked,
    output logic        rep_step,
    output logic        done
);

    tisra_logic logic_top (.*);

    int         periods, quiet, stepped;
    logic [4:0] last_code;
    logic       started;

    initial begin
        periods  = 0;
        quiet    = 0;
        stepped  = 0;
        started  = 0;
        rep_step = 0;
        done     = 0;
    end

    // counting starts at the first reference edge with PD and reset low
    always @(posedge ref_clk) begin
        if (!started) begin
            started   = rst_n && !pd;
            last_code = code;
        end else begin
            periods = periods + 1;
            // the code counts as still once it stays within 1 LSB
            if (!logic_top.sequencer.track || code > last_code + 1 || code + 1 < last_code) begin
                quiet     = 0;
                last_code = code;
            end else begin
                quiet = quiet + 1;
            end
            if (!rep_step && (quiet >= SETTLE_PERIODS || periods >= MAX_PERIODS)) rep_step = 1;
            else if (rep_step && stepped < STEP_PERIODS) stepped = stepped + 1;
            if (stepped == STEP_PERIODS) done = 1;
        end
    end

endmodule
