// ============================================================================
// dco_sweep.sv : code counter of the DCO code sweep
// ============================================================================
`timescale 1ns/1ps

module dco_sweep #(
    parameter int CODES = 32,
    parameter int EDGES = 5
) (
    input  logic        start,
    input  logic        dco_clk,
    output logic [31:0] sel,
    output logic        done
);

    // ------------------------------------------------------------------------
    // Sweep order
    // ------------------------------------------------------------------------
    // Even codes up, odd codes down, then code 0 again as the closing window.
    function automatic logic [4:0] code_of(input int window);
        if (window < CODES / 2) return 5'(2 * window);
        if (window < CODES) return 5'(CODES - 1 - 2 * (window - CODES / 2));
        return 5'd0;
    endfunction

    int         log_file, window, edges;
    logic       active;
    logic [4:0] code;

    initial begin
        log_file = $fopen("dco_sweep.txt", "w");
        $fdisplay(log_file, "# time_ns window code edge");
        $fflush(log_file);
        window = 0;
        edges  = 0;
        code   = 0;
        sel    = 32'd1;
        active = 0;
        done   = 0;
    end

    // ------------------------------------------------------------------------
    // Count both edges
    // ------------------------------------------------------------------------
    // Five edges are two and a half periods, so the code changes alternately
    // at a falling and at a rising edge, and the two periods between like
    // edges that follow each change see one code only. The first window
    // begins at the first falling edge after start. The log holds the time
    // at which the counter saw each edge, before the co-simulation's delay.
    always @(posedge dco_clk or negedge dco_clk) begin
        if (!active) begin
            if (start === 1'b1 && dco_clk === 1'b0) begin
                active = 1;
                $fdisplay(log_file, "%0.3f %0d %0d falling", $realtime, window, code);
                $fflush(log_file);
            end
        end else if (!done) begin
            edges = edges + 1;
            if (edges == EDGES) begin
                edges = 0;
                window = window + 1;
                if (window > CODES) begin
                    done = 1;
                    $fdisplay(log_file, "%0.3f %0d done %0s", $realtime, window, dco_clk ? "rising" : "falling");
                end else begin
                    code = code_of(window);
                    sel  = 32'd1 << code;
                    $fdisplay(log_file, "%0.3f %0d %0d %0s", $realtime, window, code, dco_clk ? "rising" : "falling");
                end
                $fflush(log_file);
            end
        end
    end

endmodule
