// tonebit logic reference model
`timescale 1ns / 1ps

module decimator_reference (
    input  logic        clk,
    input  logic        enable,
    input  logic        bitstream,
    output logic        pd,
    output logic        rst,
    output int          data,
    output logic        valid,
    output int          cycle
);

    localparam int RESET_CYCLES = 48;
    localparam int FIRST_SAMPLE = 56;
    localparam int FIRST_WORD = 248;
    localparam int DECIMATION = 64;
    localparam int TAPS = 3 * DECIMATION - 2;

    // Weights of three cascaded 64-sample boxcars, newest sample first
    int weight [0:TAPS-1];

    initial begin : weights
        int box2 [0:2*DECIMATION-2];
        int total;

        for (int k = 0; k < 2 * DECIMATION - 1; k++) begin
            box2[k] = 0;
            for (int j = 0; j < DECIMATION; j++)
                if (k - j >= 0 && k - j < DECIMATION)
                    box2[k] += 1;
        end

        total = 0;
        for (int k = 0; k < TAPS; k++) begin
            weight[k] = 0;
            for (int j = 0; j < DECIMATION; j++)
                if (k - j >= 0 && k - j < 2 * DECIMATION - 1)
                    weight[k] += box2[k - j];
            total += weight[k];
        end

        if (total != 1 << 18)
            $fatal(1, "decimator_reference: the sinc3 weights sum to %0d, not 2^18", total);
    end

    // Samples as +1 or -1, from the decimator's first sample on
    int history[$];
    logic meta;

    initial begin
        pd = 1'bx;
        rst = 1'bx;
        data = 0;
        valid = 1'b0;
        cycle = 0;
        meta = 1'bx;
    end

    function automatic int settled_word();
        int sum = 0;
        int newest = history.size() - 1;

        if (history.size() < TAPS)
            $fatal(1, "decimator_reference: a word is due with only %0d samples", history.size());
        for (int k = 0; k < TAPS; k++)
            sum += weight[k] * history[newest - k];
        return sum;
    endfunction

    // Act on the state before each edge, as the flops do
    always @(posedge clk) begin : step
        logic awake;

        awake = meta;
        meta = enable;

        if (pd !== 1'b0) begin
            cycle = 0;
            data = 0;
            valid = 1'b0;
            history.delete();
        end else begin
            cycle = cycle + 1;

            // Form the word from the samples before this edge
            valid = cycle >= FIRST_WORD && (cycle - FIRST_WORD) % DECIMATION == 0;
            if (valid)
                data = settled_word();

            if (cycle >= FIRST_SAMPLE)
                history.push_back(bitstream ? 1 : -1);
        end

        pd = awake === 1'b1 ? 1'b0 : awake === 1'b0 ? 1'b1 : 1'bx;
        rst = pd === 1'b0 ? cycle < RESET_CYCLES : pd;
    end

endmodule
