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

    // Count every unknown output of both builds, 1 ns after each clock edge and at time zero
    int watched = 0;
    initial begin
        #1;
        unknowns += product.outputs_unknown() + early.outputs_unknown();
        watched++;
    end
    always @(clk) begin
        #1;
        unknowns += product.outputs_unknown() + early.outputs_unknown();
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

        $display("unknown outputs counted at %0d instants, two builds of six outputs each", watched);
        passes = product.passes + early.passes;
        failures = product.failures + early.failures;
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passes, failures);
        $finish(0);
    end
endmodule
