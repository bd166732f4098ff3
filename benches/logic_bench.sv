`timescale 1ns / 1ps

module logic_bench;

    localparam realtime PERIOD = 5.0;
    localparam realtime DECISION_DELAY = 0.6;
    // two synchroniser stages, the start, then 29 clocks for the five bits
    localparam int DONE_EDGES = 32;
    localparam int HOLD_CLOCKS = 20;
    localparam int RANDOM_CASES = 2000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bias_ready = 1'b0;
    logic        replica = 1'b0;
    logic [15:0] fine = '0;
    logic [3:0]  coarse = '0;
    wire  [5:0]  code;
    wire         over, under;
    wire  [4:0]  trim;
    wire         done;

    always #(PERIOD / 2) clk = ~clk;

    bilfold_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .bias_ready(bias_ready),
        .fine      (fine),
        .coarse    (coarse),
        .replica   (replica),
        .code      (code),
        .over      (over),
        .under     (under),
        .trim      (trim),
        .done      (done)
    );

    int checks = 0;
    int failures = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("failure: %s", what);
        end
    endtask

    // front end model
    int threshold_shift [4];

    function automatic int fold_of(input int position);
        return (position + 64) / 16 - 4;
    endfunction

    function automatic logic [15:0] fine_decisions(input int position);
        int fold = fold_of(position);
        int offset = position - 16 * fold;
        for (int i = 0; i < 16; i++)
            fine_decisions[i] = (offset >= i) ^ fold[0];
    endfunction

    function automatic logic [3:0] coarse_decisions(input int position);
        for (int k = 0; k < 4; k++)
            coarse_decisions[k] = position >= 8 + 16 * k + threshold_shift[k];
    endfunction

    function automatic int clamped(input int position);
        return position < 0 ? 0 : position > 63 ? 63 : position;
    endfunction

    function automatic string input_name(input int position);
        if (position < 0)  return $sformatf("input at code %0d (under)", position);
        if (position > 63) return $sformatf("input at code %0d (over)", position);
        return $sformatf("input at code %0d", position);
    endfunction

    // expected outputs, slot 0 the sample before and slot 1 the one before that
    int    expected_code [2];
    bit    expected_under [2];
    bit    expected_over [2];
    bit    expected_valid [2];
    string expected_case [2];

    task automatic check_slot(input int slot, input string when);
        if (!expected_valid[slot]) return;
        check(code === 6'(expected_code[slot]) && under === expected_under[slot] && over === expected_over[slot],
              $sformatf("%s, %s: code %0d under %b over %b, expected code %0d under %b over %b",
                        expected_case[slot], when, code, under, over,
                        expected_code[slot], expected_under[slot], expected_over[slot]));
    endtask

    // The comparators decide after the strobe at the rising edge and hold the decision for a
    // cycle. The decisions are unknown from 0.2 ns before the rising edge, which stands for the
    // skew between strobe and digital clock, until the decision delay after it. Each sample is
    // checked just after the falling edge that brings its code and just before the falling
    // edge that replaces it.
    task automatic convert(input logic [15:0] fine_pattern, input logic [3:0] coarse_pattern,
                           input int want_code, input bit want_under, input bit want_over,
                           input string name);
        @(posedge clk);
        #(DECISION_DELAY);
        fine = fine_pattern;
        coarse = coarse_pattern;

        #(PERIOD / 2 - DECISION_DELAY - 0.2);
        check_slot(1, "before the falling edge that replaces it");
        #0.4;
        check_slot(0, "after the falling edge that brings it");

        #(PERIOD / 2 - 0.4);
        fine = 'x;
        coarse = 'x;

        expected_code[1] = expected_code[0];
        expected_under[1] = expected_under[0];
        expected_over[1] = expected_over[0];
        expected_valid[1] = expected_valid[0];
        expected_case[1] = expected_case[0];
        expected_code[0] = want_code;
        expected_under[0] = want_under;
        expected_over[0] = want_over;
        expected_valid[0] = 1'b1;
        expected_case[0] = name;
    endtask

    // A clean sample of another fold's parity between cases, so that a code one clock early or
    // late never matches by chance.
    task automatic convert_case(input logic [15:0] fine_pattern, input logic [3:0] coarse_pattern,
                                input int position, input int want_code, input string name);
        int spacer = 63 - clamped(want_code);
        convert(fine_pattern, coarse_pattern, clamped(want_code), position < 0, position > 63, name);
        threshold_shift = '{0, 0, 0, 0};
        convert(fine_decisions(spacer), coarse_decisions(spacer), spacer, 1'b0, 1'b0,
                $sformatf("spacer at code %0d", spacer));
    endtask

    task automatic flush();
        threshold_shift = '{0, 0, 0, 0};
        repeat (2) convert(fine_decisions(0), coarse_decisions(0), 0, 1'b0, 1'b0, "flush at code 0");
        expected_valid = '{1'b0, 1'b0};
        fine = fine_decisions(0);
        coarse = coarse_decisions(0);
    endtask

    task automatic encoder_cases();
        int seed = 11;

        // every code, and the folds on either side of the range
        for (int position = -16; position < 80; position++) begin
            threshold_shift = '{0, 0, 0, 0};
            convert_case(fine_decisions(position), coarse_decisions(position), position, position,
                         input_name(position));
        end

        // one coarse comparator deciding up to 8 codes early or late
        for (int position = -16; position < 80; position++)
            for (int k = 0; k < 4; k++)
                for (int shift = -8; shift <= 8; shift++) begin
                    if (shift == 0) continue;
                    threshold_shift = '{0, 0, 0, 0};
                    threshold_shift[k] = shift;
                    convert_case(fine_decisions(position), coarse_decisions(position), position, position,
                                 $sformatf("%s, coarse comparator at %0d deciding at %0d",
                                           input_name(position), 8 + 16 * k, 8 + 16 * k + shift));
                end

        // all four shifted alike
        for (int position = -16; position < 80; position++)
            for (int shift = -8; shift <= 8; shift++) begin
                threshold_shift = '{shift, shift, shift, shift};
                convert_case(fine_decisions(position), coarse_decisions(position), position, position,
                             $sformatf("%s, every coarse comparator shifted by %0d", input_name(position), shift));
            end

        // independent shifts, fixed seed
        for (int draw = 0; draw < RANDOM_CASES; draw++) begin
            int position = $unsigned($random(seed)) % 96 - 16;
            for (int k = 0; k < 4; k++)
                threshold_shift[k] = $unsigned($random(seed)) % 17 - 8;
            convert_case(fine_decisions(position), coarse_decisions(position), position, position,
                         $sformatf("%s, coarse comparators shifted by %0d %0d %0d %0d", input_name(position),
                                   threshold_shift[0], threshold_shift[1], threshold_shift[2], threshold_shift[3]));
        end

        // The encoder counts ones, so one wrong fine comparator other than F0 moves the code by
        // exactly one inside its fold: an extra one raises it in an even fold and lowers it in an
        // odd fold, and a missing one does the opposite. F0 picks the fold and is no bubble.
        for (int position = -16; position < 80; position++)
            for (int i = 1; i < 16; i++) begin
                logic [15:0] pattern = fine_decisions(position);
                bit extra = !pattern[i];
                bit odd = fold_of(position) % 2 != 0;
                int moved = position + ((extra ^ odd) ? 1 : -1);
                pattern[i] = extra;
                threshold_shift = '{0, 0, 0, 0};
                convert_case(pattern, coarse_decisions(position), position, moved,
                             $sformatf("%s, bubble at F%0d (%0d for %0d)", input_name(position), i,
                                       extra, !extra));
            end

        flush();
    endtask

    // bias and replica model: the replica reports above while the trim code lies below the
    // target point, and a strobe within the bias's delay of a trim change gives a random decision
    real     target_point = 0.5;
    int      bias_delay = 0;
    bit      replica_random = 1'b0;
    realtime trim_changed = 0;
    realtime strobe = 0;
    int      replica_seed = 5;

    always @(trim) trim_changed = $realtime;

    always @(posedge clk) begin
        strobe = $realtime;
        #0.4;
        if (replica_random || strobe - trim_changed < bias_delay * PERIOD)
            replica = $random(replica_seed) & 1;
        else
            replica = trim < target_point;
    end

    function automatic string target_name(input int target, input int delay);
        if (target < 0)
            return $sformatf("search with a replica never above, bias delay %0d clocks", delay);
        return $sformatf("search for target %0d, bias delay %0d clocks", target, delay);
    endfunction

    task automatic set_target(input int target, input int delay);
        target_point = target + 0.5;
        bias_delay = delay;
        replica_random = 1'b0;
    endtask

    // Every event of the search's start comes 1 ns after a falling edge, so that the count of
    // falling edges to done is exact.
    task automatic enter_reset(input int clocks, input string name);
        @(negedge clk);
        #1.0;
        rst_n = 1'b0;
        repeat (clocks) @(negedge clk);
        #0.1;
        check(trim === 5'd0 && done === 1'b0,
              $sformatf("%s: trim %0d done %b in reset, expected 0 and 0", name, trim, done));
        #0.9;
    endtask

    task automatic finish_search(input int target, input string name);
        int edges;
        int want;
        logic [4:0] final_code;
        bit ready;

        want = target < 0 ? 0 : target;
        edges = 0;
        while (edges < DONE_EDGES + 8) begin
            @(negedge clk);
            #0.1;
            edges++;
            if (done === 1'b1) break;
        end
        check(done === 1'b1 && edges == DONE_EDGES,
              $sformatf("%s: done at falling edge %0d after the start, expected %0d",
                        name, done === 1'b1 ? edges : -1, DONE_EDGES));
        check(trim === 5'(want), $sformatf("%s: final code %0d, expected %0d", name, trim, want));

        // code held after done, with the replica random and the bias dropping ready
        final_code = trim;
        ready = bias_ready;
        replica_random = 1'b1;
        for (int clock = 1; clock <= HOLD_CLOCKS; clock++) begin
            @(negedge clk);
            #0.1;
            check(trim === final_code && done === 1'b1,
                  $sformatf("%s: code %0d done %b %0d clocks after done, expected %0d held",
                            name, trim, done, clock, final_code));
            if (clock == HOLD_CLOCKS / 4) bias_ready = 1'b0;
            if (clock == HOLD_CLOCKS / 2) bias_ready = ready;
        end
        replica_random = 1'b0;
    endtask

    task automatic start_search(input bit ready_first, input int target, input int delay);
        string name = $sformatf("%s, ready after reset release", target_name(target, delay));
        if (ready_first)
            name = $sformatf("%s, ready before reset release", target_name(target, delay));
        set_target(target, delay);
        bias_ready = 1'b0;
        enter_reset(3, name);
        if (ready_first) begin
            bias_ready = 1'b1;
            repeat (3) @(negedge clk);
            #1.0;
            rst_n = 1'b1;
        end else begin
            rst_n = 1'b1;
            repeat (5) @(negedge clk);
            #1.0;
            bias_ready = 1'b1;
        end
        finish_search(target, name);
    endtask

    // reset again some falling edges after its release, held for some clocks or as a 2 ns pulse
    task automatic interrupted_search(input int target, input int delay, input int stop, input int clocks);
        string name = $sformatf("%s, reset again for %0d clocks at falling edge %0d after its release",
                                target_name(target, delay), clocks, stop);
        if (clocks == 0)
            name = $sformatf("%s, reset pulse of 2 ns at falling edge %0d after its release",
                             target_name(target, delay), stop);
        set_target(target, delay);
        bias_ready = 1'b1;
        enter_reset(2, name);
        rst_n = 1'b1;
        repeat (stop) @(negedge clk);
        #1.0;
        rst_n = 1'b0;
        if (clocks == 0) begin
            #1.0;
            check(trim === 5'd0 && done === 1'b0,
                  $sformatf("%s: trim %0d done %b in reset, expected 0 and 0", name, trim, done));
            #1.0;
        end else begin
            repeat (clocks) @(negedge clk);
            #0.1;
            check(trim === 5'd0 && done === 1'b0,
                  $sformatf("%s: trim %0d done %b in reset, expected 0 and 0", name, trim, done));
            #0.9;
        end
        rst_n = 1'b1;
        finish_search(target, name);
    endtask

    task automatic search_cases();
        string name;

        // every target at every bias delay that a decision 4.5 clocks after the trial allows
        for (int delay = 0; delay <= 4; delay++)
            for (int target = -1; target < 32; target++)
                start_search((target + delay) % 2 == 0, target, delay);

        // reset in the middle of a search, at every clock of it
        for (int stop = 1; stop < DONE_EDGES; stop++)
            interrupted_search((7 * stop + 3) % 32, 3, stop, 2);
        interrupted_search(21, 4, 13, 0);
        interrupted_search(6, 4, 30, 0);

        // reset after done
        start_search(1'b1, 25, 3);
        name = $sformatf("%s, reset after done", target_name(9, 3));
        set_target(9, 3);
        enter_reset(2, name);
        rst_n = 1'b1;
        finish_search(9, name);

        // ready rising and falling in reset, then rising after the release
        name = $sformatf("%s, ready falling in reset and rising again after the release", target_name(19, 3));
        set_target(19, 3);
        bias_ready = 1'b0;
        enter_reset(2, name);
        bias_ready = 1'b1;
        repeat (3) @(negedge clk);
        #1.0;
        bias_ready = 1'b0;
        repeat (2) @(negedge clk);
        #1.0;
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        #1.0;
        bias_ready = 1'b1;
        finish_search(19, name);

        // a ready pulse between two falling edges is never seen
        name = $sformatf("%s, ready pulse between falling edges before ready", target_name(12, 3));
        set_target(12, 3);
        bias_ready = 1'b0;
        enter_reset(2, name);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        #1.0;
        bias_ready = 1'b1;
        #2.5;
        bias_ready = 1'b0;
        repeat (4) @(negedge clk);
        #1.0;
        bias_ready = 1'b1;
        finish_search(12, name);

        // once started, the search runs on if ready falls and rises again
        name = $sformatf("%s, ready falling in the search", target_name(27, 3));
        set_target(27, 3);
        bias_ready = 1'b0;
        enter_reset(2, name);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        #1.0;
        bias_ready = 1'b1;
        fork
            finish_search(27, name);
            begin
                repeat (9) @(negedge clk);
                #1.0;
                bias_ready = 1'b0;
                repeat (7) @(negedge clk);
                #1.0;
                bias_ready = 1'b1;
            end
        join

        name = $sformatf("%s, ready falling in the search for good", target_name(3, 3));
        set_target(3, 3);
        bias_ready = 1'b0;
        enter_reset(2, name);
        rst_n = 1'b1;
        #5.0;
        bias_ready = 1'b1;
        fork
            finish_search(3, name);
            begin
                repeat (20) @(negedge clk);
                #1.0;
                bias_ready = 1'b0;
            end
        join
    endtask

    initial begin
        repeat (3) @(negedge clk);
        #1.0;
        rst_n = 1'b1;

        encoder_cases();
        search_cases();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1e6;
        $fatal(1, "the bench did not finish within 1 ms of simulated time");
    end

endmodule
