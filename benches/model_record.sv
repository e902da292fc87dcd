// Model record bench

`timescale 1ns / 1ps

module model_record;

    localparam real PERIOD_NS = 1.0e9 / 2.048e6;
    localparam real PI = 3.14159265358979;

    // record plan from plusargs
    int cycles = 65536;
    int signal_bin = 0;
    real amplitude = 0.0;
    real dc_level = 0.0;
    real level0 = 0.0, level1 = 0.0, level2 = 0.0;
    int hold = 0;
    int segment = 0;
    int supply_bin = 0;
    real supply_peak = 0.0;
    string out_name = "record.txt";
    int chop = 1;
    int chop_change = -1;
    int reset_cycles = 0;
    int lead = 0;
    real lead_level = 0.0;
    int lead_cycles = 0;
    string states_name = "";

    real vdd_nominal = 1.8;
    real vref_level = 0.9;
    real vdd_v, vss_v, vref_v, inp_v, inn_v;
    logic clk = 1'b0, tm = 1'b0, apos = 1'b0, aneg = 1'b0, por_n = 1'b0, chop_en = 1'b1;
    logic dout;
    integer out_file, states_file = 0;
    real x;

    shelteredsigma dut (
        .vdd(vdd_v), .vss(vss_v), .vref(vref_v), .inp(inp_v), .inn(inn_v),
        .clk(clk), .por_n(por_n), .chop_en(chop_en), .tm(tm), .apos(apos), .aneg(aneg), .dout(dout)
    );

    // Read the plan, then clock the model and write one bit a cycle
    // The input moves a quarter period before the rising edge, and dout is read on the falling
    // edge, as the self-test logic reads it.
    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("signal_bin=%d", signal_bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("dc=%f", dc_level));
        void'($value$plusargs("level0=%f", level0));
        void'($value$plusargs("level1=%f", level1));
        void'($value$plusargs("level2=%f", level2));
        void'($value$plusargs("hold=%d", hold));
        void'($value$plusargs("segment=%d", segment));
        void'($value$plusargs("supply_bin=%d", supply_bin));
        void'($value$plusargs("supply_peak=%f", supply_peak));
        void'($value$plusargs("vdd=%f", vdd_nominal));
        void'($value$plusargs("vref=%f", vref_level));
        void'($value$plusargs("out=%s", out_name));
        void'($value$plusargs("chop=%d", chop));
        void'($value$plusargs("chop_change=%d", chop_change));
        void'($value$plusargs("reset_cycles=%d", reset_cycles));
        void'($value$plusargs("lead=%d", lead));
        void'($value$plusargs("lead_level=%f", lead_level));
        void'($value$plusargs("lead_cycles=%d", lead_cycles));
        void'($value$plusargs("states=%s", states_name));

        out_file = $fopen(out_name, "w");
        if (out_file == 0) begin
            $display("model_record: cannot write %s", out_name);
            $finish(1);
        end
        if (states_name != "") begin
            states_file = $fopen(states_name, "w");
            if (states_file == 0) begin
                $display("model_record: cannot write %s", states_name);
                $finish(1);
            end
        end
        vss_v = 0.0;
        vref_v = vref_level;

        // Run the lead cycles ahead of cycle 0 on the same tone, and flip chop_en at cycle
        // chop_change when one is given
        // A lead segment of lead_cycles at lead_level follows the hold, and the dc levels follow it.
        for (int n = -lead; n < cycles; n++) begin
            por_n = (n + lead >= reset_cycles);
            chop_en = ((n >= chop_change && chop_change >= 0) ? !chop : chop) != 0;
            if (segment > 0) begin
                dc_level = (n < hold + lead_cycles + segment) ? level0
                         : (n < hold + lead_cycles + 2 * segment) ? level1 : level2;
                if (n >= hold && n < hold + lead_cycles) dc_level = lead_level;
            end
            x = dc_level + amplitude * $sin(2.0 * PI * signal_bin * n / cycles);
            inp_v = vref_level + 0.5 * vref_level * x;
            inn_v = vref_level - 0.5 * vref_level * x;
            vdd_v = vdd_nominal + supply_peak * $sin(2.0 * PI * supply_bin * n / cycles);
            #(0.25 * PERIOD_NS) clk = 1'b1;
            #(0.5 * PERIOD_NS) clk = 1'b0;
            $fdisplay(out_file, "%0d", dout);
            if (states_file != 0) $fdisplay(states_file, "%.6f %.6f", dut.v1 * vref_level, dut.v2 * vref_level);
            #(0.25 * PERIOD_NS);
        end
        $fclose(out_file);
        if (states_file != 0) $fclose(states_file);
        $display("model_record: wrote %0d bits to %s", lead + cycles, out_name);
        $finish;
    end

endmodule
