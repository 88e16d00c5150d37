// Buffer model that already carries path delays.
`timescale 1ns/1ps

module SPECIFIED (A, Y);
    input A;
    output Y;

    buf (Y, A);

    specify
        (A => Y) = (0.1, 0.1);
    endspecify
endmodule
