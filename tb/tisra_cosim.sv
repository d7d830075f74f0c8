// ============================================================================
// tisra_cosim.sv : logic with bench monitor for co-simulated benches
// ============================================================================
`timescale 1ns/1ps

module tisra_cosim #(
    parameter int MAX_PERIODS  = 144,
    parameter int STEP_PERIODS = 6,
    parameter int RAIL_PERIODS = 16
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
    //
    // A run that cannot lock is stepped early for the record, with its reason
    // in monitor_stop.txt, so that it gives no figure: a DCO or filter code
    // held on a rail for RAIL_PERIODS periods after acquisition, by
    // saturation or by the anti-windup that keeps A itself off its rail, or
    // two periods in a row with no DCO_CLK edge once the loop has run for two
    // periods. A single empty period is normal at lock, where the DCO edge
    // lies within a few ns of the reference edge and one period can count
    // none and the next two.
    int    log_file, stop_file, periods, stepped, run_periods, rail_periods, silent_periods;
    logic  started, railed;
    string stop_reason;

    initial begin
        log_file = $fopen("monitor.txt", "w");
        $fdisplay(log_file, "# period time_ns sample_edges dco_edges code acc error locked step");
        $fflush(log_file);
        periods        = 0;
        stepped        = 0;
        run_periods    = 0;
        rail_periods   = 0;
        silent_periods = 0;
        stop_reason    = "";
        started        = 0;
        rep_step       = 0;
        done           = 0;
    end

    always @(posedge ref_clk) begin
        if (started) begin
            periods = periods + 1;
            $fdisplay(log_file, "%0d %0.3f %0d %0d %0d %0d %0d %0d %0d", periods, $realtime, sample_edges,
                      dco_edges, code, acc, last_error, locked, rep_step);
            $fflush(log_file);
            run_periods    = logic_top.track ? run_periods + 1 : 0;
            railed         = logic_top.track && !logic_top.acquire
                             && (logic_top.dco_code == 5'd0 || logic_top.dco_code == 5'd31 || code == 5'd0 || code == 5'd31);
            rail_periods   = railed ? rail_periods + 1 : 0;
            silent_periods = run_periods > 2 && dco_edges == 0 ? silent_periods + 1 : 0;
            if (!rep_step && rail_periods >= RAIL_PERIODS)
                stop_reason = $sformatf("code on a rail for %0d periods at period %0d", rail_periods, periods);
            else if (!rep_step && silent_periods >= 2)
                stop_reason = $sformatf("no DCO_CLK edge in periods %0d and %0d", periods - 1, periods);
            if (stop_reason != "" && !rep_step) begin
                stop_file = $fopen("monitor_stop.txt", "w");
                $fdisplay(stop_file, "%s", stop_reason);
                $fclose(stop_file);
            end

            if (rep_step) stepped = stepped + 1;
            else if (locked || periods >= MAX_PERIODS || stop_reason != "") rep_step = 1;
            if (stepped == STEP_PERIODS) done = 1;
        end else begin
            started = rst_n && !pd;
        end
        sample_edges = 0;
        dco_edges    = 0;
    end

endmodule
