// Model parts: first OTA gain against the swing, comparator offset, chopper, limits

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
        .clk(clk), .por_n(1'b1), .chop_en(1'b0), .tm(tm), .apos(apos), .aneg(aneg), .dout(dout)
    );

    // Two quiet models whose second integrator starts 5 mV below and above a 10 mV comparator offset
    logic below_out, above_out;
    shelteredsigma #(.COMPARATOR_OFFSET_V(0.01), .START2(0.005 / 0.9)) below (
        .vdd(vdd), .vss(vss), .vref(vref), .inp(inp), .inn(inn),
        .clk(clk), .por_n(1'b1), .chop_en(1'b0), .tm(tm), .apos(apos), .aneg(aneg), .dout(below_out)
    );
    shelteredsigma #(.COMPARATOR_OFFSET_V(0.01), .START2(0.015 / 0.9)) above (
        .vdd(vdd), .vss(vss), .vref(vref), .inp(inp), .inn(inn),
        .clk(clk), .por_n(1'b1), .chop_en(1'b0), .tm(tm), .apos(apos), .aneg(aneg), .dout(above_out)
    );

    // Three quiet models at zero input with a 9 mV offset (1% of vref): resting, chopped, and
    // chopped with a 9 mV residual of the chopper's own
    logic chop_clk = 1'b0, chop_on = 1'b0;
    logic resting_out, chopped_out, residual_out;
    shelteredsigma #(.OFFSET1_V(0.009)) resting (
        .vdd(vdd), .vss(vss), .vref(vref), .inp(inp), .inn(inn),
        .clk(chop_clk), .por_n(1'b1), .chop_en(1'b0), .tm(tm), .apos(apos), .aneg(aneg), .dout(resting_out)
    );
    shelteredsigma #(.OFFSET1_V(0.009)) chopped (
        .vdd(vdd), .vss(vss), .vref(vref), .inp(inp), .inn(inn),
        .clk(chop_clk), .por_n(1'b1), .chop_en(chop_on), .tm(tm), .apos(apos), .aneg(aneg), .dout(chopped_out)
    );
    shelteredsigma #(.OFFSET1_V(0.009), .CHOP_RESIDUAL_V(0.009)) residual (
        .vdd(vdd), .vss(vss), .vref(vref), .inp(inp), .inn(inn),
        .clk(chop_clk), .por_n(1'b1), .chop_en(chop_on), .tm(tm), .apos(apos), .aneg(aneg), .dout(residual_out)
    );

    // Two models with unequal limits on either side, their inputs at the rails (twice full scale)
    logic clip_clk = 1'b0, rail_high_out, rail_low_out;
    real rail = 1.8, ground = 0.0;
    shelteredsigma #(.CLIP1_LOW_V(-0.5), .CLIP1_HIGH_V(0.6), .CLIP2_LOW_V(-0.4), .CLIP2_HIGH_V(0.7)) rail_high (
        .vdd(vdd), .vss(vss), .vref(vref), .inp(rail), .inn(ground),
        .clk(clip_clk), .por_n(1'b1), .chop_en(1'b0), .tm(tm), .apos(apos), .aneg(aneg), .dout(rail_high_out)
    );
    shelteredsigma #(.CLIP1_LOW_V(-0.5), .CLIP1_HIGH_V(0.6), .CLIP2_LOW_V(-0.4), .CLIP2_HIGH_V(0.7)) rail_low (
        .vdd(vdd), .vss(vss), .vref(vref), .inp(ground), .inn(rail),
        .clk(clip_clk), .por_n(1'b1), .chop_en(1'b0), .tm(tm), .apos(apos), .aneg(aneg), .dout(rail_low_out)
    );

    // Compare a voltage with its known value
    task automatic expect_volts(input real got, input real want, input string name);
        if (got > want - 1e-9 && got < want + 1e-9) $display("pass  %s", name);
        else $display("FAIL  %s: %.6f V, %.6f V expected", name, got, want);
    endtask

    // Compare a mean of y with a level, in units of full scale
    task automatic expect_level(input real got, input real level, input string name);
        if (got > level - 0.002 && got < level + 0.002) $display("pass  %s", name);
        else $display("FAIL  %s: %.5f FS, %.5f FS expected", name, got, level);
    endtask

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

        // Average y over 4096 cycles after 64 cycles of start
        begin
            real resting_sum = 0.0, chopped_sum = 0.0, residual_sum = 0.0;
            chop_on = 1'b1;
            for (int n = 0; n < 4160; n++) begin
                #100 chop_clk = 1'b1;
                #100 chop_clk = 1'b0;
                if (n >= 64) begin
                    resting_sum += resting_out ? 1.0 : -1.0;
                    chopped_sum += chopped_out ? 1.0 : -1.0;
                    residual_sum += residual_out ? 1.0 : -1.0;
                end
            end
            expect_level(resting_sum / 4096.0, 0.01, "a resting chopper leaves the offset in the level");
            expect_level(chopped_sum / 4096.0, 0.0, "the chopper takes the offset out of the level");
            expect_level(residual_sum / 4096.0, 0.01, "the chopper's residual stays in the level");
        end
        // Drive two limited models to either rail for 16 cycles; each state must stop exactly at
        // its own limit, never beyond it
        begin
            real high1 = -1.0, high2 = -1.0, low1 = 1.0, low2 = 1.0;
            for (int n = 0; n < 16; n++) begin
                #100 clip_clk = 1'b1;
                #100 clip_clk = 1'b0;
                high1 = (rail_high.v1 * vref > high1) ? rail_high.v1 * vref : high1;
                high2 = (rail_high.v2 * vref > high2) ? rail_high.v2 * vref : high2;
                low1 = (rail_low.v1 * vref < low1) ? rail_low.v1 * vref : low1;
                low2 = (rail_low.v2 * vref < low2) ? rail_low.v2 * vref : low2;
            end
            expect_volts(high1, 0.6, "first integrator stops at its high limit");
            expect_volts(high2, 0.7, "second integrator stops at its high limit");
            expect_volts(low1, -0.5, "first integrator stops at its low limit");
            expect_volts(low2, -0.4, "second integrator stops at its low limit");
            expect_volts(rail_high.v1 * vref, 0.6, "first integrator held at its high limit");
            expect_volts(rail_low.v2 * vref, -0.4, "second integrator held at its low limit");
        end
        $display("done");
        $finish;
    end
endmodule
