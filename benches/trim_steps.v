//------------------------------------------------------------------------------
// trim_steps.v: bench sequencer of trim-step trip points and searches
//------------------------------------------------------------------------------

`timescale 1ns/1ps

// Bench only.  LEVEL sets the differential input through an ideal source,
// (LEVEL - 1024) steps of the bench's input LSB.  Each step of the program
// below is either a successive approximation of the trip point at a fixed
// code or a trim search by rtl/trim_search.v with the input held at an
// injected offset.  The trip point at code zero is approximated over the
// whole range, every other one over a window of 128 levels (8 mV) around a
// prediction, and again over the whole range when it ends on an edge of that
// window.  The prediction extends the line from code zero through the last
// trip point of the same sign.  The injections lie half-way between the trip
// points of codes +7 and +8 and of codes -8 and -9, so that the searches
// should end on +7 and -8, which keep and drop each magnitude bit once.
// SWEEP high selects a program of every code and no search.  MARK is high
// for one period after each approximation, EDGE when it ended on the first
// or last level of the whole range, SEARCHING while a search runs and
// FINISHED at the end.  The outputs leave as one vector, MSB first, because
// d_cosim did not keep the declared order of separate ports.
module trim_steps (
    input  wire        CLK,
    input  wire        DECISION,
    input  wire        SWEEP,
    output wire [19:0] OUTPUTS
);

    localparam [1:0] FIXED  = 2'd0,
                     SEARCH = 2'd1,
                     FINISH = 2'd3;

    localparam integer WINDOW = 128;
    localparam integer TOP    = 2047;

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
    reg        begun;
    reg        MARK;
    wire [6:0] entry = step_of(SWEEP, index);
    wire [1:0] kind  = entry[6:5];
    wire [4:0] code  = entry[4:0];
    wire [3:0] magnitude = code[3:0];

    // state machine, reset until its search begins and held after it
    wire [4:0] searched;
    wire       DONE;

    trim_search #(.VOTES(1)) machine (
        .CLK      (CLK),
        .START    (!(kind == SEARCH && begun)),
        .DECISION (DECISION),
        .TRIM     (searched),
        .DONE     (DONE)
    );

    // approximation
    integer     base;
    wire [10:0] found;
    wire        last;
    reg         wide;
    reg         EDGE;
    wire        whole = kind == FIXED && (code == 5'd0 || wide);

    trip_sar #(.BITS(11)) approximation (
        .CLK      (CLK),
        .LOAD     (kind == FIXED && !begun),
        .FIRST    (whole ? 4'd10 : 4'd6),
        .DECISION (DECISION),
        .LEVEL    (found),
        .LAST     (last)
    );

    // At the edge of LAST the trial bit zero is still set, and the decision
    // settles it.
    wire [10:0] settled = {found[10:1], !DECISION};
    wire [10:0] top     = whole ? 11'd2047 : 11'd127;
    wire        bound   = settled == 11'd0 || settled == top;

    // trip points kept for the predictions and injections
    integer zero;
    integer previous;
    integer previous_magnitude;
    reg     previous_sign;
    integer plus7;
    integer plus8;
    integer minus8;
    integer minus9;

    function integer clamp;
        input integer value;
        begin
            clamp = value < 0 ? 0 : (value > TOP + 1 - WINDOW ? TOP + 1 - WINDOW : value);
        end
    endfunction

    // Centre of the next window, or the injected level of a search
    integer wanted;
    integer size;

    always @(*) begin
        size = {28'd0, magnitude};
        if (kind == SEARCH)
            wanted = code[4] ? (plus7 + plus8) / 2 : (minus8 + minus9) / 2;
        else if (previous_magnitude != 0 && previous_sign == code[4])
            wanted = zero + (previous - zero) * size / previous_magnitude;
        else
            wanted = zero;
    end

    integer trip;
    integer level;

    always @(*) begin
        trip  = base + {21'd0, settled};
        level = kind == SEARCH && begun ? base : base + {21'd0, found};
    end

    wire [4:0] applied = kind == FIXED ? code : searched;

    // FINISHED rises one period after the last MARK, which the bench reads
    assign OUTPUTS = {level[10:0], applied, MARK, EDGE, kind == SEARCH && begun, kind == FINISH && begun};

    initial begin
        index              = 6'd0;
        begun              = 1'b0;
        MARK               = 1'b0;
        EDGE               = 1'b0;
        wide               = 1'b0;
        base               = 0;
        zero               = 1024;
        previous           = 1024;
        previous_magnitude = 0;
        previous_sign      = 1'b0;
        plus7              = 1024;
        plus8              = 1024;
        minus8             = 1024;
        minus9             = 1024;
    end

    always @(negedge CLK) begin
        MARK <= 1'b0;
        case (kind)
            FIXED: begin
                if (!begun) begin
                    begun <= 1'b1;
                    base  <= whole ? 0 : clamp(wanted - WINDOW / 2);
                end else if (last && bound && !whole) begin
                    begun <= 1'b0;
                    wide  <= 1'b1;
                end else if (last) begin
                    index <= index + 6'd1;
                    begun <= 1'b0;
                    wide  <= 1'b0;
                    MARK  <= 1'b1;
                    EDGE  <= bound;
                    if (code == 5'd0) begin
                        zero <= trip;
                    end else begin
                        previous           <= trip;
                        previous_magnitude <= size;
                        previous_sign      <= code[4];
                    end
                    case (code)
                        5'b10111: plus7  <= trip;
                        5'b11000: plus8  <= trip;
                        5'b01000: minus8 <= trip;
                        5'b01001: minus9 <= trip;
                        default: ;
                    endcase
                end
            end
            SEARCH: begin
                if (!begun) begin
                    begun <= 1'b1;
                    base  <= wanted;
                end else if (DONE) begin
                    index <= index + 6'd1;
                    begun <= 1'b0;
                end
            end
            default: begun <= 1'b1;
        endcase
    end

endmodule
