// Encoder reset test
`timescale 1ns / 1ps

// Every input starts unknown. Reset falls while the clock and the comparator
// bits are still x, and the outputs are read with the clock unknown, then over
// three clock cycles with the bits still x. benches/encoder_bench.py parses the
// lines; an output bit counts once however many reads find it unknown.
module encoder_reset;

    localparam int PERIOD = 10;
    localparam int CYCLES = 3;

    logic        rst_n;
    logic        clk;
    logic [2:0]  coarse;
    logic [15:0] fine;
    wire         ovr;
    wire         unr;
    wire  [5:0]  code;
    logic [7:0]  unknown;

    encoder dut (
        .rst_n  (rst_n),
        .clk    (clk),
        .coarse (coarse),
        .fine   (fine),
        .ovr    (ovr),
        .unr    (unr),
        .code   (code)
    );

    // Mark each output bit that reads x or z
    task automatic read(input string label);
        logic [7:0] bits;
        bits = {ovr, unr, code};
        for (int b = 0; b < 8; b++) begin
            if ($isunknown(bits[b])) unknown[b] = 1'b1;
        end
        $display("reset check %s: code %b ovr %b unr %b", label, code, ovr, unr);
    endtask

    initial begin
        unknown = '0;

        // Pull reset low with every other input unknown
        #1 rst_n = 1'b0;
        #(PERIOD / 2 - 1);
        read("clock unknown");

        // Run the clock with the bits still unknown and reset held
        for (int k = 0; k < CYCLES; k++) begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2 - 1);
            read($sformatf("cycle %0d", k + 1));
            #1;
        end

        $display("reset unknown bits %0d of 8", $countones(unknown));
        $finish(0);
    end

endmodule
