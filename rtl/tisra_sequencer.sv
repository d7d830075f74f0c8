// ============================================================================
// tisra_sequencer.sv : warm-up, halt, release, power-down and lock flag
// ============================================================================
`timescale 1ns/1ps

module tisra_sequencer (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              ref_clk,
    input  logic              dco_clk,
    input  logic              pd,         // synchronised
    input  logic              load,       // accumulator restore
    input  logic              tick,
    input  logic              dco_edge,   // synchronised DCO_CLK rising edge
    input  logic signed [6:0] error,
    input  logic [9:0]        acc,
    input  logic [4:0]        filter_code,
    input  logic              filter_clipped,
    output logic              ana_en,
    output logic              dco_en,
    output logic              pfd_run,
    output logic              track,
    output logic              acquire,
    output logic              settle,
    output logic              locked,
    output logic              preset,     // cold-start accumulator preset
    output logic [9:0]        preset_value
);

    localparam int WARM_PERIODS    = 4;
    localparam int WARM_EDGES      = 4;
    localparam int HALT_PERIODS    = 2;
    localparam int LOCK_PERIODS    = 16;
    localparam int ACQUIRE_PERIODS = 8;
    localparam int SETTLE_PERIODS  = 16;

    typedef enum logic [1:0] {OFF, WARM, HALT, RUN} state_t;

    state_t     state;
    logic [2:0] periods;
    logic [2:0] edges;
    logic       release_request, run_request, pd_n, warm_done;

    assign warm_done = tick && periods >= WARM_PERIODS - 1 && edges >= WARM_EDGES;

    // ------------------------------------------------------------------------
    // Control clock
    // ------------------------------------------------------------------------
    // While the loop runs, the state machine, the gear counter and the lock
    // window change only at a tick, so their flip-flops take one SAMPLE_CLK
    // edge a reference period instead of 32.
    logic control_clk;

    tisra_clock_gate control_gate (.clk(clk), .enable(pd || state != RUN || tick), .gated_clk(control_clk));

    // ------------------------------------------------------------------------
    // State machine in the sampling clock domain
    // ------------------------------------------------------------------------
    // Warm-up ends only once the DCO has been seen running, so a late IBIAS
    // or threshold keeps the retained accumulator untouched.
    always_ff @(posedge control_clk or negedge rst_n)
        if (!rst_n) begin
            state   <= OFF;
            periods <= '0;
            edges   <= '0;
        end else if (pd) begin
            state   <= OFF;
            periods <= '0;
            edges   <= '0;
        end else begin
            case (state)
                OFF: state <= WARM;
                WARM: begin
                    if (tick && periods < 7) periods <= periods + 3'd1;
                    if (dco_edge && edges < 7) edges <= edges + 3'd1;
                    if (warm_done) begin
                        state   <= HALT;
                        periods <= '0;
                    end
                end
                HALT:
                    if (tick) begin
                        periods <= periods + 3'd1;
                        if (periods == HALT_PERIODS - 1) state <= RUN;
                    end
                RUN: ;
            endcase
        end

    // ------------------------------------------------------------------------
    // Frequency preset from the warm-up periods
    // ------------------------------------------------------------------------
    // A cold start measures the last two DCO periods of warm-up at code 16 in
    // sampling cycles (64 at lock) and moves A by ln(64/sum)/ln(1.0179) codes
    // before the first release, so that the loop acquires from within about
    // one code of its lock point at every corner.
    logic [6:0] span, period_last, period_before;
    logic [7:0] warm_sum;
    logic       warm_clk;

    // clocked only during warm-up, to keep the locked current down
    tisra_clock_gate warm_gate (.clk(clk), .enable(state == WARM), .gated_clk(warm_clk));

    always_ff @(posedge warm_clk or negedge rst_n)
        if (!rst_n) begin
            span          <= '0;
            period_last   <= '0;
            period_before <= '0;
        end else if (dco_edge) begin
            span          <= 7'd1;
            period_before <= period_last;
            period_last   <= span;
        end else if (span != 7'd127) begin
            span <= span + 7'd1;
        end

    assign warm_sum = {1'b0, period_last} + {1'b0, period_before};

    // ln(64/sum)/ln(1.0179) in 1/32 code, to second order in d = 64 - sum:
    // 28.2 d + 0.22 d^2, within 0.6 code for sums of 44 to 84. The parabola
    // turns back up below d = -56, so d is clipped to -32 to 31 first, where
    // the preset already lies beyond both rails and is monotonic. Every term
    // is 14 bits wide, so that no simulator or synthesis tool sizes d * d to d.
    function automatic logic [9:0] preset_of(input logic [7:0] sum);
        logic signed [13:0] d, value;
        d     = 14'sd64 - $signed({6'd0, sum});
        d     = d < -14'sd32 ? -14'sd32 : d > 14'sd31 ? 14'sd31 : d;
        value = 14'sd512 + 14'sd28 * d + (d >>> 2) + ((d * d) >>> 2);
        return value < 0 ? 10'd0 : value > 1023 ? 10'd1023 : value[9:0];
    endfunction

    assign preset_value = preset_of(warm_sum);

    assign ana_en          = state != OFF;
    assign release_request = state == WARM || state == RUN;
    assign run_request     = state == RUN;
    assign track           = state == RUN;

    // ------------------------------------------------------------------------
    // Acquisition gear
    // ------------------------------------------------------------------------
    // Only a cold start acquires with the largest integral gain. A wake-up
    // from power-down, or from a restored A, starts near its lock point.
    // Every start then settles with a middle gain before tracking. PD reads
    // high during reset, so only a PD that ends a tracking run, or a restore,
    // clears the cold flag.
    logic       cold;
    logic [4:0] run_periods;

    always_ff @(posedge control_clk or negedge rst_n)
        if (!rst_n) begin
            cold        <= 1'b1;
            run_periods <= '0;
        end else if (pd) begin
            if (state == RUN || load) cold <= 1'b0;
            run_periods <= '0;
        end else if (state == RUN && tick && run_periods < SETTLE_PERIODS) begin
            run_periods <= run_periods + 5'd1;
        end

    assign preset  = cold && state == WARM && warm_done;
    assign acquire = cold && state == RUN && run_periods < ACQUIRE_PERIODS;
    assign settle  = state == RUN && run_periods < SETTLE_PERIODS;

    // ------------------------------------------------------------------------
    // DCO enable and PFD release on reference edges
    // ------------------------------------------------------------------------
    // Both rise on REF_CLK itself so that the first comparison is one whole
    // DCO period against one reference period. DCO_EN falls only at a falling
    // DCO_CLK edge, the start of a falling half, because the DCO halts as soon
    // as DIR is high with DCO_EN low: a DCO_EN that fell inside a rising half
    // froze P part way up its ramp, and the first period after the release
    // came out short by up to 200 ns. PD clears both at once.
    logic enable_request, enable_hold;

    assign pd_n   = rst_n & ~pd;
    assign dco_en = enable_request | enable_hold;

    always_ff @(posedge ref_clk or negedge pd_n)
        if (!pd_n) begin
            enable_request <= 1'b0;
            pfd_run        <= 1'b0;
        end else begin
            enable_request <= release_request;
            pfd_run        <= run_request;
        end

    always_ff @(negedge dco_clk or negedge pd_n)
        if (!pd_n) enable_hold <= 1'b0;
        else       enable_hold <= enable_request;

    // ------------------------------------------------------------------------
    // Lock flag
    // ------------------------------------------------------------------------
    // Set after LOCK_PERIODS periods in a row with the filter code within 1 LSB,
    // |e| at most 2, A off both rails, A + OFFSET inside the filter code's range
    // and A within 7/32 LSB of its value at the start of the window. Any period
    // that fails starts a new window there.
    logic [4:0] window;
    logic [4:0] window_code;
    logic [9:0] window_acc;
    logic       steady, code_near, acc_still;

    assign code_near = {1'b0, filter_code} <= {1'b0, window_code} + 6'd1 && {1'b0, filter_code} + 6'd1 >= {1'b0, window_code};
    assign acc_still = {1'b0, acc} <= {1'b0, window_acc} + 11'd7 && {1'b0, acc} + 11'd7 >= {1'b0, window_acc};
    assign steady    = error <= 2 && error >= -2 && acc != 10'd0 && acc != 10'd1023 && !filter_clipped && code_near
                       && acc_still;

    always_ff @(posedge control_clk or negedge rst_n)
        if (!rst_n) begin
            window      <= '0;
            window_code <= '0;
            window_acc  <= '0;
            locked      <= 1'b0;
        end else if (pd || state != RUN) begin
            window      <= '0;
            window_code <= filter_code;
            window_acc  <= acc;
            locked      <= 1'b0;
        end else if (tick && !locked) begin
            if (!steady) begin
                window      <= '0;
                window_code <= filter_code;
                window_acc  <= acc;
            end else begin
                window <= window + 5'd1;
            end
            if (steady && window == LOCK_PERIODS - 1) locked <= 1'b1;
        end

endmodule
