// tonebit logic self-checking testbench
`timescale 1ns / 1ps

module decimator_tb;

    localparam real PERIOD = 31.25;
    localparam int FIRST_WORD = 248;
    localparam int FULL_SCALE = 1 << 18;
    localparam int CYCLE_LIMIT = 400000;
    localparam int REPORTED_FAILURES = 20;

    // Clock at 32 MHz
    logic clk = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    // Logic and reference
    logic enable = 1'b0;
    logic bitstream = 1'b0;
    logic pd, rst, valid;
    logic signed [19:0] data;

    tonebit_dig logic_core (
        .clk(clk),
        .enable(enable),
        .bitstream(bitstream),
        .pd(pd),
        .rst(rst),
        .data(data),
        .valid(valid)
    );

    logic expected_pd, expected_rst, expected_valid;
    int expected_data;
    int expected_cycle;

    decimator_reference reference (
        .clk(clk),
        .enable(enable),
        .bitstream(bitstream),
        .pd(expected_pd),
        .rst(expected_rst),
        .data(expected_data),
        .valid(expected_valid),
        .cycle(expected_cycle)
    );

    // Bit source, changed at the falling edge
    typedef enum {DENSITY, RUNS, PATTERN} source_kind;

    source_kind source = DENSITY;
    int unsigned bit_seed = 1;
    int density = 500;
    int run_shortest = 1;
    int run_longest = 1;
    int run_left = 0;
    logic [15:0] pattern = '0;
    int pattern_length = 1;
    int pattern_index = 0;

    always @(negedge clk)
        case (source)
            DENSITY:
                bitstream <= $urandom(bit_seed) % 1000 < density;
            RUNS: begin
                if (run_left == 0) begin
                    run_left = run_shortest + $urandom(bit_seed) % (run_longest - run_shortest + 1);
                    bitstream <= ~bitstream;
                end
                run_left = run_left - 1;
            end
            PATTERN: begin
                bitstream <= pattern[pattern_index];
                pattern_index = (pattern_index + 1) % pattern_length;
            end
        endcase

    // Tallies
    int checks = 0;
    int failures = 0;
    int cycles = 0;
    int wakeups_checked = 0;
    logic fixed_word_due = 1'b0;
    int fixed_word = 0;

    function automatic void fail(string what);
        failures++;
        if (failures <= REPORTED_FAILURES)
            $display("FAIL at %0t ns, reference cycle %0d: %s", $realtime, expected_cycle, what);
        if (failures == REPORTED_FAILURES)
            $display("further failures are counted but not listed");
    endfunction

    // Compare every output one step after each rising edge, once the power-up hold has passed
    logic checking = 1'b0;
    logic previous_pd = 1'b1;
    int wake_cycle = 0;
    logic first_word_pending = 1'b0;

    task automatic compare_cycle();
        if (pd !== expected_pd)
            fail($sformatf("pd is %b, expected %b", pd, expected_pd));
        if (rst !== expected_rst)
            fail($sformatf("rst is %b, expected %b", rst, expected_rst));
        if (valid !== expected_valid)
            fail($sformatf("valid is %b, expected %b", valid, expected_valid));
        if ($isunknown(data) || int'(data) != expected_data)
            fail($sformatf("data is %0d, expected %0d", data, expected_data));

        // Count each word that the reference marks valid as one check
        if (expected_valid === 1'b1) begin
            checks++;
            if (fixed_word_due && (valid !== 1'b1 || $isunknown(data) || int'(data) != fixed_word))
                fail($sformatf("word is %0d, expected exactly %0d", data, fixed_word));
        end

        // Time the first valid word of each wake-up from the design's own pd
        if (pd === 1'b0) begin
            if (previous_pd !== 1'b0) begin
                wake_cycle = 0;
                first_word_pending = 1'b1;
            end else begin
                wake_cycle++;
            end
            if (first_word_pending && (valid === 1'b1 || wake_cycle > FIRST_WORD)) begin
                first_word_pending = 1'b0;
                wakeups_checked++;
                if (valid !== 1'b1 || wake_cycle != FIRST_WORD)
                    fail($sformatf("first valid word not at cycle %0d after pd fell (cycle %0d, valid %b)",
                                   FIRST_WORD, wake_cycle, valid));
            end
        end else begin
            first_word_pending = 1'b0;
        end
        previous_pd = pd;
    endtask

    always @(posedge clk) begin
        #1;
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("error: the testbench passed its limit of %0d cycles without finishing", CYCLE_LIMIT);
            $fatal(1, "decimator_tb did not finish");
        end
        if (checking)
            compare_cycle();
    end

    // Stimulus steps
    int unsigned enable_seed = 1;

    task automatic set_enable(logic value);
        @(posedge clk);
        #(2 + $urandom(enable_seed) % 28);
        enable = value;
    endtask

    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_words(int count, string group);
        int first = checks;
        int limit = cycles + count * 64 + 2 * FIRST_WORD;

        while (checks - first < count && cycles < limit)
            @(posedge clk);
        if (checks - first < count)
            fail($sformatf("%s gave %0d of %0d words", group, checks - first, count));
    endtask

    task automatic sleep_and_wake(int asleep_cycles);
        set_enable(1'b0);
        wait_cycles(asleep_cycles);
        set_enable(1'b1);
    endtask

    task automatic raise_pd_at(int pd_cycle);
        do begin
            @(posedge clk);
            #1;
        end while (expected_pd !== 1'b0 || expected_cycle != pd_cycle - 2);
        #(1 + $urandom(enable_seed) % 20);
        enable = 1'b0;
    endtask

    task automatic use_density(int permille, int unsigned seed);
        source = DENSITY;
        density = permille;
        bit_seed = seed;
    endtask

    task automatic report(string group, int first_words, int first_failures);
        $display("%s: %0d words, %0d failures, total wake-ups timed %0d", group,
                 checks - first_words, failures - first_failures, wakeups_checked);
    endtask

    // Stimulus groups
    int unsigned random_seeds[4] = '{1, 7, 1234, 20261};
    int densities[8] = '{10, 100, 250, 400, 600, 750, 900, 990};
    int word_edges[9] = '{47, 48, 55, 56, 247, 248, 249, 311, 312};
    int first_words, first_failures;

    initial begin
        $display("decimator testbench: tonebit_dig against its reference model");

        // Power up asleep
        wait_cycles(4);
        checking = 1'b1;

        // Unbiased random bits
        foreach (random_seeds[i]) begin
            first_words = checks;
            first_failures = failures;
            use_density(500, random_seeds[i]);
            enable_seed = random_seeds[i];
            sleep_and_wake(3);
            wait_words(250, "random bits");
            report($sformatf("random bits, seed %0d", random_seeds[i]), first_words, first_failures);
        end

        // Biased random bits
        foreach (densities[i]) begin
            first_words = checks;
            first_failures = failures;
            use_density(densities[i], 100 + i);
            sleep_and_wake(2 + i);
            wait_words(40, "biased bits");
            report($sformatf("biased bits, density %0d/1000", densities[i]), first_words, first_failures);
        end

        // Long runs of ones and zeros
        first_words = checks;
        first_failures = failures;
        source = RUNS;
        bit_seed = 31;
        run_shortest = 150;
        run_longest = 3000;
        sleep_and_wake(5);
        wait_words(200, "long runs");
        report("long runs of ones and zeros", first_words, first_failures);

        // All ones and all zeros sum to exactly full scale
        first_words = checks;
        first_failures = failures;
        use_density(1000, 41);
        sleep_and_wake(3);
        fixed_word = FULL_SCALE;
        fixed_word_due = 1'b1;
        wait_words(40, "all ones");
        fixed_word_due = 1'b0;
        report("all ones, exactly +2^18", first_words, first_failures);

        first_words = checks;
        first_failures = failures;
        use_density(0, 43);
        sleep_and_wake(3);
        fixed_word = -FULL_SCALE;
        fixed_word_due = 1'b1;
        wait_words(40, "all zeros");
        fixed_word_due = 1'b0;
        report("all zeros, exactly -2^18", first_words, first_failures);

        // Periodic patterns of a known level
        first_words = checks;
        first_failures = failures;
        source = PATTERN;
        pattern = 16'b0111;
        pattern_length = 4;
        sleep_and_wake(3);
        fixed_word = FULL_SCALE / 2;
        fixed_word_due = 1'b1;
        wait_words(20, "pattern 1 1 1 0");
        fixed_word_due = 1'b0;
        pattern = 16'b01;
        pattern_length = 2;
        sleep_and_wake(3);
        fixed_word = 0;
        fixed_word_due = 1'b1;
        wait_words(20, "pattern 1 0");
        fixed_word_due = 1'b0;
        report("patterns 1 1 1 0 (+0.5 FS) and 1 0 (0 FS)", first_words, first_failures);

        // Drop enable in the middle of a word, for a few cycles
        first_words = checks;
        first_failures = failures;
        use_density(500, 51);
        enable_seed = 52;
        repeat (40) begin
            sleep_and_wake(1 + $urandom(enable_seed) % 6);
            wait_words(1 + $urandom(enable_seed) % 3, "enable dropped mid-word");
            wait_cycles(1 + $urandom(enable_seed) % 62);
        end
        report("enable dropped mid-word", first_words, first_failures);

        // Raise pd on the edges around a word
        first_words = checks;
        first_failures = failures;
        use_density(500, 56);
        foreach (word_edges[i]) begin
            sleep_and_wake(1 + i % 3);
            raise_pd_at(word_edges[i]);
            wait_cycles(3);
        end
        report("pd raised around word edges", first_words, first_failures);

        // Toggle enable at random times, with pulses shorter than a cycle
        first_words = checks;
        first_failures = failures;
        use_density(650, 61);
        enable_seed = 62;
        repeat (300) begin
            set_enable(1'b0);
            if ($urandom(enable_seed) % 4 == 0) begin
                #(3 + $urandom(enable_seed) % 40);
                enable = 1'b1;
            end else begin
                wait_cycles(1 + $urandom(enable_seed) % 8);
                set_enable(1'b1);
            end
            wait_cycles(1 + $urandom(enable_seed) % 400);
        end
        report("enable toggled at random times", first_words, first_failures);

        // Finish with a wake-up after the last toggle
        first_words = checks;
        first_failures = failures;
        use_density(300, 71);
        sleep_and_wake(4);
        wait_words(20, "last wake-up");
        report("last wake-up", first_words, first_failures);

        if (wakeups_checked == 0)
            fail("no wake-up reached its first word");

        $display("decimator testbench finished: %0d cycles, %0d wake-ups timed", cycles, wakeups_checked);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
