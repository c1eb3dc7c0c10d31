//------------------------------------------------------------------------------
// trim_search_test.v: trim search against the comparator model
//------------------------------------------------------------------------------

`timescale 1ns/1ps

module trim_search_test;

    parameter VOTES = 1;

    localparam real PERIOD = 260.0;
    localparam      STEPS  = 5 * VOTES;

`ifdef LATE_CODE
    localparam      HOLD   = 2;
    localparam      PREFIX = "late_votes";
`else
    localparam      HOLD   = 1;
    localparam      PREFIX = "votes";
`endif

    // Kinds of problem
    localparam NONE     = 0,
               TIMING   = 1,
               CODE     = 2,
               CROSSED  = 3,
               AWAY     = 4,
               RESIDUAL = 5,
               WINDOW   = 6,
               HELD     = 7,
               SIDES    = 8,
               SUM      = 9,
               UNKNOWN  = 10;

    // Rules of the decode
    localparam ONE_SIDE   = 0,
               SIGNED_SUM = 1,
               SIGN_ON_P  = 2;

    reg        CLK;
    reg        START;
    wire       decision;
    wire [4:0] trim;
    wire [3:0] trimp;
    wire [3:0] trimq;
    wire       done;
    wire [3:0] applied_p;
    wire [3:0] applied_q;

    trim_search #(.VOTES(VOTES)) search (
        .CLK(CLK), .START(START), .DECISION(decision),
        .TRIM(trim), .TRIMP(trimp), .TRIMQ(trimq), .DONE(done)
    );

    comparator_model model (.CLK(CLK), .TRIMP(applied_p), .TRIMQ(applied_q), .OUT(decision));

`ifdef LATE_CODE
    // Enables reach the model 1 ns after the rising edge, as they would from
    // a state machine on the rising edge. The checks must see the fault.
    reg [3:0] late_p;
    reg [3:0] late_q;
    always @(posedge CLK) begin
        late_p <= #1 trimp;
        late_q <= #1 trimq;
    end
    assign applied_p = late_p;
    assign applied_q = late_q;
`else
    assign applied_p = trimp;
    assign applied_q = trimq;
`endif

    // Model driven directly, to show it keeps the enables of the rising edge
    reg        probe_clock;
    reg  [3:0] probe_p;
    reg  [3:0] probe_q;
    wire       probe_out;
    comparator_model probe (.CLK(probe_clock), .TRIMP(probe_p), .TRIMQ(probe_q), .OUT(probe_out));

    // Default parameter
    wire [4:0] plain_trim;
    wire [3:0] plain_trimp;
    wire [3:0] plain_trimq;
    wire       plain_done;
    trim_search plain (
        .CLK(1'b0), .START(1'b0), .DECISION(1'b0),
        .TRIM(plain_trim), .TRIMP(plain_trimp), .TRIMQ(plain_trimq), .DONE(plain_done)
    );

    initial CLK = 1'b0;
    always #(PERIOD / 2) CLK = !CLK;

    // Code and enables may change only while CLK is low
    integer early_changes;
    integer early_enables;
    initial early_changes = 0;
    initial early_enables = 0;
    always @(trim) if (CLK !== 1'b0) early_changes = early_changes + 1;
    always @(trimp or trimq) if (CLK !== 1'b0) early_enables = early_enables + 1;

    //--------------------------------------------------------------------------
    // Reference
    //--------------------------------------------------------------------------

    function real magnitude_of;
        input real value;
        magnitude_of = value < 0.0 ? -value : value;
    endfunction

    // Noiseless decision of the model at a code
    function out_at;
        input [4:0] code;
        out_at = 0.0 > model.trip_at(code);
    endfunction

    // Largest magnitude whose decision still matches that at code zero
    function [4:0] expected_code;
        input unused;
        reg     zero;
        integer size;
        begin
            zero = out_at(5'd0);
            expected_code = {!zero, 4'd0};
            for (size = 1; size < 16; size = size + 1)
                if (out_at({!zero, size[3:0]}) == zero)
                    expected_code = {!zero, size[3:0]};
        end
    endfunction

    //--------------------------------------------------------------------------
    // Search
    //--------------------------------------------------------------------------

    reg  [4:0]      found;
    integer         edges;
    reg  [8*96-1:0] problem;
    integer         kind;
    reg  [8*48-1:0] name;
    reg  [8*48-1:0] label_buffer;

    task configure;
        input real offset;
        input real weight0, weight1, weight2, weight3;
        begin
            model.offset    = offset;
            model.weight[0] = weight0;
            model.weight[1] = weight1;
            model.weight[2] = weight2;
            model.weight[3] = weight3;
            model.polarity  = 1;
            model.noise     = 0.0;
            model.flips     = 128'd0;
        end
    endtask

    task configure_even;
        input real offset;
        configure(offset, 2.0, 4.0, 8.0, 16.0);
    endtask

    // START high for hold falling edges, raised while CLK is high
    task begin_search;
        input integer hold;
        begin
            problem = "";
            kind    = NONE;
            @(posedge CLK);
            #(PERIOD / 4) START = 1'b1;
            repeat (hold) begin
                @(negedge CLK);
                #1;
                if (trim !== 5'd0 || trimp !== 4'd0 || trimq !== 4'd0 || done !== 1'b0) begin
                    $sformat(problem, "code %b, enables P %b Q %b, DONE %b while START is high",
                             trim, trimp, trimq, done);
                    kind = TIMING;
                end
            end
            #(PERIOD / 4) START = 1'b0;
            model.decisions = 0;
        end
    endtask

    task finish_search;
        begin
            edges = 0;
            while (done !== 1'b1 && edges < STEPS + 20) begin
                @(negedge CLK);
                #1 edges = edges + 1;
            end
            found = trim;
        end
    endtask

    // Checks of a finished search, in order
    task check_search;
        input integer wanted;
        reg     [4:0] expected;
        reg     [3:0] size;
        reg     [7:0] enables;
        real    residual, step;
        integer index;
        begin
            expected = wanted < 0 ? expected_code(1'b0) : wanted[4:0];
            size     = found[3:0];
            residual = model.trip_at(found);

            if (problem != "") begin
                // set by begin_search
            end else if (done !== 1'b1 || edges != STEPS) begin
                $sformat(problem, "DONE %b after %0d falling edges, not %0d", done, edges, STEPS);
                kind = TIMING;
            end else if (found !== expected) begin
                $sformat(problem, "code %b, expected %b", found, expected);
                kind = CODE;
            end else if (out_at(found) != out_at(5'd0)) begin
                $sformat(problem, "trip point %.3f mV crossed zero", residual);
                kind = CROSSED;
            end else if (size != 4'd0 &&
                         magnitude_of(residual) >= magnitude_of(model.trip_at(5'd0))) begin
                $sformat(problem, "trim moved the trip point away from zero to %.3f mV", residual);
                kind = AWAY;
            end else if (size != 4'd15) begin
                step = magnitude_of(model.trip_at({found[4], size + 4'd1}) - residual);
                if (magnitude_of(residual) > step + 1e-9) begin
                    $sformat(problem, "residual %.3f mV above the local step %.3f mV", residual, step);
                    kind = RESIDUAL;
                end
            end

            for (index = 0; index < STEPS && problem == ""; index = index + 1) begin
                enables = model.used[index];
                if (index < VOTES && enables !== 8'd0) begin
                    $sformat(problem, "decision %0d used enables P %b Q %b, not zero",
                             index, enables[7:4], enables[3:0]);
                    kind = WINDOW;
                end else if (enables !== model.used[index - index % VOTES]) begin
                    $sformat(problem, "decision %0d used enables P %b Q %b within a step",
                             index, enables[7:4], enables[3:0]);
                    kind = WINDOW;
                end
            end
        end
    endtask

    // Code and DONE must hold while the model turns the other way
    task check_hold;
        begin
            if (problem == "") begin
                model.offset = model.offset > 0.0 ? -50.0 : 50.0;
                repeat (2 * STEPS + 4) @(negedge CLK);
                #1;
                if (trim !== found || done !== 1'b1) begin
                    $sformat(problem, "code %b, DONE %b after DONE, held %b", trim, done, found);
                    kind = HELD;
                end
            end
        end
    endtask

    // A case that plants a fault passes only if the checks report that kind
    task verdict;
        input integer fault;
        begin
            if (fault == NONE && problem == "")
                $display("pass: %0s%0d_%0s", PREFIX, VOTES, name);
            else if (fault == NONE)
                $display("fail: %0s%0d_%0s: %0s", PREFIX, VOTES, name, problem);
            else if (problem == "")
                $display("fail: %0s%0d_%0s: the checks found no fault", PREFIX, VOTES, name);
            else if (kind != fault)
                $display("fail: %0s%0d_%0s: wrong fault seen, %0s", PREFIX, VOTES, name, problem);
            else begin
                $display("pass: %0s%0d_%0s", PREFIX, VOTES, name);
                $display("# fault seen: %0s", problem);
            end
        end
    endtask

    // One search with all checks
    task case_search;
        input [8*48-1:0] label;
        input integer    wanted;
        input integer    fault;
        begin
            name = label;
            begin_search(HOLD);
            finish_search;
            check_search(wanted);
            check_hold;
            verdict(fault);
        end
    endtask

    //--------------------------------------------------------------------------
    // Case groups
    //--------------------------------------------------------------------------

    // Each step boundary, at it and 0.05 mV either side, both signs
    task boundaries;
        input [8*16-1:0] set;
        input integer    first, last;
        input real weight0, weight1, weight2, weight3;
        integer size, side;
        real    boundary, offset;
        reg     [8*8-1:0] where;
        begin
            for (size = first; size <= last; size = size + 1)
                for (side = 0; side < 6; side = side + 1) begin
                    configure(0.0, weight0, weight1, weight2, weight3);
                    boundary = model.trip_at({1'b1, size[3:0]}) * -1.0;
                    offset = boundary + (side % 3 == 1 ? -0.05 : side % 3 == 2 ? 0.05 : 0.0);
                    where  = side % 3 == 0 ? "at" : side % 3 == 1 ? "inside" : "outside";
                    configure(side < 3 ? offset : -offset, weight0, weight1, weight2, weight3);
                    $sformat(label_buffer, "%0s_step%0d_%0s_%0s", set, size,
                             side < 3 ? "plus" : "minus", where);
                    case_search(label_buffer, -1, NONE);
                end
        end
    endtask

    // Offsets far outside the range must stop at magnitude 15
    task saturation;
        integer index;
        real    offset;
        begin
            for (index = 0; index < 4; index = index + 1) begin
                offset = index == 0 ? 32.0 : index == 1 ? 45.0 : index == 2 ? 100.0 : 1000.0;
                configure_even(offset);
                $sformat(label_buffer, "beyond_plus_%0d", $rtoi(offset));
                case_search(label_buffer, 5'b11111, NONE);
                configure_even(-offset);
                $sformat(label_buffer, "beyond_minus_%0d", $rtoi(offset));
                case_search(label_buffer, 5'b01111, NONE);
            end
        end
    endtask

    // A search broken off after a number of decisions, then run again
    task restart;
        input integer taken;
        begin
            $sformat(name, "restart_after_%0d", taken);
            configure_even(-27.0);
            begin_search(1);
            repeat (taken) @(negedge CLK);
            configure_even(9.0);
            begin_search(1);
            finish_search;
            check_search(5'b10100);
            check_hold;
            verdict(NONE);
        end
    endtask

    // Minority flips in every step, or a majority in the bit 2 step
    task flip_pattern;
        input majority;
        integer step, count, index;
        begin
            model.flips = 128'd0;
            for (step = 0; step < 5; step = step + 1) begin
                count = majority ? (step == 2 ? (VOTES + 1) / 2 : 0) : (VOTES - 1) / 2;
                for (index = 0; index < count; index = index + 1)
                    model.flips[step * VOTES + (step + 2 * index) % VOTES] = 1'b1;
            end
        end
    endtask

    // Searches with noise at the input (finding S2 figures)
    task noise_run;
        input integer runs;
        input integer most;
        input integer least;
        integer run, outside, split, index;
        reg     dissent;
        begin
            outside = 0;
            split   = 0;
            problem = "";
            for (run = 0; run < runs && problem == ""; run = run + 1) begin
                begin_search(1);
                finish_search;
                if (edges != STEPS || done !== 1'b1)
                    $sformat(problem, "run %0d ended after %0d falling edges", run, edges);
                if (magnitude_of(model.trip_at(found)) > 3.0)
                    outside = outside + 1;
                dissent = 1'b0;
                for (index = 0; index < STEPS; index = index + 1)
                    if (model.given[index] !== model.given[index - index % VOTES])
                        dissent = 1'b1;
                split = split + dissent;
            end
            $display("# noise: %0d of %0d searches end outside 3 mV, %0d had split votes",
                     outside, runs, split);
            if (problem != "") begin
                // set above
            end else if (outside > most || outside < least)
                $sformat(problem, "%0d of %0d searches end outside 3 mV, limits %0d to %0d",
                         outside, runs, least, most);
            else if (VOTES > 1 && split == 0)
                $sformat(problem, "no vote was split, so the noise is not seen");
        end
    endtask

    //--------------------------------------------------------------------------
    // Decode
    //--------------------------------------------------------------------------

    // The code is forced onto the register of the search while CLK is low,
    // so the decode is checked on the instance that drives the model.
    reg [4:0] forced_code;

    // Weighted sum of the enables, P minus Q, in LSB
    function integer enable_sum;
        input [3:0] on_p;
        input [3:0] on_q;
        integer bit_index;
        begin
            enable_sum = 0;
            for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin
                if (on_p[bit_index]) enable_sum = enable_sum + (1 << bit_index);
                if (on_q[bit_index]) enable_sum = enable_sum - (1 << bit_index);
            end
        end
    endfunction

    task check_enables;
        input [4:0]   code;
        input integer rule;
        integer magnitude, signed_code, difference;
        reg     [3:0] wanted_p, wanted_q;
        begin
            magnitude   = code[3:0];
            signed_code = code[4] ? magnitude : -magnitude;
            difference  = enable_sum(trimp, trimq);
            wanted_p    = code[4] ? code[3:0] : 4'd0;
            wanted_q    = code[4] ? 4'd0 : code[3:0];

            if (^{trimp, trimq} === 1'bx) begin
                $sformat(problem, "code %b gives unknown enables P %b Q %b", code, trimp, trimq);
                kind = UNKNOWN;
            end else if (rule == ONE_SIDE && trimp != 4'd0 && trimq != 4'd0) begin
                $sformat(problem, "code %b enables P %b and Q %b together", code, trimp, trimq);
                kind = SIDES;
            end else if (rule == SIGNED_SUM && difference != signed_code) begin
                $sformat(problem, "code %b gives P %b Q %b, a sum of %0d, not %0d",
                         code, trimp, trimq, difference, signed_code);
                kind = SUM;
            end else if (rule == SIGN_ON_P && (trimp != wanted_p || trimq != wanted_q)) begin
                $sformat(problem, "code %b gives P %b Q %b, not P %b Q %b",
                         code, trimp, trimq, wanted_p, wanted_q);
                kind = SIDES;
            end
        end
    endtask

    // Every code in turn
    task case_decode;
        input [8*48-1:0] label;
        input integer    rule;
        integer code;
        begin
            name    = label;
            problem = "";
            kind    = NONE;
            @(negedge CLK);
            forced_code = 5'd0;
            force search.TRIM = forced_code;
            for (code = 0; code < 32 && problem == ""; code = code + 1) begin
                forced_code = code[4:0];
                #1 check_enables(forced_code, rule);
            end
            release search.TRIM;
            verdict(NONE);
        end
    endtask

    // Two codes, each checked against every rule
    task case_decode_codes;
        input [8*48-1:0] label;
        input [4:0]      first, second;
        input integer    fault;
        integer rule;
        begin
            name    = label;
            problem = "";
            kind    = NONE;
            @(negedge CLK);
            forced_code = first;
            force search.TRIM = forced_code;
            for (rule = ONE_SIDE; rule <= SIGN_ON_P && problem == ""; rule = rule + 1) begin
                forced_code = first;
                #1 check_enables(forced_code, rule);
                forced_code = second;
                #1 if (problem == "") check_enables(forced_code, rule);
            end
            release search.TRIM;
            verdict(fault);
        end
    endtask

    //--------------------------------------------------------------------------
    // Cases
    //--------------------------------------------------------------------------

    initial begin
        START       = 1'b0;
        probe_clock = 1'b0;
        probe_p     = 4'd0;
        probe_q     = 4'd0;
        #(PERIOD);

`ifdef LATE_CODE
        // Finding R5: +9 mV with a 2 mV LSB ends at code 8
        configure_even(9.0);
        case_search("r5_plus_9mV", -1, CODE);
        configure_even(-9.0);
        case_search("r5_minus_9mV", -1, CODE);
`else
        // Equal steps of 2 mV
        configure_even(0.0);
        case_search("zero", 5'b10000, NONE);
        configure_even(9.0);
        case_search("plus_9mV", 5'b10100, NONE);
        configure_even(-9.0);
        case_search("minus_9mV", 5'b00100, NONE);
        configure_even(0.01);
        case_search("plus_tiny", 5'b10000, NONE);
        configure_even(-0.01);
        case_search("minus_tiny", 5'b00000, NONE);

        if (VOTES == 1) begin
            boundaries("even", 1, 15, 2.0, 4.0, 8.0, 16.0);
            boundaries("unequal", 1, 15, 1.7, 4.3, 7.9, 17.2);
            boundaries("heavy_low", 1, 15, 2.4, 3.7, 8.3, 15.2);
        end else begin
            boundaries("even", 1, 1, 2.0, 4.0, 8.0, 16.0);
            boundaries("even", 8, 8, 2.0, 4.0, 8.0, 16.0);
            boundaries("even", 15, 15, 2.0, 4.0, 8.0, 16.0);
            boundaries("unequal", 7, 8, 1.7, 4.3, 7.9, 17.2);
        end
        saturation;

        // Bit 3 below the sum of the lower bits
        configure(13.0, 2.0, 4.0, 8.0, 12.0);
        case_search("nonmonotonic", 5'b11000, NONE);

        // Restarts at the first read, mid step, and just before DONE. The
        // first search decides high until then, so leftover votes show.
        restart(0);
        restart(1);
        if (VOTES > 1) begin
            restart(VOTES - 1);
            restart(VOTES + VOTES / 2);
        end
        restart(3 * VOTES);
        restart(STEPS - 1);

        // START held high for several falling edges
        name = "start_held";
        configure_even(-21.0);
        begin_search(6);
        finish_search;
        check_search(5'b01010);
        check_hold;
        verdict(NONE);

        // Trim wired the other way round must be seen
        configure_even(9.0);
        model.polarity = -1;
        case_search("reversed_trim", -1, AWAY);

        // Minority of flipped decisions in every step
        if (VOTES > 1) begin
            configure_even(9.0);
            flip_pattern(1'b0);
            case_search("minority_flips", 5'b10100, NONE);
            configure_even(-27.0);
            flip_pattern(1'b0);
            case_search("minority_flips_minus", 5'b01101, NONE);
        end

        // A flipped majority in the bit 2 step gives code 10011, which the
        // residual check must reject
        configure_even(9.0);
        flip_pattern(1'b1);
        case_search(VOTES == 1 ? "single_flip" : "majority_flips", 5'b10011, RESIDUAL);

        // Noise of 0.4 mV with a 2.5 mV LSB, right code leaving 0.6 mV.
        // Limits are about 4 sigma of the binomial count.
        name = "noise";
        configure(10.6, 2.5, 5.0, 10.0, 20.0);
        model.noise = 0.4;
        model.seed  = 7;
        if (VOTES == 1)
            noise_run(400, 50, 8);
        else if (VOTES == 3)
            noise_run(400, 15, 0);
        else
            noise_run(400, 0, 0);
        verdict(NONE);

        // The probe decides high with every group of P enabled, then sees
        // no enable at the rising edge and all of P 1 ns later. Its decision
        // must follow no enable until the next rising edge.
        name = "model_code_at_rise";
        problem = "";
        probe.offset = 9.0;
        probe_p = 4'b1111;
        #10 probe_clock = 1'b1;
        #(PERIOD / 2) probe_clock = 1'b0;
        probe_p = 4'd0;
        #(PERIOD / 2) probe_clock = 1'b1;
        #1 probe_p = 4'b1111;
        #(PERIOD / 2 - 1) probe_clock = 1'b0;
        #(PERIOD / 2 - 1);
        if (probe_out !== 1'b0)
            problem = "decision followed a code applied after the rising edge";
        #1 probe_clock = 1'b1;
        #5;
        if (problem == "" && probe_out !== 1'b1)
            problem = "decision missed the code present at the rising edge";
        verdict(NONE);

        name = "code_changes_on_fall";
        problem = "";
        if (early_changes != 0 || early_enables != 0)
            $sformat(problem, "code changed %0d times and enables %0d times while CLK was high",
                     early_changes, early_enables);
        verdict(NONE);

        name = "default_votes";
        problem = "";
        if (plain.VOTES != 15)
            $sformat(problem, "default VOTES is %0d, not 15", plain.VOTES);
        verdict(NONE);

        // Decode of the code held in the search
        case_decode("decode_one_side", ONE_SIDE);
        case_decode("decode_signed_sum", SIGNED_SUM);
        case_decode("decode_sign_on_p", SIGN_ON_P);
        case_decode_codes("decode_lsb_both_signs", 5'b10001, 5'b00001, NONE);
        case_decode_codes("decode_msb_both_signs", 5'b01000, 5'b11000, NONE);

        // Garbled codes must be reported, never read as zero
        case_decode_codes("decode_unknown_sign", 5'b10000, 5'bx0110, UNKNOWN);
        case_decode_codes("decode_floating_bit", 5'b11z01, 5'b10000, UNKNOWN);
`endif

        $display("# end of cases");
        $finish;
    end

endmodule
