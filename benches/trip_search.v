//------------------------------------------------------------------------------
// trip_search.v: bench sequencer of trip-point and trim searches
//------------------------------------------------------------------------------

`timescale 1ns/1ps

// Bench only.  LEVEL sets the differential input through an ideal source,
// (LEVEL - 512) steps of the bench's input LSB.  The sequence is a 9-bit
// successive approximation (benches/trip_sar.v) of the trip point over
// +-32 mV with the trim held at zero, then the trim search with the input
// at zero, then a 7-bit approximation over +-8 mV at the code the search
// found.  Like the state machine it works on the falling CLK edge and
// reads the decision made at the rising edge before.  The state machine of
// rtl/trim_search.v is instantiated here, with one decision a step,
// because ngspice 45 crashes with two d_cosim libraries in one deck.  The
// outputs leave as one vector, MSB first: LEVEL[9:0], TRIM[4:0],
// PHASE[1:0], because d_cosim did not keep the declared order of separate
// ports.
module trip_search (
    input  wire        CLK,
    input  wire        DECISION,
    output wire [16:0] OUTPUTS
);

    wire [9:0] LEVEL;
    wire [4:0] TRIM;
    reg  [1:0] PHASE;

    assign OUTPUTS = {LEVEL, TRIM, PHASE};

    reg        START;
    reg        ENABLE;
    wire [4:0] code;
    wire       DONE;

    trim_search #(.VOTES(1)) machine (
        .CLK      (CLK),
        .START    (START),
        .DECISION (DECISION),
        .TRIM     (code),
        .DONE     (DONE)
    );

    assign TRIM = ENABLE ? code : 5'd0;

    localparam [1:0] BEFORE = 2'd0,
                     SEARCH = 2'd1,
                     AFTER  = 2'd2,
                     FINISH = 2'd3;

    reg        begun;
    wire       approximating = PHASE == BEFORE || PHASE == AFTER;
    wire [9:0] found;
    wire       last;

    // windows of 512 levels (+-32 mV) before the search and of 128 levels
    // (+-8 mV) after it
    wire       first = PHASE == BEFORE || PHASE == SEARCH;
    wire [9:0] base  = first ? 10'd256 : 10'd448;

    trip_sar #(.BITS(10)) approximation (
        .CLK      (CLK),
        .LOAD     (approximating && !begun),
        .FIRST    (first ? 4'd8 : 4'd6),
        .DECISION (DECISION),
        .LEVEL    (found),
        .LAST     (last)
    );

    // The input stays at zero until the first approximation loads, and from
    // the start of the trim search until the second one loads.
    wire zero = (PHASE == BEFORE && !begun) || (PHASE == SEARCH && begun) ||
                (PHASE == AFTER && !begun);

    assign LEVEL = zero ? 10'd512 : base + found;

    initial begin
        START  = 1'b1;
        ENABLE = 1'b0;
        PHASE  = BEFORE;
        begun  = 1'b0;
    end

    always @(negedge CLK) begin
        case (PHASE)
            BEFORE, AFTER: begin
                if (!begun) begin
                    begun <= 1'b1;
                end else if (last) begin
                    PHASE <= PHASE == BEFORE ? SEARCH : FINISH;
                    begun <= 1'b0;
                end
            end
            SEARCH: begin
                if (!begun) begin
                    START  <= 1'b0;
                    ENABLE <= 1'b1;
                    begun  <= 1'b1;
                end else if (DONE) begin
                    PHASE <= AFTER;
                    begun <= 1'b0;
                end
            end
            default: ;
        endcase
    end

endmodule
