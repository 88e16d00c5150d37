// Testbench stepping the C-element through every hold and every arc.
`timescale 1ns/1ps

module bench;
    reg A, B;
    wire Y;
    real start, changed;

    C2 dut (.A(A), .B(B), .Y(Y));

    always @(Y) changed = $realtime;

    task apply(input a, input b);
        begin
            start = $realtime;
            A = a;
            B = b;
            #5;
            $display("STEP A=%b B=%b Y=%b start=%0.4f changed=%0.4f", A, B, Y, start, changed);
        end
    endtask

    initial begin
        changed = -1.0;
        #1;
        apply(0, 0);
        apply(1, 0);
        apply(1, 1);
        apply(1, 0);
        apply(0, 0);
        apply(0, 1);
        apply(1, 1);
        apply(0, 1);
        apply(0, 0);
        $finish;
    end
endmodule
