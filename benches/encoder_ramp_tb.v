// Encoder ramp testbench
// Drives the encoder with the comparator bits of the conversion ramp, one word for
// each rising clock edge, and writes the code after each edge and a VCD of the
// conversion bench's power window. benches/encoder_flow.py writes the words.
`timescale 1ns / 1ps

module encoder_ramp_tb;
    // Edges of the conversion deck: rising at 5 + 10 k ns, reset released at 12 ns
    localparam real PERIOD = 10.0;
    localparam real FIRST_RISE = 5.0;
    localparam real RESET_END = 12.0;
    localparam EDGES = 131;

    // Comparator decision delay after each rising edge
    // The comparator bench's slowest decision at ss_hot came 0.87 ns after the clock.
    localparam real DECISION = 1.0;

    // Power window of the conversion bench, 20 ns to 1300 ns
    localparam real WINDOW_START = 20.0;
    localparam real WINDOW_END = 1300.0;

    reg         rst_n;
    reg         clk;
    reg  [2:0]  coarse;
    reg  [15:0] fine;
    wire        ovr;
    wire        unr;
    wire [5:0]  code;

    reg  [18:0] words [0:EDGES - 1];
    reg  [1023:0] words_file;
    reg  [1023:0] codes_file;
    reg  [1023:0] vcd_file;
    integer codes;
    integer edge_index;

    encoder dut (
        .rst_n(rst_n), .clk(clk), .coarse(coarse), .fine(fine),
        .ovr(ovr), .unr(unr), .code(code)
    );

    // Read the files named on the command line
    initial begin
        if (!$value$plusargs("words=%s", words_file) || !$value$plusargs("codes=%s", codes_file)
                || !$value$plusargs("vcd=%s", vcd_file)) begin
            $display("encoder_ramp_tb: give +words=, +codes= and +vcd=");
            $finish_and_return(1);
        end
        $readmemb(words_file, words);
        codes = $fopen(codes_file, "w");
    end

    // Hold reset, then release it as the deck does
    initial begin
        rst_n = 1'b0;
        clk = 1'b0;
        {coarse, fine} = 19'd0;
        #(RESET_END) rst_n = 1'b1;
    end

    // Clock with 50% duty
    initial begin
        #(FIRST_RISE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Apply each edge's word after the decision delay; write the code just before each edge
    initial begin
        #(FIRST_RISE - 0.1);
        for (edge_index = 0; edge_index < EDGES; edge_index = edge_index + 1) begin
            $fdisplay(codes, "%0d %b %b %b", edge_index, ovr, unr, code);
            #(0.1 + DECISION) {coarse, fine} = words[edge_index];
            #(PERIOD - 0.1 - DECISION);
        end
        $fclose(codes);
    end

    // Dump the power window
    initial begin
        #(WINDOW_START);
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        #(WINDOW_END - WINDOW_START);
        $dumpflush;
        $finish;
    end
endmodule
