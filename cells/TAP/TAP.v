// Well and substrate tap with no logic.
`timescale 1ns/1ps

`celldefine
module TAP ();
endmodule
`endcelldefine
