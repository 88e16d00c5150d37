// Buffer model of a cell that the Liberty cases do not hold.
`timescale 1ns/1ps

module UNLISTED (A, Y);
    input A;
    output Y;

    buf (Y, A);
endmodule
