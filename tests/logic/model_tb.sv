// Self-test logic around the modulator model

`timescale 1ns / 1ps

// One product self-test against its own model instance
// Shifts are in units of full scale. The bench tallies dout itself over the cycles that the
// logic counts, and compares the logic's verdict and shifted counts with its own.
module model_case #(
    parameter NAME = "nominal",
    parameter real SHIFT_NEG = 0.0,
    parameter real SHIFT_ZERO = 0.0,
    parameter real SHIFT_POS = 0.0,
    parameter bit EXPECT_PASS = 1'b1,
    parameter int SEED = 1
) (
    input logic clk
);
    localparam int COUNT = 1024;
    localparam int WINDOW = 30;
    localparam int SETTLE_FIRST = 64;
    localparam int SETTLE = 32;
    localparam int CW = $clog2(COUNT + 1);
    localparam int SW = 1 + 3 * CW;
    localparam int TEST_CYCLES = 3 + SETTLE_FIRST + 2 * SETTLE + 3 * COUNT;

    // A rectangular count of this loop jitters by 2 counts of 2 ones - COUNT (1 + level), so a
    // tally may sit up to twice that from its intended shift.
    localparam int SHIFT_TOLERANCE = 4;

    real vdd = 1.8, vss = 0.0, vref = 0.9, inp = 0.9, inn = 0.9;
    logic test_en = 1'b0;
    logic por_n;
    logic dout, tm, apos, aneg, test_done, test_pass, test_sdo;

    int passes = 0, failures = 0;
    bit finished = 1'b0;
    string lines[$];

    // Typical-corner block figures
    shelteredsigma #(
        .OTA1_GAIN_DB(68.5),
        .OTA2_GAIN_DB(70.2),
        .SETTLE1_ERROR(1e-5),
        .SETTLE2_ERROR(1e-5),
        .NOISE_WHITE_V(183e-6),
        .NOISE_FLICKER_V2(5.7e-11),
        .PSRR_INPUT_DB(44.0),
        .COMPARATOR_OFFSET_V(0.16e-3),
        .VDD_NOMINAL(1.8),
        .SEED(SEED),
        .LEVEL_ERROR_NEG(SHIFT_NEG),
        .LEVEL_ERROR_ZERO(SHIFT_ZERO),
        .LEVEL_ERROR_POS(SHIFT_POS)
    ) modulator (
        .vdd(vdd),
        .vss(vss),
        .vref(vref),
        .inp(inp),
        .inn(inn),
        .clk(clk),
        .por_n(por_n),
        .chop_en(1'b1),
        .tm(tm),
        .apos(apos),
        .aneg(aneg),
        .dout(dout)
    );

    selftest #(
        .COUNT(COUNT),
        .WINDOW(WINDOW),
        .SETTLE_FIRST(SETTLE_FIRST),
        .SETTLE(SETTLE)
    ) dut (
        .clk(clk),
        .por_n(por_n),
        .test_en(test_en),
        .y(dout),
        .tm(tm),
        .apos(apos),
        .aneg(aneg),
        .test_done(test_done),
        .test_pass(test_pass),
        .test_sdo(test_sdo)
    );

    // Tally dout on the falling edge over the last COUNT cycles of each level
    logic [2:0] controls = 3'b000;
    int since = 0;
    int held[3];
    int tally[3];
    int stray = 0, dout_unknown = 0;

    always @(negedge clk) begin : tally_dout
        int level, settle;
        if ({tm, aneg, apos} !== controls) begin
            controls = {tm, aneg, apos};
            since = 0;
        end else begin
            since++;
        end
        case (controls)
            3'b110: level = 0;
            3'b100: level = 1;
            3'b101: level = 2;
            default: level = -1;
        endcase
        if (level >= 0) begin
            held[level]++;
            settle = (level == 0) ? SETTLE_FIRST : SETTLE;
            if (since >= settle && since < settle + COUNT) begin
                if ($isunknown(dout)) dout_unknown++;
                if (dout === 1'b1) tally[level]++;
            end
        end else if (controls !== 3'b000 && test_en) begin
            stray++;
        end
    end

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passes++;
            lines.push_back({"  ok    ", NAME, ": ", what});
        end else begin
            failures++;
            lines.push_back({"  FAIL  ", NAME, ": ", what});
        end
    endtask

    function automatic string percent(input real shift);
        return $sformatf("%+.1f%%", 100.0 * shift);
    endfunction

    // Print the case's record in one piece
    task automatic report();
        $display("case %s: %s, %s and %s FS on the -1/2, 0 and +1/2 levels, expected to %s", NAME,
                 percent(SHIFT_NEG), percent(SHIFT_ZERO), percent(SHIFT_POS), EXPECT_PASS ? "pass" : "fail");
        foreach (lines[index]) $display("%s", lines[index]);
    endtask

    initial begin : run
        real shift[3];
        string level_names[3];
        int error[3];
        int cycles, trailing;
        logic [SW-1:0] frame;
        logic [CW-1:0] shifted[3];
        bit in_window;

        shift[0] = SHIFT_NEG;
        shift[1] = SHIFT_ZERO;
        shift[2] = SHIFT_POS;
        level_names[0] = "-1/2";
        level_names[1] = "0";
        level_names[2] = "+1/2";

        // Power up with por_n and test_en low for two clocks
        por_n = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        check({tm, apos, aneg, test_done, test_pass, test_sdo} === 6'b0,
              "every output is a known 0 after two clocks with por_n and test_en low");
        #100;
        por_n = 1'b1;

        // Raise test_en between clock edges, as a tester would
        @(negedge clk);
        #100;
        test_en = 1'b1;

        // Wait for test_done, one rising edge at a time
        cycles = 0;
        while (test_done !== 1'b1 && cycles < TEST_CYCLES + 20) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(cycles == TEST_CYCLES, $sformatf("test_done rises on clock %0d of %0d", cycles, TEST_CYCLES));
        check(held[0] == SETTLE_FIRST + COUNT && held[1] == SETTLE + COUNT && held[2] == SETTLE + COUNT && stray == 0,
              $sformatf("levels held for %0d, %0d and %0d cycles, %0d cycles outside the three levels",
                        held[0], held[1], held[2], stray));
        check(dout_unknown == 0, $sformatf("dout unknown in %0d counted cycles", dout_unknown));

        // Compare the tallies with the intended shifts and with the window
        in_window = 1'b1;
        for (int level = 0; level < 3; level++) begin
            error[level] = 2 * tally[level] - COUNT * (level + 1) / 2;
            check(error[level] - shift[level] * COUNT <= SHIFT_TOLERANCE
                      && shift[level] * COUNT - error[level] <= SHIFT_TOLERANCE,
                  $sformatf("%s level tallies %0d ones, an error of %0d counts for a shift of %.2f",
                            level_names[level], tally[level], error[level], shift[level] * COUNT));
            if (error[level] > WINDOW || error[level] < -WINDOW) in_window = 1'b0;
        end
        if (in_window) check(EXPECT_PASS, $sformatf("the tallies lie inside the window of %0d counts", WINDOW));
        else check(!EXPECT_PASS, $sformatf("the tallies lie outside the window of %0d counts", WINDOW));

        // Check the verdict and the controls
        check(test_pass === EXPECT_PASS, $sformatf("test_pass is %b", test_pass));
        check({tm, apos, aneg} === 3'b0, "tm, apos and aneg drop with test_done");

        // Read the frame on test_sdo, one bit a falling edge, MSB first
        for (int position = SW - 1; position >= 0; position--) begin
            @(negedge clk);
            frame[position] = test_sdo;
        end
        shifted[0] = frame[3*CW-1:2*CW];
        shifted[1] = frame[2*CW-1:CW];
        shifted[2] = frame[CW-1:0];
        check(frame[SW-1] === test_pass, $sformatf("shifted flag %b matches test_pass", frame[SW-1]));
        check(shifted[0] === CW'(tally[0]) && shifted[1] === CW'(tally[1]) && shifted[2] === CW'(tally[2]),
              $sformatf("shifted counts %0d %0d %0d against tallies %0d %0d %0d",
                        shifted[0], shifted[1], shifted[2], tally[0], tally[1], tally[2]));

        // Check that test_sdo then rests at 0 with the result held
        trailing = 0;
        repeat (2 * SW) begin
            @(negedge clk);
            if (test_sdo !== 1'b0 || test_done !== 1'b1 || test_pass !== frame[SW-1]) trailing++;
        end
        check(trailing == 0, $sformatf("test_sdo rests at 0 with the result held (%0d cycles otherwise)", trailing));
        finished = 1'b1;
    end
endmodule

module model_tb;
    localparam real PERIOD = 488.28125;

    logic clk = 1'b0;
    int passes = 0, failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    // Window edges
    // The window is 30 counts, 2.93% FS at COUNT 1024. Shifts of 2.5% and 3.5% FS lie 4.4 and
    // 5.8 counts from it, clear of the 2-count jitter.
    model_case #(.NAME("nominal"), .SEED(1)) nominal (.clk(clk));
    model_case #(.NAME("-1/2 high inside"), .SHIFT_NEG(0.025), .SEED(2)) neg_high_inside (.clk(clk));
    model_case #(.NAME("-1/2 low inside"), .SHIFT_NEG(-0.025), .SEED(3)) neg_low_inside (.clk(clk));
    model_case #(.NAME("0 high inside"), .SHIFT_ZERO(0.025), .SEED(4)) zero_high_inside (.clk(clk));
    model_case #(.NAME("0 low inside"), .SHIFT_ZERO(-0.025), .SEED(5)) zero_low_inside (.clk(clk));
    model_case #(.NAME("+1/2 high inside"), .SHIFT_POS(0.025), .SEED(6)) pos_high_inside (.clk(clk));
    model_case #(.NAME("+1/2 low inside"), .SHIFT_POS(-0.025), .SEED(7)) pos_low_inside (.clk(clk));
    model_case #(.NAME("all three inside"), .SHIFT_NEG(-0.025), .SHIFT_ZERO(0.025), .SHIFT_POS(-0.025),
                 .SEED(8)) all_inside (.clk(clk));
    model_case #(.NAME("-1/2 high outside"), .SHIFT_NEG(0.035), .EXPECT_PASS(1'b0), .SEED(9)) neg_high_outside (.clk(clk));
    model_case #(.NAME("-1/2 low outside"), .SHIFT_NEG(-0.035), .EXPECT_PASS(1'b0), .SEED(10)) neg_low_outside (.clk(clk));
    model_case #(.NAME("0 high outside"), .SHIFT_ZERO(0.035), .EXPECT_PASS(1'b0), .SEED(11)) zero_high_outside (.clk(clk));
    model_case #(.NAME("0 low outside"), .SHIFT_ZERO(-0.035), .EXPECT_PASS(1'b0), .SEED(12)) zero_low_outside (.clk(clk));
    model_case #(.NAME("+1/2 high outside"), .SHIFT_POS(0.035), .EXPECT_PASS(1'b0), .SEED(13)) pos_high_outside (.clk(clk));
    model_case #(.NAME("+1/2 low outside"), .SHIFT_POS(-0.035), .EXPECT_PASS(1'b0), .SEED(14)) pos_low_outside (.clk(clk));

`define GATHER(instance) \
    wait (instance.finished); \
    instance.report(); \
    passes += instance.passes; \
    failures += instance.failures;

    // Report every case in order once it has finished
    initial begin
        $display("running 14 product self-tests (COUNT 1024, WINDOW 30) side by side on the typical-corner model");
        `GATHER(nominal)
        `GATHER(neg_high_inside)
        `GATHER(neg_low_inside)
        `GATHER(zero_high_inside)
        `GATHER(zero_low_inside)
        `GATHER(pos_high_inside)
        `GATHER(pos_low_inside)
        `GATHER(all_inside)
        `GATHER(neg_high_outside)
        `GATHER(neg_low_outside)
        `GATHER(zero_high_outside)
        `GATHER(zero_low_outside)
        `GATHER(pos_high_outside)
        `GATHER(pos_low_outside)

        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passes, failures);
        $finish(0);
    end
endmodule
