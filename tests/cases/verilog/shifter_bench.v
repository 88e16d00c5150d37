// Testbench that toggles the input of both level shifters and prints each change of their outputs.
`timescale 1ns/1ps

module shifter_bench;
    reg a = 1'b0;
    wire up, down;

    LSUP_TSCC up_shifter (.A(a), .Y(up));
    LSDN down_shifter (.A(a), .Y(down));

    always @(up) $display("CHANGE LSUP_TSCC Y=%b at %.4f", up, $realtime);
    always @(down) $display("CHANGE LSDN Y=%b at %.4f", down, $realtime);

    initial begin
        #10 a = 1'b1;
        #10 a = 1'b0;
        #10 $finish;
    end
endmodule
