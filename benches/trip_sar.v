//------------------------------------------------------------------------------
// trip_sar.v: successive approximation of a comparator trip point
//------------------------------------------------------------------------------

`timescale 1ns/1ps

// Bench only.  LOAD on a falling edge sets bit FIRST of LEVEL and clears
// the rest, and each later falling edge settles one bit, from FIRST down to
// LOWEST, from the decision made at the rising edge before.  Bits below
// LOWEST stay clear.  DECISION high means the input lies above the trip
// point, so the bit under test is cleared and LEVEL ends on the step just
// below the trip.  LAST is high before the falling edge that settles bit
// LOWEST, so that a sequencer can load the next approximation at that same
// edge.  START_FIRST and START_LOWEST give an approximation that is already
// loaded at time zero.
module trip_sar #(
    parameter BITS         = 10,
    parameter INDEX        = $clog2(BITS),
    parameter START_FIRST  = BITS - 1,
    parameter START_LOWEST = 0
) (
    input  wire             CLK,
    input  wire             LOAD,
    input  wire [INDEX-1:0] FIRST,
    input  wire [INDEX-1:0] LOWEST,
    input  wire             DECISION,
    output reg  [BITS-1:0]  LEVEL,
    output wire             LAST
);

    localparam [INDEX-1:0] ONE = {{(INDEX - 1){1'b0}}, 1'b1};

    reg [INDEX-1:0] index;
    reg [INDEX-1:0] lowest;
    reg             running;

    assign LAST = running && index == lowest;

    initial begin
        LEVEL              = {BITS{1'b0}};
        LEVEL[START_FIRST] = 1'b1;
        index              = START_FIRST[INDEX-1:0];
        lowest             = START_LOWEST[INDEX-1:0];
        running            = 1'b1;
    end

    always @(negedge CLK) begin
        if (LOAD) begin
            LEVEL        <= {BITS{1'b0}};
            LEVEL[FIRST] <= 1'b1;
            index        <= FIRST;
            lowest       <= LOWEST;
            running      <= 1'b1;
        end else if (running) begin
            if (DECISION)
                LEVEL[index] <= 1'b0;
            if (index == lowest) begin
                running <= 1'b0;
            end else begin
                index              <= index - ONE;
                LEVEL[index - ONE] <= 1'b1;
            end
        end
    end

endmodule
