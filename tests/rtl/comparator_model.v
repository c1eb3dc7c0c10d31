//------------------------------------------------------------------------------
// comparator_model.v: trimmed comparator with offset and noise
//------------------------------------------------------------------------------

`timescale 1ns/1ps

module comparator_model (
    input  wire       CLK,
    input  wire [4:0] TRIM,
    output reg        OUT
);

    // Settings, written by the testbench (mV)
    real    offset;
    real    weight [0:3];
    integer polarity;
    real    noise;
    integer seed;
    reg     [127:0] flips;

    // Record of every decision
    integer decisions;
    reg     [4:0] used [0:4095];
    reg           given [0:4095];

    real trip;
    real input_mv;
    reg  decision;

    // Trip point at a code. TRIM[4] high trims on P and lowers it.
    function real trip_at;
        input [4:0] code;
        real shift;
        integer bit_index;
        begin
            shift = 0.0;
            for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1)
                if (code[bit_index]) shift = shift + weight[bit_index];
            if (code[4]) shift = -shift;
            trip_at = offset + polarity * shift;
        end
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

    // Only the code present at the rising edge counts. A bit of flips
    // inverts the decision of that number, counted from zero.
    always @(posedge CLK) begin
        trip = trip_at(TRIM);
        input_mv = 0.0;
        if (noise > 0.0)
            input_mv = noise * $dist_normal(seed, 0, 1000) / 1000.0;
        decision = (input_mv > trip) ^ (decisions < 128 && flips[decisions % 128]);
        used[decisions % 4096]  = TRIM;
        given[decisions % 4096] = decision;
        OUT <= #0.2 decision;
        decisions = decisions + 1;
    end

endmodule
