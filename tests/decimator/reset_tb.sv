// tonebit logic reset test
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 31.25;
    localparam int HOLD_CYCLES = 4;
    localparam int OUTPUT_BITS = 23;

    // Clock at 32 MHz
    logic clk = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    // Logic from power-up, every flop unknown
    logic enable = 1'b0;
    logic bitstream = 1'bx;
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

    // Leave the bitstream unknown while the integrators are held, where the comparator gives no defined bit
    int unsigned bit_seed = 5;

    always @(negedge clk)
        bitstream <= rst !== 1'b0 ? 1'bx : $urandom(bit_seed) % 2;

    // Count unknown and floating output bits once a cycle, after the power-up hold
    logic checking = 1'b0;
    int unknowns = 0;
    int reported = 0;
    int samples = 0;
    int words = 0;

    always @(negedge clk)
        if (checking) begin
            logic [OUTPUT_BITS-1:0] outputs;
            int found;

            outputs = {pd, rst, data, valid};
            samples++;
            found = 0;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    found++;
            if (found > 0 && reported < 10) begin
                reported++;
                $display("FAIL unknown output at %0t ns: pd %b rst %b data %b valid %b", $realtime, pd, rst, data, valid);
            end
            unknowns += found;
            if (valid === 1'b1)
                words++;
        end

    task automatic wake(int cycles, int least_words, string phase);
        int first_words = words;

        @(posedge clk);
        #7;
        enable = 1'b1;
        repeat (cycles) @(posedge clk);
        $display("%s: %0d cycles, %0d words, %0d unknown output bits so far", phase, cycles,
                 words - first_words, unknowns);
        if (words - first_words < least_words) begin
            $display("error: %s gave %0d words, fewer than %0d, so the reset test did not run through",
                     phase, words - first_words, least_words);
            $fatal(1, "reset_tb did not finish");
        end
    endtask

    initial begin
        $display("reset test: tonebit_dig from power-up with every flop unknown");

        // Hold enable low from power-up
        repeat (HOLD_CYCLES) @(posedge clk);
        #1;
        checking = 1'b1;
        $display("power-up hold: enable low for %0d cycles", HOLD_CYCLES);

        // Wake, convert, sleep and wake again
        wake(1000, 11, "first wake-up");
        @(posedge clk);
        #11;
        enable = 1'b0;
        repeat (6) @(posedge clk);
        wake(600, 5, "second wake-up");

        $display("reset test finished: %0d output samples of %0d bits", samples, OUTPUT_BITS);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
