// ============================================================================
// tisra_loop_filter.sv : PI loop filter with sigma-delta and code offset
// ============================================================================
`timescale 1ns/1ps

module tisra_loop_filter #(
    parameter int OFFSET = 34            // filter code offset in 1/32 LSB
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              up,         // synchronised PFD pulses
    input  logic              down,
    input  logic              tick,       // one cycle after each reference edge
    input  logic              track,      // loop closed
    input  logic              acquire,    // largest integral gain
    input  logic              settle,     // middle integral gain
    input  logic              load,       // accumulator restore
    input  logic [9:0]        load_value,
    output logic signed [6:0] error,
    output logic [9:0]        acc,
    output logic [4:0]        dco_code,
    output logic [4:0]        filter_code,
    output logic              filter_clipped  // A + OFFSET beyond the filter code's range
);

    // ------------------------------------------------------------------------
    // Pulse counters, clocked only while a pulse is present
    // ------------------------------------------------------------------------
    logic       count_clk;
    logic [5:0] up_count, down_count;

    tisra_clock_gate count_gate (.clk(clk), .enable(up | down | tick), .gated_clk(count_clk));

    always_ff @(posedge count_clk or negedge rst_n)
        if (!rst_n) begin
            up_count   <= '0;
            down_count <= '0;
        end else if (tick) begin
            up_count   <= {5'd0, up};
            down_count <= {5'd0, down};
        end else begin
            up_count   <= up_count + {5'd0, up};
            down_count <= down_count + {5'd0, down};
        end

    // Dwn means the DCO leads, so e > 0 asks for more resistance
    assign error = $signed({1'b0, down_count}) - $signed({1'b0, up_count});

    // ------------------------------------------------------------------------
    // PI gains, A in 1/32 code
    // ------------------------------------------------------------------------
    // Kp is 1 code per count. A cold start acquires with Ki = 1/4 code per
    // count for 8 periods, every start settles with Ki = 1/16 up to its 16th
    // period, and the loop then tracks with Ki = 1/32. A tracking Kp of 1/2 code moved
    // the phase by less than the PFD's 15.6 ns dead zone, so e sat at one
    // count for up to 14 periods and A swung by 0.9 LSB. With Kp = 1 and
    // Ki = 1/32 A stays within 1/4 LSB at tt.
    logic               update, filter_clk;
    logic signed [11:0] acc_sum, dco_value;
    logic [9:0]         acc_next;
    logic [5:0]         sigma_sum;
    logic [4:0]         sigma;
    logic signed [7:0]  dco_sum;

    assign update = tick & track;

    tisra_clock_gate filter_gate (.clk(clk), .enable(update | load), .gated_clk(filter_clk));

    // A holds while A + Kp e already drives the DCO code past a rail in the
    // direction of e. Without this the integral wound up while the code sat on
    // its rail: at slow a 30 % frequency error at release drove A from 16 to
    // 0 in five periods, and the loop took over 50 periods to climb back.
    logic signed [12:0] reach;
    logic               wound;

    assign reach    = $signed({3'b000, acc}) + 13'(32 * error);
    assign wound    = (reach < 0 && error < 0) || (reach > 1023 && error > 0);
    assign acc_sum  = $signed({2'b00, acc}) + (wound ? 12'd0 : acquire ? 12'(8 * error) : settle ? 12'(2 * error) : 12'(error));
    assign acc_next = acc_sum < 0 ? 10'd0 : acc_sum > 1023 ? 10'd1023 : acc_sum[9:0];

    // ------------------------------------------------------------------------
    // DCO code: A + Kp e through a first-order sigma-delta
    // ------------------------------------------------------------------------
    assign dco_value = $signed({2'b00, acc_next}) + 12'(32 * error);
    assign sigma_sum = {1'b0, sigma} + {1'b0, dco_value[4:0]};
    assign dco_sum   = 8'(dco_value >>> 5) + $signed({7'd0, sigma_sum[5]});

    // ------------------------------------------------------------------------
    // Filter code: round(A + OFFSET) with hysteresis, saturated
    // ------------------------------------------------------------------------
    // Once locked, A wanders by up to about 0.3 LSB in the PFD's dead zone, so a
    // plain rounding toggles the filters between two codes. The code therefore
    // moves only when A + OFFSET leaves its present code by more than HOLD.
    localparam int HOLD = 20;            // 0.625 LSB in 1/32 LSB

    function automatic logic [4:0] rounded(input logic [9:0] value);
        logic signed [12:0] sum;
        sum = $signed({3'b000, value}) + 13'(OFFSET) + 13'sd16;
        return sum < 0 ? 5'd0 : sum >= 13'sd1024 ? 5'd31 : sum[9:5];
    endfunction

    function automatic logic [4:0] held(input logic [9:0] value, input logic [4:0] present);
        logic signed [12:0] distance;
        distance = $signed({3'b000, value}) + 13'(OFFSET) - $signed({3'b000, present, 5'd0});
        return distance > 13'(HOLD) || distance < -13'(HOLD) ? rounded(value) : present;
    endfunction

    // The chip's filters would be told that they are calibrated while the code
    // sits on a rail with the pole off, so the lock flag watches this.
    logic signed [12:0] filter_target;

    assign filter_target  = $signed({3'b000, acc}) + 13'(OFFSET);
    assign filter_clipped = filter_target < -13'sd16 || filter_target >= 13'sd1008;

    always_ff @(posedge filter_clk or negedge rst_n)
        if (!rst_n) begin
            acc         <= 10'd512;
            sigma       <= '0;
            dco_code    <= 5'd16;
            filter_code <= rounded(10'd512);
        end else if (load) begin
            acc         <= load_value;
            sigma       <= '0;
            dco_code    <= load_value[9:5];
            filter_code <= rounded(load_value);
        end else begin
            acc         <= acc_next;
            sigma       <= sigma_sum[4:0];
            dco_code    <= dco_sum < 0 ? 5'd0 : dco_sum > 31 ? 5'd31 : dco_sum[4:0];
            filter_code <= held(acc_next, filter_code);
        end

endmodule
