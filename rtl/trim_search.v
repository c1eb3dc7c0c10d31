//------------------------------------------------------------------------------
// trim_search.v: comparator offset trim search
//------------------------------------------------------------------------------

`timescale 1ns/1ps

module trim_search #(
    parameter VOTES = 15
) (
    input  wire       CLK,
    input  wire       START,
    input  wire       DECISION,
    output reg  [4:0] TRIM,
    output wire [3:0] TRIMP,
    output wire [3:0] TRIMQ,
    output reg        DONE
);

    localparam WIDTH = VOTES > 1 ? $clog2(VOTES + 1) : 1;

    localparam integer     LAST_VOTE  = VOTES - 1;
    localparam integer     HALF_VOTES = VOTES / 2;
    localparam [WIDTH-1:0] LAST       = LAST_VOTE[WIDTH-1:0];
    localparam [WIDTH-1:0] HALF       = HALF_VOTES[WIDTH-1:0];

    localparam [2:0] SIGN = 3'd0,
                     BIT3 = 3'd1,
                     BIT2 = 3'd2,
                     BIT1 = 3'd3,
                     BIT0 = 3'd4;

    // An even count would let a tie decide low. Verilog-2005 has no
    // elaboration error, so a missing module stops the build instead.
    generate
        if (VOTES < 1 || VOTES % 2 == 0) begin : bad_votes
            trim_search_votes_must_be_odd check ();
        end
    endgenerate

    // The enables follow the code through one gate. A glitch where the sign
    // and a magnitude bit change together falls on the falling edge, while
    // the reset switches hold P and Q at VSS.
    trim_decode decode (.TRIM(TRIM), .TRIMP(TRIMP), .TRIMQ(TRIMQ));

    reg [2:0]       step;
    reg [WIDTH-1:0] count;
    reg [WIDTH-1:0] ones;

    // Majority of this step
    wire [WIDTH-1:0] total = ones + {{(WIDTH - 1){1'b0}}, DECISION};
    wire             high  = total > HALF;

    // OUT low at code zero means a trip point above zero, which TRIM[4]
    // high (trim on P) lowers. A bit stays while the majority still
    // differs from TRIM[4].
    wire keep = high != TRIM[4];

    // START is a synchronous reset taken on the falling edge, like every
    // other input here, and must meet setup to it. While START is high the
    // code stays at zero. The search begins at the first falling edge that
    // sees START low, whose decision was made with code zero.
    always @(negedge CLK) begin
        if (START) begin
            TRIM  <= 5'd0;
            DONE  <= 1'b0;
            step  <= SIGN;
            count <= {WIDTH{1'b0}};
            ones  <= {WIDTH{1'b0}};
        end else if (!DONE) begin
            if (count != LAST) begin
                count <= count + 1'b1;
                ones  <= total;
            end else begin
                count <= {WIDTH{1'b0}};
                ones  <= {WIDTH{1'b0}};
                step  <= step + 3'd1;

                case (step)
                    SIGN: begin
                        TRIM[4] <= !high;
                        TRIM[3] <= 1'b1;
                    end
                    BIT3: begin
                        TRIM[3] <= keep;
                        TRIM[2] <= 1'b1;
                    end
                    BIT2: begin
                        TRIM[2] <= keep;
                        TRIM[1] <= 1'b1;
                    end
                    BIT1: begin
                        TRIM[1] <= keep;
                        TRIM[0] <= 1'b1;
                    end
                    BIT0: begin
                        TRIM[0] <= keep;
                        DONE    <= 1'b1;
                    end
                    default: DONE <= 1'b1;
                endcase
            end
        end
    end

endmodule
