// tonebit logic for ngspice co-simulation
`timescale 1ns / 1ps

module tonebit_dig_cosim (
    input  logic clk,
    input  logic enable,
    input  logic bitstream,
    output logic pd_b,
    output logic rst_b,
    output logic valid
);

    logic pd, rst;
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

    // Invert pd and rst here, so that the single kit inverter that drives each pin
    // restores them, and so that the co-simulation's first output, 0, means power-down.
    assign pd_b = ~pd;
    assign rst_b = ~rst;

    // Open the record files in the working directory
    string words_name, bits_name;
    integer words_file, bits_file;

    initial begin
        if (!$value$plusargs("words=%s", words_name))
            words_name = "words.txt";
        if (!$value$plusargs("bits=%s", bits_name))
            bits_name = "bits.txt";
        words_file = $fopen(words_name, "w");
        bits_file = $fopen(bits_name, "w");
        if (words_file == 0 || bits_file == 0)
            $fatal(1, "tonebit_dig_cosim: cannot open %s or %s", words_name, bits_name);
        $fdisplay(words_file, "# wake cycle word valid");
        $fdisplay(bits_file, "# wake cycle bit");
        $fflush(words_file);
        $fflush(bits_file);
    end

    // Count wake-ups, and cycles since pd fell
    integer wake = 0;
    integer cycle = 0;
    logic asleep = 1'b1;

    // Blocking updates are safe here because the logic changes its outputs by nonblocking ones.
    always @(posedge clk)
        if (pd !== 1'b0) begin
            asleep = 1'b1;
            cycle = 0;
        end else begin
            if (asleep)
                wake = wake + 1;
            asleep = 1'b0;
            cycle = cycle + 1;

            // Record the bit sampled at this edge
            $fdisplay(bits_file, "%0d %0d %0d", wake, cycle, bitstream);
            $fflush(bits_file);

            // Record the word made at this edge while it is unsettled
            if (logic_core.word_ready && !logic_core.settled) begin
                $fdisplay(words_file, "%0d %0d %0d 0", wake, cycle, logic_core.comb3);
                $fflush(words_file);
            end

            // Record the settled word made at the previous edge
            if (valid === 1'b1) begin
                $fdisplay(words_file, "%0d %0d %0d 1", wake, cycle - 1, data);
                $fflush(words_file);
            end
        end

endmodule
