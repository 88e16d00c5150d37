// Two-request mutual exclusion element with a metastability filter.
`timescale 1ns/1ps

`celldefine
module MUTEX2 (R1, R2, G1, G2);
    input R1, R2;
    output G1, G2;

    reg grant1, grant2;
    reg [1:0] held, following, candidate;
    reg seen;
    integer value1, value2;
    realtime idle_grant_at;

    // next grants for known requests; both high from idle is the undecided latch
    function [1:0] step(input request1, input request2, input [1:0] grants);
        case ({request1, request2})
            2'b00: step = 2'b00;
            2'b10: step = 2'b10;
            2'b01: step = 2'b01;
            default: step = (grants === 2'b10 || grants === 2'b01) ? grants : 2'bxx;
        endcase
    endfunction

    function may_be(input level, input value);
        may_be = (level !== 1'b0 && level !== 1'b1) || level === value;
    endfunction

    function [1:0] merged(input [1:0] first, input [1:0] second);
        merged = {first[1] === second[1] ? first[1] : 1'bx, first[0] === second[0] ? first[0] : 1'bx};
    endfunction

    initial begin
        grant1 = 1'bx;
        grant2 = 1'bx;
        idle_grant_at = -1.0;
    end

    // An unknown request takes both of its values, and the grants keep what the two agree on.
    always @(R1 or R2) begin
        held = {grant1, grant2};
        seen = 1'b0;
        for (value1 = 0; value1 < 2; value1 = value1 + 1)
            for (value2 = 0; value2 < 2; value2 = value2 + 1)
                if (may_be(R1, value1[0]) && may_be(R2, value2[0])) begin
                    candidate = step(value1[0], value2[0], held);
                    following = seen ? merged(following, candidate) : candidate;
                    seen = 1'b1;
                end

        // Requests that rise in the same time step from idle leave the latch undecided. Exactly one grant
        // rises after a resolution time that has no bound, so both grants are x until one request falls,
        // and the other request is then granted. The two rises may wake this block once or twice.
        if (held === 2'b00 && (following === 2'b10 || following === 2'b01))
            idle_grant_at = $realtime;
        else if (R1 === 1'b1 && R2 === 1'b1 && (held === 2'b10 || held === 2'b01) && idle_grant_at == $realtime)
            following = 2'bxx;

        {grant1, grant2} = following;
    end

    buf (G1, grant1);
    buf (G2, grant2);
endmodule
`endcelldefine
