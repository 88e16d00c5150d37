// Level shifter from VDDH down to VDD, non-inverting.
`timescale 1ns/1ps

`celldefine
module LSDN (A, Y);
    input A;
    output Y;

    buf shift (Y, A);
endmodule
`endcelldefine
