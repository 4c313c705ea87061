`timescale 1ns / 1ps

module cal_ctrl_tb;

    localparam real PERIOD = 25.0;
    localparam int STEP_UV = 2500;
    localparam int NOISE_UV = 625;
    localparam int CAL_EDGE = 3;
    localparam int DONE_EDGE = 42;
    localparam int SETTLE_CLOCKS = 4;
    localparam int VOTES = 7;
    localparam int BITS = 5;
    localparam int FROZEN_CLOCKS = 20;
    localparam logic [4:0] MID_SCALE = 5'b10000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] dec;
    logic       cal;
    logic       done;
    logic [4:0] trim0;
    logic [4:0] trim1;
    logic [4:0] trim2;
    logic [4:0] trim3;

    string case_name = "start";
    int    checks = 0;
    int    failures = 0;
    int    ties = 0;

    // votes seen, index 5 k + bit
    int ones [4 * BITS];
    int split_three = 0;
    int split_four = 0;

    // the comparator given an unknown decision in the case under way
    int unknown_comparator = -1;

    always #(PERIOD / 2) clk = ~clk;

    cal_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .cal   (cal),
        .done  (done),
        .trim0 (trim0),
        .trim1 (trim1),
        .trim2 (trim2),
        .trim3 (trim3)
    );

    quantizer_model #(
        .STEP_UV  (STEP_UV),
        .NOISE_UV (NOISE_UV)
    ) quantizer (
        .clk   (clk),
        .cal   (cal),
        .trim0 (trim0),
        .trim1 (trim1),
        .trim2 (trim2),
        .trim3 (trim3),
        .dec   (dec)
    );

    initial begin
        #(PERIOD * 5000);
        $display("logic_bench: timed out in case %s", case_name);
        $fatal(1);
    end

    function automatic logic [4:0] code_of(input int k);
        case (k)
            0:       code_of = trim0;
            1:       code_of = trim1;
            2:       code_of = trim2;
            default: code_of = trim3;
        endcase
    endfunction

    function automatic bit codes_at_mid_scale();
        codes_at_mid_scale = 1'b1;
        for (int k = 0; k < 4; k++)
            if (code_of(k) !== MID_SCALE) codes_at_mid_scale = 1'b0;
    endfunction

    // trial code that the votes call for
    function automatic logic [4:0] voted_code(input int k, input int trial_bit);
        voted_code = 5'b00000;
        for (int b = BITS - 1; b > trial_bit; b--)
            voted_code[b] = (ones[BITS * k + b] >= 4);
        if (trial_bit >= 0) voted_code[trial_bit] = 1'b1;
    endfunction

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", case_name, message);
        end
    endtask

    // nearest code, clamped, and both neighbours exactly halfway
    task automatic expected_codes(input int offset_uv, output int low, output int high);
        real steps;
        real lower;
        steps = real'(offset_uv) / STEP_UV;
        lower = $floor(steps);
        if (steps - lower < 0.5) begin
            low  = int'(lower);
            high = low;
        end else if (steps - lower > 0.5) begin
            low  = int'(lower) + 1;
            high = low;
        end else begin
            low  = int'(lower);
            high = low + 1;
        end
        low  = (low < -16) ? 0 : (low > 15) ? 31 : low + 16;
        high = (high < -16) ? 0 : (high > 15) ? 31 : high + 16;
    endtask

    // asserted a third of a period after an edge, so the change cannot come from the clock
    task automatic assert_reset();
        @(posedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #0.1;
        check(cal === 1'b0, "cal low as soon as reset is asserted");
        check(done === 1'b0, "done low as soon as reset is asserted");
        check(codes_at_mid_scale(), "codes at 10000 as soon as reset is asserted");
    endtask

    task automatic hold_reset(input int clocks);
        bit steady = 1'b1;
        repeat (clocks) begin
            @(posedge clk);
            #1;
            if (cal !== 1'b0 || done !== 1'b0 || !codes_at_mid_scale()) steady = 1'b0;
        end
        check(steady, "outputs at their reset values while reset is held");
    endtask

    task automatic release_reset();
        @(negedge clk);
        #2;
        rst_n = 1'b1;
    endtask

    // samples are taken 1 ns after the rising edge, where dec still holds what the logic
    // registered and the codes of the previous sample are those the comparators decided on
    task automatic search(input int abort_after, output int done_edge);
        int         edge_count = 0;
        int         cal_edge = -1;
        int         vote;
        int         trial_bit;
        bit         mid_scale_held = 1'b1;
        bit         cal_held = 1'b1;
        bit         early_done = 1'b0;
        bit         trials_followed = 1'b1;
        logic [4:0] previous [4];
        done_edge = -1;
        for (int i = 0; i < 4 * BITS; i++) ones[i] = 0;
        for (int k = 0; k < 4; k++) previous[k] = code_of(k);

        while (done_edge < 0 && edge_count < DONE_EDGE + 20) begin
            @(posedge clk);
            #1;
            edge_count++;
            if (cal_edge < 0 && cal === 1'b1) cal_edge = edge_count;
            if ((cal_edge < 0 || edge_count <= cal_edge + SETTLE_CLOCKS) && !codes_at_mid_scale())
                mid_scale_held = 1'b0;

            if (cal_edge > 0) begin
                vote = edge_count - cal_edge - SETTLE_CLOCKS - 1;
                if (vote >= 0 && vote < VOTES * BITS) begin
                    trial_bit = BITS - 1 - vote / VOTES;
                    for (int k = 0; k < 4; k++) begin
                        if (k != unknown_comparator && previous[k] !== voted_code(k, trial_bit))
                            trials_followed = 1'b0;
                        if (dec[k] === 1'b1) ones[BITS * k + trial_bit]++;
                    end
                end
            end

            if (done === 1'b1) begin
                done_edge = edge_count;
                if (cal_edge < 0) early_done = 1'b1;
            end else if (cal_edge > 0 && cal !== 1'b1) begin
                cal_held = 1'b0;
            end
            if (abort_after > 0 && edge_count == abort_after) begin
                check(cal_edge > 0 && cal === 1'b1 && done === 1'b0,
                      $sformatf("search running %0d clocks after release", edge_count));
                return;
            end
            for (int k = 0; k < 4; k++) previous[k] = code_of(k);
        end

        check(cal_edge == CAL_EDGE, $sformatf("cal rises on edge %0d after release, not %0d", cal_edge, CAL_EDGE));
        check(mid_scale_held, "codes at 10000 until four clocks after cal rises");
        check(cal_held, "cal stays high until done");
        check(!early_done, "done not before cal");
        check(done_edge == DONE_EDGE,
              $sformatf("done %0d clocks after release, not %0d", done_edge, DONE_EDGE));
        check(done_edge > 0 && cal === 1'b0, "cal falls on the clock that raises done");
        check(trials_followed, "each trial code follows the majority of the votes before it");
        $display("case %-12s cal rose %0d and done %0d clocks after release", case_name, cal_edge, done_edge);
    endtask

    // codes against nearest code and votes
    task automatic check_codes();
        int         low;
        int         high;
        string      either;
        logic [4:0] code;
        for (int k = 0; k < 4; k++) begin
            code = code_of(k);
            if (k == unknown_comparator) begin
                check($isunknown(code), $sformatf("comparator %0d code %05b unknown after an unknown decision", k, code));
                continue;
            end
            expected_codes(quantizer.offset_uv[k], low, high);
            either = "";
            if (low != high) begin
                ties++;
                either = $sformatf(" or %05b", 5'(high));
            end
            for (int b = 0; b < BITS; b++) begin
                if (ones[BITS * k + b] == 3) split_three++;
                if (ones[BITS * k + b] == 4) split_four++;
            end
            $display("case %-12s comparator %0d offset %8.3f mV code %05b expected %05b%s votes %0d %0d %0d %0d %0d",
                     case_name, k, quantizer.offset_uv[k] / 1000.0, code, 5'(low), either,
                     ones[BITS * k + 4], ones[BITS * k + 3], ones[BITS * k + 2], ones[BITS * k + 1], ones[BITS * k]);
            check(!$isunknown(code) && (int'(code) == low || int'(code) == high),
                  $sformatf("comparator %0d code %05b against the nearest code", k, code));
            check(code === voted_code(k, -1),
                  $sformatf("comparator %0d code %05b against its votes (%05b)", k, code, voted_code(k, -1)));
        end
    endtask

    task automatic check_frozen();
        logic [4:0] held [4];
        bit frozen = 1'b1;
        bit done_held = 1'b1;
        bit cal_low = 1'b1;
        for (int k = 0; k < 4; k++) held[k] = code_of(k);
        repeat (FROZEN_CLOCKS) begin
            @(posedge clk);
            #1;
            for (int k = 0; k < 4; k++) if (code_of(k) !== held[k]) frozen = 1'b0;
            if (done !== 1'b1) done_held = 1'b0;
            if (cal !== 1'b0) cal_low = 1'b0;
        end
        check(frozen, "codes frozen after done");
        check(done_held, "done stays high");
        check(cal_low, "cal stays low after done");
    endtask

    // reset during a run: 0.3 of a period after edge N ("abort"), in the time step of edge N
    // itself ("at_edge"), or as a 2 ns pulse 0.3 of a period after edge N ("glitch")
    task automatic interrupt(input string how, input int edges);
        repeat (edges) @(posedge clk);
        if (how != "at_edge") #(PERIOD * 0.3);
        rst_n = 1'b0;
        #0.1;
        check(cal === 1'b0 && done === 1'b0 && codes_at_mid_scale(),
              $sformatf("outputs at reset values after reset on edge %0d (%s)", edges, how));
        if (how == "glitch") begin
            #1.9;
            rst_n = 1'b1;
        end else begin
            hold_reset(2);
            release_reset();
        end
    endtask

    task automatic run_case(input string name, input int first, input int second, input int third,
                            input int fourth, input string how = "", input int edges = 0);
        int done_edge;
        case_name = name;
        quantizer.set_offsets(first, second, third, fourth);
        assert_reset();
        hold_reset(3);
        release_reset();

        if (how == "abort") begin
            search(edges, done_edge);
            assert_reset();
            hold_reset(2);
            release_reset();
        end else if (how != "") begin
            interrupt(how, edges);
        end

        search(0, done_edge);
        check_codes();
        check_frozen();
    endtask

    // offsets in uV, step 2.5 mV
    initial begin
        #(PERIOD * 2);
        run_case("spread",     -32250, -10250,   9750,  27750);
        run_case("beyond",     -75000, -42500,  40250,  60000);
        run_case("edges",      -40000,  37500, -41250,  38750);
        run_case("near_edges", -38750,  36250, -39750,  37250);
        run_case("halfway",     -1250,   1250,  18750, -21250);
        run_case("halfway_mid", -31250, -11250,  8750,  28750);
        run_case("on_codes",        0,   2500,  -2500,  20000);
        run_case("restarted",  -17250,  -5000,  12750,  24750, "abort", 24);
        run_case("settling",   -22250,   3750,  -8750,  14250, "abort", 5);
        run_case("done_edge",   12750, -27250,   6250, -3750, "at_edge", DONE_EDGE);
        run_case("glitch",      -6250,  31250, -13750,  1250, "glitch", 20);

        // one unknown decision in the votes of bit 4 leaves that comparator's code unknown
        unknown_comparator = 2;
        quantizer.unknown_comparator = 2;
        quantizer.unknown_clock = 8;
        run_case("unknown",    -17250,  -5000,  12750,  24750);
        unknown_comparator = -1;
        quantizer.unknown_comparator = -1;

        // the bench must see votes split both ways, or a threshold one vote off goes unseen
        case_name = "noise";
        check(quantizer.flipped > 0, "decision noise flips some decisions");
        check(split_three > 0 && split_four > 0, "votes of exactly three and exactly four ones");
        $display("decision noise flipped %0d of %0d decisions under cal", quantizer.flipped, quantizer.decisions);
        $display("%0d comparators halfway between codes, %0d votes of 3 ones and %0d of 4 ones in 7",
                 ties, split_three, split_four);
        $display("logic_bench summary: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
