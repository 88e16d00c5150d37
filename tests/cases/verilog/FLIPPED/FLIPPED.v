// Buffer model whose output is not named as in the Liberty.
`timescale 1ns/1ps

module FLIPPED (A, Z);
    input A;
    output Z;

    buf (Z, A);
endmodule
