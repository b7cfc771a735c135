// Fine and coarse encoder
`timescale 1ns / 1ps

module encoder (
    input  logic        rst_n,
    input  logic        clk,
    input  logic [2:0]  coarse,
    input  logic [15:0] fine,
    output logic        ovr,
    output logic        unr,
    output logic [5:0]  code
);

    logic [15:0] fine_q;
    logic [2:0]  coarse_q;
    logic [15:0] lower;
    logic [15:0] upper;
    logic [15:0] fixed;
    logic [4:0]  count;
    logic        parity;
    logic [3:0]  rising;
    logic [3:0]  falling;
    logic        clamped;
    logic [3:0]  position;
    logic        half;
    logic [1:0]  coarse_count;
    logic        mismatch;
    logic        under;
    logic        over;
    logic [1:0]  segment;

    // Register the comparators on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_q   <= '0;
            coarse_q <= '0;
        end else begin
            fine_q   <= fine;
            coarse_q <= coarse;
        end
    end

    // Remove bubbles by a majority around the ring
    // S_16 is S_0 inverted, so the ring closes through ~fine[15] and ~fine[0].
    assign lower = {fine_q[14:0], ~fine_q[15]};
    assign upper = {~fine_q[0], fine_q[15:1]};
    assign fixed = (lower & fine_q) | (lower & upper) | (fine_q & upper);

    // Count ones
    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] total;
        total = '0;
        for (int s = 0; s < 16; s++) begin
            total = total + {4'd0, bits[s]};
        end
        return total;
    endfunction

    assign count = ones(fixed);

    // Find the position within the segment
    // A clean ring never gives count 16 with odd parity or count 0 with even
    // parity. Both are clamped to position 0.
    assign parity   = ~fixed[0];
    assign rising   = 4'(count) - 4'd1;
    assign falling  = 4'd15 - 4'(count);
    assign clamped  = parity ? (count == 5'd16) : (count == 5'd0);
    assign position = clamped ? 4'd0 : (parity ? falling : rising);
    assign half     = position[3];

    // Count coarse ones, so a coarse bubble does no harm
    assign coarse_count = {1'b0, coarse_q[0]} + {1'b0, coarse_q[1]} + {1'b0, coarse_q[2]};

    // Pick the segment whose parity is the fine parity
    assign mismatch = coarse_count[0] ^ parity;
    assign under    = mismatch & half & (coarse_count == 2'd0);
    assign over     = mismatch & ~half & (coarse_count == 2'd3);
    assign segment  = !mismatch ? coarse_count
                    : half      ? coarse_count - 2'd1
                    :             coarse_count + 2'd1;

    // Register the code on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            ovr  <= 1'b0;
            unr  <= 1'b0;
        end else if (under) begin
            code <= 6'd0;
            ovr  <= 1'b0;
            unr  <= 1'b1;
        end else if (over) begin
            code <= 6'd63;
            ovr  <= 1'b1;
            unr  <= 1'b0;
        end else begin
            code <= {segment, position};
            ovr  <= 1'b0;
            unr  <= 1'b0;
        end
    end

endmodule
