// tonebit wake control and sinc3 decimator
`timescale 1ns / 1ps

module tonebit_dig (
    input  logic               clk,
    input  logic               enable,
    input  logic               bitstream,
    output logic               pd,
    output logic               rst,
    output logic signed [19:0] data,
    output logic               valid
);

    localparam int RESET_CYCLES = 48;
    localparam int DECIMATOR_DELAY = 8;
    localparam int DECIMATION = 64;
    localparam int FIRST_SETTLED_WORD = 3;

    // Compare counts before the edge, one less than the edge they act on
    localparam logic [5:0] RESET_LAST = 6'(RESET_CYCLES - 1);
    localparam logic [5:0] RUN_FIRST = 6'(RESET_CYCLES + DECIMATOR_DELAY - 1);
    localparam logic [5:0] PHASE_LAST = 6'(DECIMATION - 1);
    localparam logic [1:0] SETTLED_COUNT = 2'(FIRST_SETTLED_WORD - 1);

    // Synchronise enable
    logic enable_meta;
    logic awake;

    always_ff @(posedge clk) begin
        enable_meta <= enable;
        awake <= enable_meta;
    end

    assign pd = ~awake;

    // Count cycles since pd fell
    logic [5:0] wake_count;

    always_ff @(posedge clk)
        if (pd)
            wake_count <= '0;
        else if (wake_count != '1)
            wake_count <= wake_count + 1'b1;

    // Hold the integrators in reset while the bias settles
    logic rst_hold;

    always_ff @(posedge clk)
        if (pd)
            rst_hold <= 1'b1;
        else if (wake_count == RESET_LAST)
            rst_hold <= 1'b0;

    // OR two flop outputs, which never switch on the same edge, so rst cannot glitch.
    assign rst = rst_hold | pd;

    // Release the decimator
    logic run;

    assign run = !pd && wake_count >= RUN_FIRST;

    // Integrate the bitstream as +1 or -1
    logic signed [19:0] sample;
    logic signed [19:0] integrator1, integrator2, integrator3;
    logic signed [19:0] next1, next2, next3;

    assign sample = bitstream ? 20'sd1 : -20'sd1;
    assign next1 = integrator1 + sample;
    assign next2 = integrator2 + next1;
    assign next3 = integrator3 + next2;

    always_ff @(posedge clk)
        if (!run) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= next1;
            integrator2 <= next2;
            integrator3 <= next3;
        end

    // Mark the end of each block of 64 samples
    logic [5:0] phase;
    logic word_ready;

    always_ff @(posedge clk)
        if (!run) begin
            phase <= '0;
            word_ready <= 1'b0;
        end else begin
            phase <= phase + 1'b1;
            word_ready <= phase == PHASE_LAST;
        end

    // Differentiate at the output rate
    logic signed [19:0] delayed3, delayed_comb1, delayed_comb2;
    logic signed [19:0] comb1, comb2, comb3;

    assign comb1 = integrator3 - delayed3;
    assign comb2 = comb1 - delayed_comb1;
    assign comb3 = comb2 - delayed_comb2;

    always_ff @(posedge clk)
        if (!run) begin
            delayed3 <= '0;
            delayed_comb1 <= '0;
            delayed_comb2 <= '0;
        end else if (word_ready) begin
            delayed3 <= integrator3;
            delayed_comb1 <= comb1;
            delayed_comb2 <= comb2;
        end

    // Count words until the filter has seen only converted samples
    logic [1:0] word_count;
    logic settled;

    assign settled = word_count >= SETTLED_COUNT;

    always_ff @(posedge clk)
        if (!run)
            word_count <= '0;
        else if (word_ready && !settled)
            word_count <= word_count + 1'b1;

    // Present settled words only
    always_ff @(posedge clk)
        if (pd) begin
            data <= '0;
            valid <= 1'b0;
        end else begin
            valid <= word_ready && settled;
            if (word_ready && settled)
                data <= comb3;
        end

endmodule
