// Production self-test sequencer

`timescale 1ns / 1ps

module selftest #(
    parameter int COUNT = 1024,
    parameter int WINDOW = 30,
    parameter int SETTLE_FIRST = 64,
    parameter int SETTLE = 32
) (
    input  logic clk,
    input  logic por_n,
    input  logic test_en,
    input  logic y,
    output logic tm,
    output logic apos,
    output logic aneg,
    output logic test_done,
    output logic test_pass,
    output logic test_sdo
);

    localparam int CW = $clog2(COUNT + 1);
    localparam int SETTLE_MAX = (SETTLE_FIRST > SETTLE) ? SETTLE_FIRST : SETTLE;
    localparam int LONGEST = (COUNT > SETTLE_MAX) ? COUNT : SETTLE_MAX;
    localparam int TW = $clog2(LONGEST + 1);
    localparam int SW = 1 + 3 * CW;
    localparam int DW = CW + 4;

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] SETTLING = 2'd1;
    localparam logic [1:0] COUNTING = 2'd2;
    localparam logic [1:0] DONE = 2'd3;

    logic enable_meta, enable_sync, run;
    logic y_sample;
    logic [1:0] phase, level;
    logic [TW-1:0] timer;
    logic [CW-1:0] ones, count_neg, count_zero;
    logic [1:0] passed;
    logic [SW-1:0] shifter;

    logic [CW-1:0] ones_next;
    logic [TW-1:0] settle_last;
    logic signed [DW-1:0] error_quad;
    logic level_ok;

    // Synchronise the test request
    // Only enable_meta sees test_en rise asynchronously. Every other register
    // holds zero until enable_sync is set, so its next state cannot change then.
    // For the same reason por_n may rise at any time: only enable_meta can
    // take a new value on that clock, and it is the synchroniser's first stage.
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else if (!test_en) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    assign run = test_en & enable_sync;

    // Sample y on the falling edge
    // The modulator output is valid from 30 ns after clk rises until the next
    // rising edge, so the falling edge sits in the middle of that window.
    always_ff @(negedge clk or negedge por_n) begin
        if (!por_n) y_sample <= 1'b0;
        else y_sample <= run & y;
    end

    // Check the finished level
    // 4 ones - COUNT (2 + 2 L) is twice the decoded error, exact for odd COUNT too.
    assign ones_next = ones + CW'(y_sample);
    assign settle_last = (level == 2'd0) ? TW'(SETTLE_FIRST - 1) : TW'(SETTLE - 1);

    always_comb begin
        error_quad = DW'(signed'({1'b0, ones_next, 2'b00})) - DW'(COUNT) * DW'(signed'({1'b0, level})) - DW'(COUNT);
        level_ok = (error_quad <= DW'(2 * WINDOW)) && (error_quad >= -DW'(2 * WINDOW));
    end

    // Step through the levels
    // por_n clears at once, and a low run clears on the clock.
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            phase <= IDLE;
            level <= 2'd0;
            timer <= '0;
            ones <= '0;
            count_neg <= '0;
            count_zero <= '0;
            passed <= '0;
            shifter <= '0;
            tm <= 1'b0;
            apos <= 1'b0;
            aneg <= 1'b0;
            test_done <= 1'b0;
            test_pass <= 1'b0;
        end else if (!run) begin
            phase <= IDLE;
            level <= 2'd0;
            timer <= '0;
            ones <= '0;
            count_neg <= '0;
            count_zero <= '0;
            passed <= '0;
            shifter <= '0;
            tm <= 1'b0;
            apos <= 1'b0;
            aneg <= 1'b0;
            test_done <= 1'b0;
            test_pass <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    phase <= SETTLING;
                    tm <= 1'b1;
                    aneg <= 1'b1;
                end

                SETTLING: begin
                    if (timer == settle_last) begin
                        phase <= COUNTING;
                        timer <= '0;
                        ones <= '0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                COUNTING: begin
                    ones <= ones_next;
                    if (timer == TW'(COUNT - 1)) begin
                        timer <= '0;
                        level <= level + 1'b1;
                        case (level)
                            2'd0: begin
                                count_neg <= ones_next;
                                passed[0] <= level_ok;
                                phase <= SETTLING;
                                aneg <= 1'b0;
                            end
                            2'd1: begin
                                count_zero <= ones_next;
                                passed[1] <= level_ok;
                                phase <= SETTLING;
                                apos <= 1'b1;
                            end
                            default: begin
                                phase <= DONE;
                                tm <= 1'b0;
                                apos <= 1'b0;
                                test_done <= 1'b1;
                                test_pass <= &{passed, level_ok};
                                shifter <= {&{passed, level_ok}, count_neg, count_zero, ones_next};
                            end
                        endcase
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                default: begin
                    shifter <= {shifter[SW-2:0], 1'b0};
                end
            endcase
        end
    end

    assign test_sdo = shifter[SW-1];

endmodule
