//------------------------------------------------------------------------------
// trip_search.v: bench sequencer of trip-point and trim searches
//------------------------------------------------------------------------------

`timescale 1ns/1ps

// Bench only.  The state machine of rtl/trim_search.v is instantiated here,
// with one decision a step, because ngspice 45 crashes with two d_cosim
// libraries in one deck.  The outputs leave as one vector, MSB first,
// because d_cosim orders output ports by their width class, and no port
// may be wider than 32 bits.  The bench clock comes from the deck.
module trip_search (
    input  wire        CLK,
    input  wire        DECISION,
    output wire [31:0] OUTPUTS
);

    // Input levels in 0.125 mV steps, zero at 512.  RESULT is the middle of
    // the step that holds the trip point, in 0.0625 mV steps.
    localparam [9:0] ZERO = 10'd512;

    localparam [1:0] BEFORE = 2'd0,
                     SEARCH = 2'd1,
                     AFTER  = 2'd2,
                     FINISH = 2'd3;

    // Windows as base, first bit and lowest bit: +-16 mV in 0.5 mV steps
    // and then +-32 mV in 0.25 mV steps before the search, -0.5 mV to 3.5 mV
    // on the side of the offset and then +-8 mV, both in 0.25 mV steps,
    // after it
    localparam [9:0] BEFORE_BASE = 10'd384,  BEFORE_WIDE_BASE = 10'd256;
    localparam [3:0] BEFORE_FIRST = 4'd7,    BEFORE_WIDE_FIRST = 4'd8;
    localparam [3:0] BEFORE_LOWEST = 4'd2,   BEFORE_WIDE_LOWEST = 4'd1;
    localparam [9:0] AFTER_HIGH_BASE = 10'd508, AFTER_LOW_BASE = 10'd484, AFTER_WIDE_BASE = 10'd448;
    localparam [3:0] AFTER_FIRST = 4'd4,     AFTER_WIDE_FIRST = 4'd6,    AFTER_LOWEST = 4'd1;

    // Falling edges from the release of START to the last bit of the search
    localparam [2:0] SEARCH_EDGES = 3'd5;

    reg        START;
    wire [4:0] code;
    wire [3:0] trim_p;
    wire [3:0] trim_q;
    wire       DONE;

    trim_search #(.VOTES(1)) machine (
        .CLK      (CLK),
        .START    (START),
        .DECISION (DECISION),
        .TRIM     (code),
        .TRIMP    (trim_p),
        .TRIMQ    (trim_q),
        .DONE     (DONE)
    );

    reg  [1:0] PHASE;
    reg        enabled;
    reg  [2:0] edges;
    reg  [9:0] base;
    reg  [3:0] first;
    reg  [3:0] lowest;
    reg        wide;
    reg [10:0] RESULT;
    reg        EDGE;
    reg        FINISHED;

    // approximation
    reg        load;
    reg  [3:0] load_first;
    reg  [3:0] load_lowest;
    wire [9:0] found;
    wire       last;

    trip_sar #(.BITS(10), .START_FIRST(7), .START_LOWEST(2)) approximation (
        .CLK      (CLK),
        .LOAD     (load),
        .FIRST    (load_first),
        .LOWEST   (load_lowest),
        .DECISION (DECISION),
        .LEVEL    (found),
        .LAST     (last)
    );

    // At the edge of LAST the trial bit LOWEST is still set, and the
    // decision settles it.
    wire [9:0] bit_lowest = 10'd1 << lowest;
    wire [9:0] settled    = DECISION ? found & ~bit_lowest : found | bit_lowest;
    wire [9:0] top        = (10'd2 << first) - bit_lowest;
    wire       bound      = settled == 10'd0 || settled == top;

    // next window, loaded at the edge that ends the step before
    reg  [9:0] next_base;

    always @(*) begin
        load        = 1'b0;
        load_first  = first;
        load_lowest = lowest;
        next_base   = base;
        case (PHASE)
            BEFORE: if (last && bound && !wide) begin
                load        = 1'b1;
                load_first  = BEFORE_WIDE_FIRST;
                load_lowest = BEFORE_WIDE_LOWEST;
                next_base   = BEFORE_WIDE_BASE;
            end
            SEARCH: if (edges == SEARCH_EDGES - 3'd1) begin
                load        = 1'b1;
                load_first  = AFTER_FIRST;
                load_lowest = AFTER_LOWEST;
                next_base   = code[4] ? AFTER_HIGH_BASE : AFTER_LOW_BASE;
            end
            AFTER: if (last && bound && !wide) begin
                load        = 1'b1;
                load_first  = AFTER_WIDE_FIRST;
                load_lowest = AFTER_LOWEST;
                next_base   = AFTER_WIDE_BASE;
            end
            default: ;
        endcase
    end

    wire [9:0] LEVEL     = PHASE == SEARCH || PHASE == FINISH ? ZERO : base + found;
    wire [3:0] TRIMP     = enabled ? trim_p : 4'd0;
    wire [3:0] TRIMQ     = enabled ? trim_q : 4'd0;
    wire       SEARCHING = PHASE == SEARCH;

    assign OUTPUTS = {LEVEL, RESULT, TRIMP, TRIMQ, SEARCHING, EDGE, FINISHED};

    initial begin
        PHASE    = BEFORE;
        START    = 1'b1;
        enabled  = 1'b0;
        edges    = 3'd0;
        base     = BEFORE_BASE;
        first    = BEFORE_FIRST;
        lowest   = BEFORE_LOWEST;
        wide     = 1'b0;
        RESULT   = {ZERO, 1'b0};
        EDGE     = 1'b0;
        FINISHED = 1'b0;
    end

    always @(negedge CLK) begin
        if (load) begin
            base   <= next_base;
            first  <= load_first;
            lowest <= load_lowest;
        end

        case (PHASE)
            BEFORE, AFTER: if (last) begin
                if (load) begin
                    wide <= 1'b1;
                end else begin
                    RESULT <= {base + settled, 1'b0} + ({10'd0, 1'b1} << lowest);
                    EDGE   <= EDGE | bound;
                    wide   <= 1'b0;
                    if (PHASE == BEFORE) begin
                        PHASE   <= SEARCH;
                        START   <= 1'b0;
                        enabled <= 1'b1;
                        edges   <= 3'd0;
                    end else if (DONE) begin
                        PHASE    <= FINISH;
                        FINISHED <= 1'b1;
                    end
                end
            end
            SEARCH: begin
                edges <= edges + 3'd1;
                if (load)
                    PHASE <= AFTER;
            end
            default: ;
        endcase
    end

endmodule
