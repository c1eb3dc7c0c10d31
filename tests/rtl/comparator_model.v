//------------------------------------------------------------------------------
// comparator_model.v: trimmed comparator with offset and noise
//------------------------------------------------------------------------------

`timescale 1ns/1ps

module comparator_model (
    input  wire       CLK,
    input  wire [3:0] TRIMP,
    input  wire [3:0] TRIMQ,
    output reg        OUT
);

    // Settings, written by the testbench (mV)
    real    offset;
    real    weight [0:3];
    integer polarity;
    real    noise;
    integer seed;
    reg     [127:0] flips;

    // Record of every decision, with the enables as {TRIMP, TRIMQ}
    integer decisions;
    reg     [7:0] used [0:4095];
    reg           given [0:4095];

    real trip;
    real input_mv;
    reg  decision;

    // Trip point at a set of enables. A group on P lowers it.
    function real trip_of;
        input [3:0] on_p;
        input [3:0] on_q;
        real shift;
        integer bit_index;
        begin
            shift = 0.0;
            for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin
                if (on_p[bit_index]) shift = shift - weight[bit_index];
                if (on_q[bit_index]) shift = shift + weight[bit_index];
            end
            trip_of = offset + polarity * shift;
        end
    endfunction

    // Trip point at a signed code, TRIM[4] high putting the magnitude on P
    function real trip_at;
        input [4:0] code;
        trip_at = trip_of(code[4] ? code[3:0] : 4'd0, code[4] ? 4'd0 : code[3:0]);
    endfunction

    initial begin
        offset     = 0.0;
        weight[0]  = 2.0;
        weight[1]  = 4.0;
        weight[2]  = 8.0;
        weight[3]  = 16.0;
        polarity   = 1;
        noise      = 0.0;
        seed       = 1;
        flips      = 128'd0;
        decisions  = 0;
        OUT        = 1'b0;
    end

    // Only the enables present at the rising edge count. A bit of flips
    // inverts the decision of that number, counted from zero. An unknown
    // enable gives an unknown decision, because the trip point would
    // otherwise take it as off.
    always @(posedge CLK) begin
        trip = trip_of(TRIMP, TRIMQ);
        input_mv = 0.0;
        if (noise > 0.0)
            input_mv = noise * $dist_normal(seed, 0, 1000) / 1000.0;
        decision = (input_mv > trip) ^ (decisions < 128 && flips[decisions % 128]);
        if (^{TRIMP, TRIMQ} === 1'bx)
            decision = 1'bx;
        used[decisions % 4096]  = {TRIMP, TRIMQ};
        given[decisions % 4096] = decision;
        OUT <= #0.2 decision;
        decisions = decisions + 1;
    end

endmodule
