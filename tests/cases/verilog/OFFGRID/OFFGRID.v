// Buffer model whose comments name endmodule before the real one.
`timescale 1ns/1ps

/* module OFFGRID (A, Y); endmodule */
module OFFGRID (A, Y);
    input A;
    output Y;

    // endmodule in a comment must not take the specify block
    buf (Y, A);
endmodule

module SPARE (A, Y);
    input A;
    output Y;

    buf (Y, A);
endmodule
