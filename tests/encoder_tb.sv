// Encoder vector testbench
`timescale 1ns / 1ps

module encoder_tb;

    localparam int PERIOD = 10;

    logic [20:0] vectors [0:8191];
    logic [7:0]  expected [0:8191];
    int          count;
    int          failures;
    int          unknown;
    logic        rst_n;
    logic        clk;
    logic [2:0]  coarse;
    logic [15:0] fine;
    wire  [7:0]  out_bits;

    encoder_cosim dut (
        .in_bits  ({rst_n, clk, coarse, fine}),
        .out_bits (out_bits)
    );

    initial begin
        if (!$value$plusargs("count=%d", count)) $fatal(1, "count missing");
        $readmemh("vectors.hex", vectors, 0, count - 1);
        $readmemh("expected.hex", expected, 0, count - 1);
        failures = 0;
        unknown  = 0;
        clk      = 1'b0;
        fine     = '0;
        coarse   = '0;

        // Check reset clears every output
        rst_n = 1'b0;
        #(PERIOD / 2);
        if ($isunknown(out_bits) || out_bits !== 8'd0) unknown = unknown + 1;
        #(PERIOD * 2);
        rst_n = 1'b1;
        #(PERIOD / 2);

        // Apply one vector after each rising edge, like the comparators
        for (int k = 0; k < count + 1; k++) begin
            clk = 1'b1;
            #1;
            if (k < count) {fine, coarse} = {vectors[k][15:0], vectors[k][18:16]};
            #(PERIOD / 2 - 1);
            clk = 1'b0;

            // Sample k - 1 shows after edge k, so check it before edge k + 1
            #(PERIOD / 2 - 1);
            if (k >= 1) begin
                if ($isunknown(out_bits)) unknown = unknown + 1;
                if (out_bits !== expected[k - 1]) begin
                    failures = failures + 1;
                    if (failures < 10)
                        $display("mismatch sample %0d: got %h expected %h", k - 1, out_bits, expected[k - 1]);
                end
            end
            #1;
        end

        $display("failures = %0d", failures);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
