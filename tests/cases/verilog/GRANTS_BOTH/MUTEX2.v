// Broken mutex for the bench's own test: each grant follows its request, so both can be high.
`timescale 1ns/1ps

module MUTEX2 (R1, R2, G1, G2);
    input R1, R2;
    output G1, G2;

    buf (G1, R1);
    buf (G2, R2);
endmodule
