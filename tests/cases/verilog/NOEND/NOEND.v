// Buffer model that lacks its endmodule.
`timescale 1ns/1ps

module NOEND (A, Y);
    input A;
    output Y;

    buf (Y, A);
