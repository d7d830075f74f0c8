// ============================================================================
// tisra_cosim.sv : logic with bench monitor for co-simulated benches
// ============================================================================
`timescale 1ns/1ps

module tisra_cosim #(
    parameter int MAX_PERIODS  = 144,
    parameter int STEP_PERIODS = 6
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

    // ------------------------------------------------------------------------
    // Edges the logic saw, counted per reference period
    // ------------------------------------------------------------------------
    // The counts come from the logic's own inputs, after the co-simulation
    // bridges, because d_cosim can deliver an edge late or drop a short level
    // when ngspice rejects a step that Icarus has already taken.
    int sample_edges, dco_edges;
    int last_error;

    initial begin
        sample_edges = 0;
        dco_edges    = 0;
        last_error   = 0;
    end

    always @(posedge sample_clk) begin
        sample_edges = sample_edges + 1;
        if (logic_top.tick && logic_top.track) last_error = logic_top.error;
    end

    always @(posedge dco_clk) dco_edges = dco_edges + 1;

    // ------------------------------------------------------------------------
    // Period log and stop rule
    // ------------------------------------------------------------------------
    // One line a reference period from the release of RST_N, or of PD after a
    // restore. The replica is stepped at the first reference edge after
    // LOCKED rises, or after MAX_PERIODS for the record, and the run ends
    // STEP_PERIODS later.
    int   log_file, periods, stepped;
    logic started;

    initial begin
        log_file = $fopen("monitor.txt", "w");
        $fdisplay(log_file, "# period time_ns sample_edges dco_edges code acc error locked step");
        $fflush(log_file);
        periods  = 0;
        stepped  = 0;
        started  = 0;
        rep_step = 0;
        done     = 0;
    end

    always @(posedge ref_clk) begin
        if (started) begin
            periods = periods + 1;
            $fdisplay(log_file, "%0d %0.3f %0d %0d %0d %0d %0d %0d %0d", periods, $realtime, sample_edges,
                      dco_edges, code, acc, last_error, locked, rep_step);
            $fflush(log_file);
            if (rep_step) stepped = stepped + 1;
            else if (locked || periods >= MAX_PERIODS) rep_step = 1;
            if (stepped == STEP_PERIODS) done = 1;
        end else begin
            started = rst_n && !pd;
        end
        sample_edges = 0;
        dco_edges    = 0;
    end

endmodule
