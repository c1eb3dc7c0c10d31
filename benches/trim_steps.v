//------------------------------------------------------------------------------
// trim_steps.v: bench sequencer of trim-step trip points and searches
//------------------------------------------------------------------------------

`timescale 1ns/1ps

// Bench only.  The state machine of rtl/trim_search.v is instantiated here,
// with one decision a step, because ngspice 45 crashes with two d_cosim
// libraries in one deck.  d_cosim orders output ports by their width class
// (up to 8, 16 and 32 bits), so both vectors are 17 to 32 bits wide, which
// keeps them in their declared order.  The bench clock comes from the deck.
module trim_steps (
    input  wire        CLK,
    input  wire        DECISION,
    input  wire        SWEEP,
    output wire [18:0] DRIVE,
    output wire [19:0] REPORT
);

    localparam [1:0] FIXED  = 2'd0,
                     SEARCH = 2'd1,
                     FINISH = 2'd3;

    // Input levels in 0.0625 mV steps, zero at 1024
    localparam integer WINDOW = 128;
    localparam integer MIRROR = 32;
    localparam integer TOP    = 2047;
    localparam integer MIDDLE = 1024;

    // Falling edges of a search after START is released: the sign and four
    // bits.  The edge after them reads the code.
    localparam [2:0] SEARCH_EDGES = 3'd5;

    // Program: kind, then the code as TRIM[4:0]
    function [6:0] step_of;
        input       sweep;
        input [5:0] index;
        reg   [5:0] negative;
        begin
            negative = index - 6'd15;
            if (sweep) begin
                if (index == 6'd0)
                    step_of = {FIXED, 5'd0};
                else if (index <= 6'd15)
                    step_of = {FIXED, 1'b1, index[3:0]};
                else if (index <= 6'd30)
                    step_of = {FIXED, 1'b0, negative[3:0]};
                else
                    step_of = {FINISH, 5'd0};
            end else begin
                case (index)
                    6'd0:    step_of = {FIXED, 5'b00000};
                    6'd1:    step_of = {FIXED, 5'b10001};
                    6'd2:    step_of = {FIXED, 5'b10010};
                    6'd3:    step_of = {FIXED, 5'b10011};
                    6'd4:    step_of = {FIXED, 5'b10100};
                    6'd5:    step_of = {FIXED, 5'b10111};
                    6'd6:    step_of = {FIXED, 5'b11000};
                    6'd7:    step_of = {FIXED, 5'b11111};
                    6'd8:    step_of = {FIXED, 5'b00001};
                    6'd9:    step_of = {FIXED, 5'b00010};
                    6'd10:   step_of = {FIXED, 5'b00011};
                    6'd11:   step_of = {FIXED, 5'b00100};
                    6'd12:   step_of = {FIXED, 5'b00111};
                    6'd13:   step_of = {FIXED, 5'b01000};
                    6'd14:   step_of = {FIXED, 5'b01001};
                    6'd15:   step_of = {FIXED, 5'b01111};
                    6'd16:   step_of = {SEARCH, 5'b10000};
                    6'd17:   step_of = {SEARCH, 5'b00000};
                    default: step_of = {FINISH, 5'd0};
                endcase
            end
        end
    endfunction

    reg  [5:0] index;
    wire [6:0] entry     = step_of(SWEEP, index);
    wire [1:0] kind      = entry[6:5];
    wire [4:0] code      = entry[4:0];
    wire [6:0] following = step_of(SWEEP, index + 6'd1);

    // state machine, held in reset outside its searches
    reg        START;
    reg  [2:0] edges;
    wire [4:0] searched;
    wire [3:0] searched_p;
    wire [3:0] searched_q;
    wire       DONE;

    trim_search #(.VOTES(1)) machine (
        .CLK      (CLK),
        .START    (START),
        .DECISION (DECISION),
        .TRIM     (searched),
        .TRIMP    (searched_p),
        .TRIMQ    (searched_q),
        .DONE     (DONE)
    );

    // approximation in a window of width levels from base
    integer     base;
    integer     width;
    reg         wide;
    reg         beside;
    reg         load;
    reg  [3:0]  load_first;
    wire [10:0] found;
    wire        last;

    trip_sar #(.BITS(11), .START_FIRST(6), .START_LOWEST(0)) approximation (
        .CLK      (CLK),
        .LOAD     (load),
        .FIRST    (load_first),
        .LOWEST   (4'd0),
        .DECISION (DECISION),
        .LEVEL    (found),
        .LAST     (last)
    );

    // At the edge of LAST the trial bit zero is still set, and the decision
    // settles it.
    wire [10:0] settled = {found[10:1], !DECISION};
    wire [10:0] top     = wide ? 11'd2047 : width[10:0] - 11'd1;
    wire        bound   = settled == 11'd0 || settled == top;
    integer     trip;

    // A window that ends on an edge is tried again next to that edge, and
    // then over the whole range.
    integer     next_to;
    wire        to_whole;

    always @(*)
        next_to = settled == 11'd0 ? base - (width - 1) : base + (width - 1);

    assign to_whole = beside || next_to < 0 || next_to > TOP + 1 - width;

    // trip points kept for the predictions and injections
    integer zero;
    integer previous;
    integer previous_magnitude;
    reg     previous_sign;
    integer plus7;
    integer plus8;
    integer minus8;
    integer minus9;

    // Trip points of the positive codes by magnitude.  A negative code is
    // looked for in a narrow window at the mirror image of its positive
    // twin about code zero, because the schematic and its layout are
    // symmetric about P and Q.
    integer    positive [0:15];
    reg [15:0] known;

    function integer clamp;
        input integer value;
        input integer levels;
        begin
            clamp = value < 0 ? 0 : (value > TOP + 1 - levels ? TOP + 1 - levels : value);
        end
    endfunction

    // Each step ends on an edge that also starts the next one.  A fixed
    // step ends when its approximation settles inside its window, a search
    // on its last edge.
    wire fixed_end  = kind == FIXED && last && !(bound && !wide);
    wire retry      = kind == FIXED && last && bound && !wide;
    wire search_end = kind == SEARCH && !START && edges == SEARCH_EDGES;
    wire step_end   = fixed_end || search_end;

    // Predictions with the trip point of this edge taken in
    integer zero_now;
    integer previous_now;
    integer magnitude_now;
    reg     sign_now;
    integer plus7_now;
    integer plus8_now;
    integer minus8_now;
    integer minus9_now;

    always @(*) begin
        trip          = base + {21'd0, settled};
        zero_now      = zero;
        previous_now  = previous;
        magnitude_now = previous_magnitude;
        sign_now      = previous_sign;
        plus7_now     = plus7;
        plus8_now     = plus8;
        minus8_now    = minus8;
        minus9_now    = minus9;
        if (fixed_end) begin
            if (code == 5'd0) begin
                zero_now = trip;
            end else begin
                previous_now  = trip;
                magnitude_now = {28'd0, code[3:0]};
                sign_now      = code[4];
            end
            case (code)
                5'b10111: plus7_now  = trip;
                5'b11000: plus8_now  = trip;
                5'b01000: minus8_now = trip;
                5'b01001: minus9_now = trip;
                default: ;
            endcase
        end
    end

    // First bit of an approximation over a window
    function [3:0] first_of;
        input integer levels;
        begin
            first_of = levels == MIRROR ? 4'd4 : 4'd6;
        end
    endfunction

    // Window or injection of the step that starts at this edge
    wire [1:0] next_kind = following[6:5];
    wire [4:0] next_code = following[4:0];
    integer    size;
    integer    wanted;
    integer    next_width;
    wire       mirrored = !next_code[4] && known[next_code[3:0]];

    always @(*) begin
        size       = {28'd0, next_code[3:0]};
        next_width = WINDOW;
        if (next_kind == SEARCH) begin
            wanted = next_code[4] ? (plus7_now + plus8_now) / 2 : (minus8_now + minus9_now) / 2;
        end else if (mirrored) begin
            wanted     = 2 * zero_now - positive[next_code[3:0]];
            next_width = MIRROR;
        end else if (magnitude_now != 0 && sign_now == next_code[4]) begin
            wanted = zero_now + (previous_now - zero_now) * size / magnitude_now;
        end else begin
            wanted = zero_now;
        end

        load       = 1'b0;
        load_first = 4'd6;
        if (retry) begin
            load       = 1'b1;
            load_first = to_whole ? 4'd10 : first_of(width);
        end else if (step_end && next_kind == FIXED) begin
            load       = 1'b1;
            load_first = first_of(next_width);
        end
    end

    // outputs
    wire [4:0]  applied = kind == SEARCH ? searched : (kind == FIXED ? code : 5'd0);
    wire [3:0]  TRIMP;
    wire [3:0]  TRIMQ;
    integer     level;
    reg  [10:0] RESULT;
    reg  [4:0]  RESULT_CODE;
    reg         MARK;
    reg         EDGE;
    reg         SEARCHED;
    reg         FINISHED;

    trim_decode decode (.TRIM(applied), .TRIMP(TRIMP), .TRIMQ(TRIMQ));

    always @(*)
        level = kind == SEARCH ? base : (kind == FIXED ? base + {21'd0, found} : MIDDLE);

    assign DRIVE  = {level[10:0], TRIMP, TRIMQ};
    assign REPORT = {RESULT, RESULT_CODE, MARK, EDGE, SEARCHED, FINISHED};

    initial begin
        index              = 6'd0;
        START              = 1'b1;
        edges              = 3'd0;
        base               = MIDDLE - WINDOW / 2;
        width              = WINDOW;
        known              = 16'd0;
        wide               = 1'b0;
        beside             = 1'b0;
        zero               = MIDDLE;
        previous           = MIDDLE;
        previous_magnitude = 0;
        previous_sign      = 1'b0;
        plus7              = MIDDLE;
        plus8              = MIDDLE;
        minus8             = MIDDLE;
        minus9             = MIDDLE;
        RESULT             = 11'd0;
        RESULT_CODE        = 5'd0;
        MARK               = 1'b0;
        EDGE               = 1'b0;
        SEARCHED           = 1'b0;
        FINISHED           = 1'b0;
    end

    always @(negedge CLK) begin
        MARK <= 1'b0;

        // result of the step that ends here
        if (fixed_end) begin
            RESULT      <= trip[10:0];
            RESULT_CODE <= code;
            EDGE        <= bound;
            SEARCHED    <= 1'b0;
            MARK        <= 1'b1;
        end else if (search_end) begin
            RESULT      <= base[10:0];
            RESULT_CODE <= searched;
            EDGE        <= 1'b0;
            SEARCHED    <= 1'b1;
            MARK        <= 1'b1;
        end

        zero               <= zero_now;
        previous           <= previous_now;
        previous_magnitude <= magnitude_now;
        previous_sign      <= sign_now;
        plus7              <= plus7_now;
        plus8              <= plus8_now;
        minus8             <= minus8_now;
        minus9             <= minus9_now;

        // retry beside the window, then over the whole range
        if (retry && to_whole) begin
            base <= 0;
            wide <= 1'b1;
        end else if (retry) begin
            base   <= next_to;
            beside <= 1'b1;
        end

        if (fixed_end && code[4] && code[3:0] != 4'd0) begin
            positive[code[3:0]] <= trip;
            known[code[3:0]]    <= 1'b1;
        end

        // search: release the state machine once it has been reset, then
        // count to its last edge
        if (kind == SEARCH && !search_end) begin
            if (START)
                START <= 1'b0;
            else
                edges <= edges + 3'd1;
        end

        // next step.  The state machine is held in reset outside a search,
        // so a search after a fixed step is released at once.
        if (step_end) begin
            index  <= index + 6'd1;
            wide   <= 1'b0;
            beside <= 1'b0;
            edges  <= 3'd0;
            START  <= !(next_kind == SEARCH && kind == FIXED);
            width  <= next_width;
            if (next_kind == SEARCH)
                base <= wanted;
            else if (next_kind == FIXED)
                base <= clamp(wanted - next_width / 2, next_width);
            else
                FINISHED <= 1'b1;
        end
    end

endmodule
