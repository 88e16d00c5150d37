// Level shifter from VDD up to VDDH, non-inverting.
`timescale 1ns/1ps

`celldefine
module LSUP_TSCC (A, Y);
    input A;
    output Y;

    buf shift (Y, A);
endmodule
`endcelldefine
