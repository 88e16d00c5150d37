// Two-input Muller C-element.
`timescale 1ns/1ps

primitive ubex_c2_state (q, a, b);
    output q;
    reg q;
    input a, b;

    table
    //  a b : q : q+
        0 0 : ? : 0;
        1 1 : ? : 1;
        0 1 : ? : -;
        1 0 : ? : -;

        // unknown input where both of its values give the same output
        x 0 : 0 : 0;
        0 x : 0 : 0;
        x 1 : 1 : 1;
        1 x : 1 : 1;
    endtable
endprimitive

`celldefine
module C2 (A, B, Y);
    input A, B;
    output Y;

    ubex_c2_state state (Y, A, B);
endmodule
`endcelldefine
