// Self-test logic smoke test

`timescale 1ns / 1ps

// First-order delta-sigma stand-in for the modulator
// Its density is exactly ones_per_count / COUNT over any COUNT consecutive
// cycles, so the expected counts are known to the bit.
module density_source #(
    parameter int COUNT = 256
) (
    input  logic clk,
    input  logic tm,
    input  logic apos,
    input  logic aneg,
    input  int   offset_neg,
    input  int   offset_zero,
    input  int   offset_pos,
    output logic y
);
    int accumulator = 0;
    int ones_per_count;

    initial y = 1'b0;

    always @(posedge clk) begin
        #30;
        if (tm && aneg) ones_per_count = COUNT / 4 + offset_neg;
        else if (tm && apos) ones_per_count = 3 * COUNT / 4 + offset_pos;
        else ones_per_count = COUNT / 2 + offset_zero;
        accumulator += ones_per_count;
        if (accumulator >= COUNT) begin
            accumulator -= COUNT;
            y = 1'b1;
        end else begin
            y = 1'b0;
        end
    end
endmodule

module selftest_harness #(
    parameter int COUNT = 256,
    parameter int WINDOW = 12,
    parameter bit EARLY_ENABLE = 1'b0,
    parameter int POR_CLOCKS = 3
) (
    input logic clk
);
    localparam int SETTLE_FIRST = 64;
    localparam int SETTLE = 32;
    localparam int CW = $clog2(COUNT + 1);
    localparam int SW = 1 + 3 * CW;

    logic test_en = EARLY_ENABLE;
    logic por_n;
    logic y, tm, apos, aneg, test_done, test_pass, test_sdo;
    int offset_neg = 0, offset_zero = 0, offset_pos = 0;
    int passes = 0, failures = 0, unknowns = 0;
    int neg_cycles, zero_cycles, pos_cycles, bad_cycles;

    selftest #(
        .COUNT(COUNT),
        .WINDOW(WINDOW),
        .SETTLE_FIRST(SETTLE_FIRST),
        .SETTLE(SETTLE)
    ) dut (
        .clk(clk),
        .por_n(por_n),
        .test_en(test_en),
        .y(y),
        .tm(tm),
        .apos(apos),
        .aneg(aneg),
        .test_done(test_done),
        .test_pass(test_pass),
        .test_sdo(test_sdo)
    );

    density_source #(.COUNT(COUNT)) source (
        .clk(clk),
        .tm(tm),
        .apos(apos),
        .aneg(aneg),
        .offset_neg(offset_neg),
        .offset_zero(offset_zero),
        .offset_pos(offset_pos),
        .y(y)
    );

    // Hold the power-on reset low from time zero, and release it between clock edges
    initial begin
        por_n = 1'b0;
        repeat (POR_CLOCKS) @(posedge clk);
        #100;
        por_n = 1'b1;
    end

    // Tally the level controls once per cycle
    always @(negedge clk) begin
        if (test_en) begin
            if (tm && aneg && !apos) neg_cycles++;
            else if (tm && !aneg && !apos) zero_cycles++;
            else if (tm && apos && !aneg) pos_cycles++;
            else if (apos || aneg) bad_cycles++;
        end
    end

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passes++;
            $display("  ok    %s", what);
        end else begin
            failures++;
            $display("  FAIL  %s", what);
        end
    endtask

    function automatic int outputs_unknown();
        return $isunknown(tm) + $isunknown(apos) + $isunknown(aneg) + $isunknown(test_done)
            + $isunknown(test_pass) + $isunknown(test_sdo);
    endfunction

    // Hold test_en low for two clocks and check that every output is a known 0
    task automatic clear_check(input string when);
        int unknown;
        test_en = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        unknown = outputs_unknown();
        unknowns += unknown;
        check(unknown == 0, $sformatf("%s: no unknown output after two clocks with test_en low", when));
        check({tm, apos, aneg, test_done, test_pass, test_sdo} === 6'b0,
              $sformatf("%s: every output is 0", when));
    endtask

    // Run one self-test with the given count offsets and check what it reports
    task automatic run_case(input int neg, input int zero, input int pos, input bit expect_pass,
                            input string name);
        $display("case %s (COUNT %0d, WINDOW %0d, offsets %0d %0d %0d)", name, COUNT, WINDOW, neg, zero, pos);
        offset_neg = neg;
        offset_zero = zero;
        offset_pos = pos;
        clear_check(name);

        // Raise test_en away from the clock edge, as a tester would
        @(negedge clk);
        #100;
        neg_cycles = 0;
        zero_cycles = 0;
        pos_cycles = 0;
        bad_cycles = 0;
        test_en = 1'b1;
        await_result(expect_pass, name);
    endtask

    // Wait for a running self-test to finish and check what it reports
    task automatic await_result(input bit expect_pass, input string name);
        int expected[3];
        logic [SW-1:0] stream, expected_stream;
        int cycles;

        cycles = 0;
        while (!test_done && cycles < 3 * COUNT + SETTLE_FIRST + 2 * SETTLE + 20) begin
            @(negedge clk);
            cycles++;
        end
        check(test_done === 1'b1, $sformatf("%s: test_done rises after %0d cycles", name, cycles));
        check(neg_cycles == SETTLE_FIRST + COUNT, $sformatf("%s: -1/2 applied for %0d cycles", name, neg_cycles));
        check(zero_cycles == SETTLE + COUNT, $sformatf("%s: 0 applied for %0d cycles", name, zero_cycles));
        check(pos_cycles == SETTLE + COUNT, $sformatf("%s: +1/2 applied for %0d cycles", name, pos_cycles));
        check(bad_cycles == 0, $sformatf("%s: no level outside test mode", name));
        check({tm, apos, aneg} === 3'b0, $sformatf("%s: tm, apos and aneg drop when done", name));
        check(test_pass === expect_pass, $sformatf("%s: test_pass is %b", name, test_pass));

        // Read the stream on test_sdo, one bit per clock
        expected[0] = COUNT / 4 + offset_neg;
        expected[1] = COUNT / 2 + offset_zero;
        expected[2] = 3 * COUNT / 4 + offset_pos;
        expected_stream = {expect_pass, CW'(expected[0]), CW'(expected[1]), CW'(expected[2])};
        for (int i = SW - 1; i >= 0; i--) begin
            stream[i] = test_sdo;
            @(negedge clk);
        end
        check(stream === expected_stream,
              $sformatf("%s: shifted flag %b and counts %0d %0d %0d (expected %b, %0d %0d %0d)", name, stream[SW-1],
                        stream[3*CW-1:2*CW], stream[2*CW-1:CW], stream[CW-1:0],
                        expect_pass, expected[0], expected[1], expected[2]));
        cycles = 0;
        repeat (2 * SW) begin
            if (test_sdo !== 1'b0 || test_done !== 1'b1 || test_pass !== expect_pass) cycles++;
            @(negedge clk);
        end
        check(cycles == 0, $sformatf("%s: test_sdo held at 0 with the result held", name));
    endtask
endmodule

module selftest_tb;
    localparam real PERIOD = 488.28125;

    logic clk = 1'b0;
    int passes, failures, unknowns;

    always #(PERIOD / 2) clk = ~clk;

    selftest_harness #(.COUNT(256), .WINDOW(12)) bench (.clk(clk));
    selftest_harness #(.COUNT(1024), .WINDOW(30)) product (.clk(clk));
    selftest_harness #(.COUNT(256), .WINDOW(12), .EARLY_ENABLE(1'b1)) early (.clk(clk));

    initial begin
        // Power up with test_en high: the outputs stay 0 while por_n is low, then the test runs by itself
        #1;
        early.check(early.outputs_unknown() == 0 && {early.tm, early.apos, early.aneg, early.test_done,
                                                     early.test_pass, early.test_sdo} === 6'b0,
                    "early: every output is a known 0 at time zero with por_n low");
        early.await_result(1'b1, "early, started by por_n");

        $display("reset check");
        bench.clear_check("bench at power-up");
        product.clear_check("product at power-up");

        // Fail each level one count beyond either edge of its window
        bench.run_case(0, 0, 0, 1'b1, "nominal");
        bench.run_case(6, -6, 6, 1'b1, "window edge inside");
        bench.run_case(-6, 6, -6, 1'b1, "window edge inside, other side");
        bench.run_case(7, 0, 0, 1'b0, "-1/2 high by one over");
        bench.run_case(-7, 0, 0, 1'b0, "-1/2 low by one over");
        bench.run_case(0, 7, 0, 1'b0, "0 high by one over");
        bench.run_case(0, -7, 0, 1'b0, "0 low by one over");
        bench.run_case(0, 0, 7, 1'b0, "+1/2 high by one over");
        bench.run_case(0, 0, -7, 1'b0, "+1/2 low by one over");
        bench.run_case(192, 128, 64, 1'b0, "y stuck at 1");
        bench.clear_check("bench after the cases");

        product.run_case(0, 0, 0, 1'b1, "product nominal");
        product.run_case(-15, 15, -15, 1'b1, "product window edge");
        product.run_case(15, -15, 15, 1'b1, "product window edge, other side");
        product.run_case(16, 0, 0, 1'b0, "product -1/2 over");
        product.run_case(-16, 0, 0, 1'b0, "product -1/2 under");
        product.run_case(0, 16, 0, 1'b0, "product 0 over");
        product.run_case(0, -16, 0, 1'b0, "product 0 under");
        product.run_case(0, 0, 16, 1'b0, "product +1/2 over");
        product.run_case(0, 0, -16, 1'b0, "product +1/2 under");

        passes = bench.passes + product.passes + early.passes;
        failures = bench.failures + product.failures + early.failures;
        unknowns = bench.unknowns + product.unknowns + early.unknowns;
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passes, failures);
        $finish(0);
    end
endmodule
