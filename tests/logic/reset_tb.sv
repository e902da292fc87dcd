// Self-test logic reset test

`timescale 1ns / 1ps

module reset_tb;
    localparam real PERIOD = 488.28125;
    localparam int TEST_CYCLES = 3 + 64 + 2 * 32 + 3 * 1024;
    localparam int POR_CLOCKS = 4;

    logic clk = 1'b0;
    int unknowns = 0, passes = 0, failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    // Product builds from the smoke test, one with test_en high from time zero
    selftest_harness #(.COUNT(1024), .WINDOW(30), .POR_CLOCKS(POR_CLOCKS)) product (.clk(clk));
    selftest_harness #(.COUNT(1024), .WINDOW(30), .EARLY_ENABLE(1'b1), .POR_CLOCKS(POR_CLOCKS)) early (.clk(clk));

    // Whole digital part, with test_en high and dout unknown from time zero
    localparam int RATIO = 64;
    logic whole_por_n, whole_dout;
    logic whole_tm, whole_apos, whole_aneg, whole_done, whole_pass, whole_sdo, whole_valid;
    logic [19:0] whole_sample;
    int whole_passes = 0, whole_failures = 0;
    bit decimator_checked = 1'b0;

    digital whole (
        .clk(clk),
        .por_n(whole_por_n),
        .test_en(1'b1),
        .band_4k(1'b1),
        .dout(whole_dout),
        .tm(whole_tm),
        .apos(whole_apos),
        .aneg(whole_aneg),
        .test_done(whole_done),
        .test_pass(whole_pass),
        .test_sdo(whole_sdo),
        .sample(whole_sample),
        .sample_valid(whole_valid)
    );

    function automatic int whole_unknown();
        return $isunknown(whole_tm) + $isunknown(whole_apos) + $isunknown(whole_aneg) + $isunknown(whole_done)
            + $isunknown(whole_pass) + $isunknown(whole_sdo) + $isunknown(whole_sample) + $isunknown(whole_valid);
    endfunction

    // Count every unknown output of the three builds, 1 ns after each clock edge and at time zero
    int watched = 0;
    initial begin
        #1;
        unknowns += product.outputs_unknown() + early.outputs_unknown() + whole_unknown();
        watched++;
    end
    always @(clk) begin
        #1;
        unknowns += product.outputs_unknown() + early.outputs_unknown() + whole_unknown();
        watched++;
    end

    function automatic string level(input logic value);
        if (value === 1'b0) return "low";
        if (value === 1'b1) return "high";
        return "unknown";
    endfunction

    function automatic string seen(input logic tm, apos, aneg, test_done, test_pass, test_sdo);
        return {"tm ", level(tm), ", apos ", level(apos), ", aneg ", level(aneg), ", test_done ", level(test_done),
                ", test_pass ", level(test_pass), ", test_sdo ", level(test_sdo)};
    endfunction

`define SEEN(INSTANCE) seen(INSTANCE.tm, INSTANCE.apos, INSTANCE.aneg, INSTANCE.test_done, INSTANCE.test_pass, \
                             INSTANCE.test_sdo)

    // Keep test_en low and check the outputs on every clock
    // The outputs must stay a known 0, not only read 0 on the second clock.
`define HOLD_LOW(INSTANCE, CLOCKS, WHEN) \
    begin \
        int unknown, raised; \
        unknown = 0; \
        raised = 0; \
        repeat (CLOCKS) begin \
            @(posedge clk); \
            #1; \
            unknown += INSTANCE.outputs_unknown(); \
            if ((INSTANCE.tm | INSTANCE.apos | INSTANCE.aneg | INSTANCE.test_done | INSTANCE.test_pass \
                 | INSTANCE.test_sdo) === 1'b1) raised++; \
        end \
        INSTANCE.check(unknown == 0 && raised == 0, \
                       $sformatf("%s: outputs stay a known 0 for %0d more clocks (%0d unknown, %0d high)", \
                                 WHEN, CLOCKS, unknown, raised)); \
    end

    // Raise test_en between clock edges and keep it high for a number of clocks
`define RAISE(INSTANCE, CLOCKS) \
    begin \
        @(negedge clk); \
        #100; \
        INSTANCE.test_en = 1'b1; \
        repeat (CLOCKS) @(posedge clk); \
    end

    task automatic whole_check(input bit ok, input string what);
        if (ok) begin
            whole_passes++;
            $display("  ok    decimator: %s", what);
        end else begin
            whole_failures++;
            $display("  FAIL  decimator: %s", what);
        end
    endtask

    // Drive three ones in four, +1/2 of full scale, from the first clock after por_n rises
    int density = 0;
    always @(posedge clk) begin
        #30;
        if (whole_por_n) begin
            whole_dout = (density != 3);
            density = (density + 1) % 4;
        end
    end

    // Count the clocks from a release of por_n to the first strobe, and check its sample
    task automatic await_first_sample(input string when);
        int clocks;
        clocks = 0;
        while (whole_valid !== 1'b1 && clocks < 5 * RATIO) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        whole_check(clocks == 4 * RATIO + 3, $sformatf("%s: first strobe on clock %0d after por_n rises", when, clocks));
        whole_check(whole_sample === 20'(RATIO * RATIO * RATIO / 2),
                    $sformatf("%s: first sample %0d at +1/2 of full scale", when, $signed(whole_sample)));
    endtask

    // Hold the whole digital part in reset with dout unknown, then release it and pull por_n once more
    initial begin
        whole_por_n = 1'b0;
        whole_dout = 1'bx;
        #0.5;
        $display("decimator with por_n low and dout unknown from time zero, at a ratio of %0d", RATIO);
        $display("  at time zero: sample %0d, sample_valid %s", whole_sample, level(whole_valid));
        whole_check(whole_sample === 20'd0 && whole_valid === 1'b0, "sample and sample_valid a known 0 at time zero");
        repeat (POR_CLOCKS) @(posedge clk);
        #100;
        whole_por_n = 1'b1;
        await_first_sample("after power-up");

        #100;
        whole_dout = 1'bx;
        whole_por_n = 1'b0;
        #1;
        $display("  1 ns after por_n falls on a strobe: sample %0d, sample_valid %s", whole_sample, level(whole_valid));
        whole_check(whole_sample === 20'd0 && whole_valid === 1'b0, "sample and sample_valid a known 0 1 ns after por_n falls");
        repeat (2) @(posedge clk);
        #100;
        whole_por_n = 1'b1;
        await_first_sample("after por_n was pulled low");
        decimator_checked = 1'b1;
    end

    initial begin
        // Record what a tester sees with test_en high from time zero and por_n low for a few clocks
        $display("test_en high from time zero, por_n low for %0d clocks", POR_CLOCKS);
        #0.5;
        $display("  at time zero: %s", `SEEN(early));
        for (int clock = 1; clock <= POR_CLOCKS + 2; clock++) begin
            @(posedge clk);
            #0.5;
            $display("  after clock %0d, por_n %s: %s", clock, level(early.por_n), `SEEN(early));
            early.check(`SEEN(early) == seen(0, 0, 0, 0, 0, 0),
                        $sformatf("test_en high from time zero: every output a known 0 after clock %0d", clock));
        end
        early.await_result(1'b1, "test_en high from time zero, started when por_n rises");

        // Power up with test_en low
        $display("test_en low from time zero");
        product.clear_check("test_en low from time zero");
        `HOLD_LOW(product, 8, "test_en low from time zero")

        // Clear with the modulator output unknown
        $display("y unknown while test_en is low");
        force product.y = 1'bx;
        product.clear_check("y unknown");
        `HOLD_LOW(product, 8, "y unknown")
        release product.y;

        // Drop test_en part way through a test
        $display("test_en dropped while the 0 level is counted");
        `RAISE(product, 1500)
        product.clear_check("test_en dropped while counting");
        `HOLD_LOW(product, 8, "test_en dropped while counting")

        $display("test_en dropped during the shift-out");
        `RAISE(product, TEST_CYCLES + 10)
        product.check(product.test_done === 1'b1, "test_done is high ten clocks into the shift-out");
        product.clear_check("test_en dropped during the shift-out");
        `HOLD_LOW(product, 8, "test_en dropped during the shift-out")

        // Pull por_n low while the 0 level is counted: the outputs clear at once
        $display("por_n pulled low while the 0 level is counted");
        `RAISE(product, 1500)
        product.check(product.tm === 1'b1, "tm is high while the 0 level is counted");
        #100;
        product.por_n = 1'b0;
        #1;
        product.check(`SEEN(product) == seen(0, 0, 0, 0, 0, 0), "every output a known 0 1 ns after por_n falls");
        repeat (2) @(posedge clk);
        #100;
        product.por_n = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        product.check(`SEEN(product) == seen(0, 0, 0, 0, 0, 0),
                      "every output still 0 two clocks after por_n rises, while the request is synchronised");
        product.clear_check("after por_n was pulled low");
        `HOLD_LOW(product, 8, "after por_n was pulled low")

        // Clear a finished test that holds test_done and test_pass high
        product.run_case(0, 0, 0, 1'b1, "full test before a clear");
        product.clear_check("after a finished test");
        `HOLD_LOW(product, 8, "after a finished test")

        wait (decimator_checked);
        $display("unknown outputs counted at %0d instants, two builds of six outputs and the whole digital part's eight",
                 watched);
        passes = product.passes + early.passes + whole_passes;
        failures = product.failures + early.failures + whole_failures;
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passes, failures);
        $finish(0);
    end
endmodule
