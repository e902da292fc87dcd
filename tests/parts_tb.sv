// Model parts: first OTA gain against the swing, comparator offset

`timescale 1ns / 1ps

module parts_tb;
    real vdd = 1.8, vss = 0.0, vref = 0.9, inp = 0.9, inn = 0.9;
    logic clk = 1'b0, tm = 1'b0, apos = 1'b0, aneg = 1'b0;
    logic dout;

    // Unequal gains on either side and an output offset at rest, so that a swapped sign or level shows
    shelteredsigma #(
        .OTA1_GAIN_DB(70.0),
        .OTA1_OUT_BEYOND_NEG_V(-0.8),
        .OTA1_OUT_PEAK_NEG_V(-0.7),
        .OTA1_OUT_REST_V(0.05),
        .OTA1_OUT_PEAK_POS_V(0.7),
        .OTA1_OUT_BEYOND_POS_V(0.8),
        .OTA1_GAIN_BEYOND_NEG_DB(58.0),
        .OTA1_GAIN_PEAK_NEG_DB(66.0),
        .OTA1_GAIN_PEAK_POS_DB(64.0),
        .OTA1_GAIN_BEYOND_POS_DB(60.0)
    ) dut (
        .vdd(vdd), .vss(vss), .vref(vref), .inp(inp), .inn(inn),
        .clk(clk), .tm(tm), .apos(apos), .aneg(aneg), .dout(dout)
    );

    // Two quiet models whose second integrator starts 5 mV below and above a 10 mV comparator offset
    logic below_out, above_out;
    shelteredsigma #(.COMPARATOR_OFFSET_V(0.01), .START2(0.005 / 0.9)) below (
        .vdd(vdd), .vss(vss), .vref(vref), .inp(inp), .inn(inn),
        .clk(clk), .tm(tm), .apos(apos), .aneg(aneg), .dout(below_out)
    );
    shelteredsigma #(.COMPARATOR_OFFSET_V(0.01), .START2(0.015 / 0.9)) above (
        .vdd(vdd), .vss(vss), .vref(vref), .inp(inp), .inn(inn),
        .clk(clk), .tm(tm), .apos(apos), .aneg(aneg), .dout(above_out)
    );

    // Compare the gain at one output level with a value in dB
    task automatic expect_db(input real out, input real db, input string name);
        real got;
        got = 20.0 * $log10(dut.gain1_at(out));
        if (got > db - 1e-9 && got < db + 1e-9) $display("pass  %s", name);
        else $display("FAIL  %s: %.6f dB at %.3f V, %.6f dB expected", name, got, out, db);
    endtask

    initial begin
        expect_db(0.05, 70.0, "gain at the output at rest");
        expect_db(0.375, 67.0, "gain halfway to the positive peak");
        expect_db(-0.325, 68.0, "gain halfway to the negative peak");
        expect_db(0.7, 64.0, "gain at the positive peak");
        expect_db(0.75, 62.0, "gain between the positive peak and beyond");
        expect_db(-0.8, 58.0, "gain beyond the negative peak");
        expect_db(0.9, 56.0, "gain extended past the positive beyond level");
        expect_db(-3.0, 20.0, "gain held at 20 dB far past the swing");

        // y turns 1 only above the offset, as the comparator bench defines it
        #100 clk = 1'b1;
        #100;
        if (below_out === 1'b0) $display("pass  5 mV under a 10 mV offset decides 0");
        else $display("FAIL  5 mV under a 10 mV offset decides %b", below_out);
        if (above_out === 1'b1) $display("pass  15 mV over a 10 mV offset decides 1");
        else $display("FAIL  15 mV over a 10 mV offset decides %b", above_out);
        $display("done");
        $finish;
    end
endmodule
