//------------------------------------------------------------------------------
// trip_sar.v: successive approximation of a comparator trip point
//------------------------------------------------------------------------------

`timescale 1ns/1ps

// Bench only.  LOAD on a falling edge sets bit FIRST of LEVEL and clears
// the rest, and each later falling edge settles one bit, from FIRST down,
// from the decision made at the rising edge before.  DECISION high means
// the input lies above the trip point, so the bit under test is cleared and
// LEVEL ends on the step just below the trip.  LAST is high before the
// falling edge that settles bit zero, so that a sequencer can move on at
// that same edge.
module trip_sar #(
    parameter BITS  = 10,
    parameter INDEX = $clog2(BITS)
) (
    input  wire             CLK,
    input  wire             LOAD,
    input  wire [INDEX-1:0] FIRST,
    input  wire             DECISION,
    output reg  [BITS-1:0]  LEVEL,
    output wire             LAST
);

    localparam [INDEX-1:0] NONE = {INDEX{1'b0}};
    localparam [INDEX-1:0] ONE  = {{(INDEX - 1){1'b0}}, 1'b1};

    reg [INDEX-1:0] index;
    reg             running;

    assign LAST = running && index == NONE;

    initial begin
        LEVEL   = {1'b1, {(BITS - 1){1'b0}}};
        index   = NONE;
        running = 1'b0;
    end

    always @(negedge CLK) begin
        if (LOAD) begin
            LEVEL        <= {BITS{1'b0}};
            LEVEL[FIRST] <= 1'b1;
            index        <= FIRST;
            running      <= 1'b1;
        end else if (running) begin
            if (DECISION)
                LEVEL[index] <= 1'b0;
            if (index == NONE) begin
                running <= 1'b0;
            end else begin
                index              <= index - ONE;
                LEVEL[index - ONE] <= 1'b1;
            end
        end
    end

endmodule
