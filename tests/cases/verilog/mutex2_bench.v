// Testbench taking the mutex through single requests, waiting requests and requests that rise together.
`timescale 1ns/1ps

module bench;
    reg R1, R2;
    wire G1, G2;
    real start, changed1, changed2;
    integer both_high;

    MUTEX2 dut (.R1(R1), .R2(R2), .G1(G1), .G2(G2));

    always @(G1) changed1 = $realtime;
    always @(G2) changed2 = $realtime;

    // no time step may show both grants high
    always @(G1 or G2)
        if (G1 === 1'b1 && G2 === 1'b1) begin
            both_high = both_high + 1;
            $display("BOTH HIGH at %0.4f", $realtime);
        end

    task show(input [8*12-1:0] label);
        begin
            #5;
            $display("STEP %0s R1=%b R2=%b G1=%b G2=%b start=%0.4f changed1=%0.4f changed2=%0.4f",
                     label, R1, R2, G1, G2, start, changed1, changed2);
        end
    endtask

    task apply(input request1, input request2, input [8*12-1:0] label);
        begin
            start = $realtime;
            R1 = request1;
            R2 = request2;
            show(label);
        end
    endtask

    initial begin
        both_high = 0;
        changed1 = -1.0;
        changed2 = -1.0;
        #1;
        apply(0, 0, "idle");

        // one request after the other
        apply(1, 0, "r1");
        apply(1, 1, "r2_waits");
        apply(0, 1, "r1_falls");
        apply(0, 0, "r2_falls");
        apply(0, 1, "r2");
        apply(1, 1, "r1_waits");
        apply(1, 0, "r2_falls");
        apply(0, 0, "r1_falls");

        // both in one assignment, then each order with the model woken between the two rises
        apply(1, 1, "together");
        apply(1, 0, "r2_falls");
        apply(0, 0, "r1_falls");
        start = $realtime;
        R1 = 1;
        #0 R2 = 1;
        show("r1_then_r2");
        apply(0, 1, "r1_falls");
        apply(0, 0, "r2_falls");
        start = $realtime;
        R2 = 1;
        #0 R1 = 1;
        show("r2_then_r1");
        apply(0, 0, "both_fall");

        // an unknown request
        apply(1'bx, 0, "r1_unknown");
        apply(0, 0, "idle");
        apply(0, 1, "r2");
        apply(1'bx, 1, "r1_unknown");
        apply(0, 0, "idle");

        $display("BOTH HIGH COUNT %0d", both_high);
        $finish;
    end
endmodule
