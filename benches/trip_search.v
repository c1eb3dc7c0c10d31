//------------------------------------------------------------------------------
// trip_search.v: bench sequencer of trip-point and trim searches
//------------------------------------------------------------------------------

`timescale 1ns/1ps

// Bench only.  LEVEL sets the differential input through an ideal source,
// (LEVEL - 512) steps of the bench's input LSB.  The sequence is a 10-bit
// successive approximation of the trip point with the trim held at zero,
// then the trim search with the input at zero, then a second successive
// approximation at the code the search found.  Like the state machine it
// works on the falling CLK edge and reads the decision made at the rising
// edge before.  The state machine of rtl/trim_search.v is instantiated
// here, with one decision a step, because ngspice 45 crashes with two
// d_cosim libraries in one deck.  The outputs leave as one vector, MSB
// first: LEVEL[9:0], TRIM[4:0], PHASE[1:0], because d_cosim did not keep
// the declared order of separate ports.
module trip_search (
    input  wire        CLK,
    input  wire        DECISION,
    output wire [16:0] OUTPUTS
);

    reg  [9:0] LEVEL;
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

    reg [3:0] bit_index;
    reg       begun;

    initial begin
        LEVEL     = 10'd512;
        START     = 1'b1;
        ENABLE    = 1'b0;
        PHASE     = BEFORE;
        bit_index = 4'd9;
        begun     = 1'b0;
    end

    // DECISION high means the input lies above the trip point, so the bit
    // under test is cleared; LEVEL ends on the step just below the trip.
    always @(negedge CLK) begin
        case (PHASE)
            BEFORE, AFTER: begin
                if (!begun) begin
                    LEVEL     <= 10'd512;
                    bit_index <= 4'd9;
                    begun     <= 1'b1;
                end else begin
                    if (DECISION)
                        LEVEL[bit_index] <= 1'b0;
                    if (bit_index == 4'd0) begin
                        PHASE <= PHASE == BEFORE ? SEARCH : FINISH;
                        begun <= 1'b0;
                    end else begin
                        bit_index <= bit_index - 4'd1;
                        LEVEL[bit_index - 4'd1] <= 1'b1;
                    end
                end
            end
            SEARCH: begin
                if (!begun) begin
                    LEVEL  <= 10'd512;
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
