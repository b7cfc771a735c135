// Encoder wrapper for d_cosim
`timescale 1ns / 1ps

// Carry the ports as one vector each way because vlnggen reorders ports
module encoder_cosim (
    input  logic [20:0] in_bits,
    output logic [7:0]  out_bits
);

    encoder core (
        .rst_n  (in_bits[20]),
        .clk    (in_bits[19]),
        .coarse (in_bits[18:16]),
        .fine   (in_bits[15:0]),
        .ovr    (out_bits[7]),
        .unr    (out_bits[6]),
        .code   (out_bits[5:0])
    );

endmodule
