//------------------------------------------------------------------------------
// trim_decode.v: sign-and-magnitude trim code to group enables
//------------------------------------------------------------------------------

`timescale 1ns/1ps

// TRIMP[k] switches group k of the P array to VSS, TRIMQ[k] that of the Q
// array. TRIM[4] high puts the magnitude on P.
module trim_decode (
    input  wire [4:0] TRIM,
    output wire [3:0] TRIMP,
    output wire [3:0] TRIMQ
);

    assign TRIMP = TRIM[4] ? TRIM[3:0] : 4'd0;
    assign TRIMQ = TRIM[4] ? 4'd0 : TRIM[3:0];

endmodule
