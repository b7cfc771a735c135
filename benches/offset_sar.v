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
    reg        decision_low;
    reg  [9:0] result;
    reg  [9:0] trial;
    reg  [3:0] step;
    reg        sampled;

    initial begin
        ok = 1'b0;
        done = 1'b0;
        level = 12'd0;
        result = 10'd0;
        step = 4'd0;
        decision_low = 1'b0;
        sampled = 1'b0;
    end

    // Arm on a clean rising edge; the bridge passes 1 -> x -> 0, two edges in Verilog
    always @(posedge clk)
        if (clk === 1'b1)
            sampled <= 1'b1;

    // Read the decision of the last rising edge, set the next level
    always @(negedge clk) begin
        if (clk === 1'b0 && sampled && !done) begin
            case (step)
                4'd0: begin
                    decision_low <= decision;
                    level <= 12'd2048;
                end
                4'd1: begin
                    ok <= (decision != decision_low);
                    result <= 10'd512;
                    level <= 12'd1024;
                end
                default: begin
                    // Clear the trial bit where the input lies above the transition
                    trial = result;
                    if (decision != decision_low)
                        trial[11 - step] = 1'b0;
                    if (step == 4'd11) begin
                        level <= {1'b0, trial, 1'b1};
                        done <= 1'b1;
                    end else begin
                        trial[10 - step] = 1'b1;
                        level <= {1'b0, trial, 1'b0};
                    end
                    result <= trial;
                end
            endcase
            step <= step + 4'd1;
            sampled <= 1'b0;
        end
    end
endmodule
