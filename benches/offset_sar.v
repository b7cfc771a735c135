// Bench successive approximation of one transition
`timescale 1ns/1ps
module offset_sar (
    input  wire        clk,
    input  wire        clk_late,  // only wakes the co-simulation
    input  wire        decision,
    output reg         ok,
    output reg         done,
    output reg  [11:0] level
);
    // level 0 is the bracket's low end, 2048 its high end (16 LSB above)
    reg  [7:0] result;
    reg  [7:0] trial;
    reg  [3:0] step;
    reg        sampled;

    // Start on the first trial, the bracket's middle
    initial begin
        ok = 1'b0;
        done = 1'b0;
        level = 12'd1024;
        result = 8'd0;
        step = 4'd0;
        sampled = 1'b0;
    end

    // Arm on a clean rising edge; the bridge passes 1 -> x -> 0, two edges in Verilog
    always @(posedge clk)
        if (clk === 1'b1)
            sampled <= 1'b1;

    // Read the decision of the last rising edge, set the next level
    // The comparator reads 0 above its falling transition, so a 0 clears the trial bit.
    // A result at either end of the bracket cannot tell a transition at that end from
    // one beyond it, or from a comparator that never flips, so it gives no figure.
    always @(negedge clk) begin
        if (clk === 1'b0 && sampled && !done) begin
            trial = result | (8'd128 >> step);
            if (decision === 1'b0)
                trial = trial & ~(8'd128 >> step);
            if (step == 4'd7) begin
                level <= {1'b0, trial, 3'd4};
                ok <= (trial != 8'd0) && (trial != 8'd255);
                done <= 1'b1;
            end else begin
                level <= {1'b0, trial | (8'd64 >> step), 3'd0};
            end
            result <= trial;
            step <= step + 4'd1;
            sampled <= 1'b0;
        end
    end
endmodule
