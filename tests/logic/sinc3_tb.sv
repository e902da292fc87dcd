// sinc3 decimator reference cases

`timescale 1ns / 1ps

module sinc3_tb;
    localparam real PERIOD = 488.28125;
    localparam int SHOWN = 5;

    logic clk = 1'b0;
    logic por_n = 1'b0, band_4k = 1'b0, dout = 1'b0;
    logic [19:0] sample;
    logic sample_valid;
    int passes = 0, failures = 0;
    string missed[$];
    int por_values[$], band_values[$], dout_values[$], valid_values[$], sample_values[$];

    always #(PERIOD / 2) clk = ~clk;

    sinc3 dut (
        .clk(clk),
        .por_n(por_n),
        .band_4k(band_4k),
        .dout(dout),
        .sample(sample),
        .sample_valid(sample_valid)
    );

    task automatic check(input bit ok, input string name, input string what);
        if (ok) begin
            passes++;
            $display("  ok    %s: %s", name, what);
        end else begin
            failures++;
            missed.push_back(name);
            $display("  FAIL  %s: %s", name, what);
        end
    endtask

    // Read a whole case into the drive and expect lists
    // Returns an empty string, or what is wrong with the file.
    function automatic string read_case(input string path);
        int file, cycles, line_number, fields;
        int por_value, band_value, dout_value, valid_value, sample_value;
        string line, extra;
        bit counted;

        por_values.delete();
        band_values.delete();
        dout_values.delete();
        valid_values.delete();
        sample_values.delete();
        file = $fopen(path, "r");
        if (file == 0) return "cannot read the file";
        cycles = 0;
        counted = 1'b0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line.len() > 0 && line[0] == "#" && !counted) continue;
            if (!counted) begin
                fields = $sscanf(line, "cycles %d %s", cycles, extra);
                if (fields != 1 || cycles <= 0) begin
                    $fclose(file);
                    return $sformatf("line %0d is not a cycle count", line_number);
                end
                counted = 1'b1;
                continue;
            end
            fields = $sscanf(line, "%d %d %d %d %d %s", por_value, band_value, dout_value, valid_value,
                             sample_value, extra);
            if (fields != 5 || $isunknown({por_value, band_value, dout_value, valid_value, sample_value})
                || por_value < 0 || por_value > 1 || band_value < 0 || band_value > 1 || dout_value < 0
                || dout_value > 1 || valid_value < 0 || valid_value > 1 || sample_value < -(1 << 19)
                || sample_value >= (1 << 19)) begin
                $fclose(file);
                return $sformatf("line %0d does not hold five fields in range", line_number);
            end
            por_values.push_back(por_value);
            band_values.push_back(band_value);
            dout_values.push_back(dout_value);
            valid_values.push_back(valid_value);
            sample_values.push_back(sample_value);
        end
        $fclose(file);
        if (!counted) return "no cycle count";
        if (por_values.size() != cycles)
            return $sformatf("%0d cycles where the file announces %0d", por_values.size(), cycles);
        return "";
    endfunction

    // Replay one case and compare every output of every cycle
    task automatic run_case(input string path, input string name);
        int mismatches, expected_strobes, strobes;
        int strobe_cycles[$], change_cycles[$];
        int last_old, first_new;
        logic valid_expected;
        logic [19:0] sample_expected;
        string problem;

        $display("case %s", name);
        problem = read_case(path);
        if (problem != "") begin
            check(1'b0, name, {"garbled or missing case, ", problem});
            return;
        end

        // Clear between edges, so the case starts from a known state
        @(posedge clk);
        #100;
        por_n = 1'b0;
        band_4k = band_values[0];
        dout = 1'b0;

        mismatches = 0;
        expected_strobes = 0;
        strobes = 0;
        for (int cycle = 0; cycle < por_values.size(); cycle++) begin
            @(posedge clk);
            #30;
            dout = dout_values[cycle];
            #70;
            por_n = por_values[cycle];
            if (cycle > 0 && band_values[cycle] != band_4k) change_cycles.push_back(cycle);
            band_4k = band_values[cycle];
            #300;
            if (sample_valid === 1'b1) strobe_cycles.push_back(cycle);
            valid_expected = valid_values[cycle];
            sample_expected = sample_values[cycle];
            expected_strobes += valid_expected;
            strobes += (sample_valid === 1'b1);
            if (sample_valid !== valid_expected || sample !== sample_expected) begin
                if (mismatches < SHOWN)
                    $display("  cycle %0d: sample_valid %b, sample %0d, expected %0d and %0d", cycle, sample_valid,
                             $signed(sample), valid_values[cycle], sample_values[cycle]);
                mismatches++;
            end
        end
        check(mismatches == 0, name, $sformatf("%0d cycles, %0d of %0d strobes seen, %0d cycles differ",
                                               por_values.size(), strobes, expected_strobes, mismatches));

        // Show the strobes on either side of each band change
        // The clear takes effect on the third edge after the change, so a strobe up to two cycles
        // after it still belongs to the old ratio.
        foreach (change_cycles[index]) begin
            last_old = -1;
            first_new = -1;
            foreach (strobe_cycles[strobe]) begin
                if (strobe_cycles[strobe] <= change_cycles[index] + 2) last_old = strobe_cycles[strobe];
                else if (first_new < 0) first_new = strobe_cycles[strobe];
            end
            $display("  band_4k %s in cycle %0d: strobes in cycle %0d before the clear and in cycle %0d after it",
                     band_values[change_cycles[index]] ? "rises" : "falls", change_cycles[index], last_old, first_new);
        end
    endtask

    initial begin
        string list, folder, name;
        int file;

        if (!$value$plusargs("list=%s", list) || !$value$plusargs("cases=%s", folder)) begin
            $display("sinc3_tb: give +list=FILE and +cases=FOLDER");
            $finish(1);
        end
        file = $fopen(list, "r");
        if (file == 0) begin
            $display("sinc3_tb: cannot read the case list %s", list);
            $finish(1);
        end
        $display("sinc3 cases from %s", list);
        while ($fscanf(file, "%s", name) == 1) begin
            if (name[0] == "#") begin
                void'($fgets(name, file));
                continue;
            end
            run_case({folder, "/", name}, name);
        end
        $fclose(file);
        if (passes + failures == 0) check(1'b0, list, "the list names no case");

        foreach (missed[index]) $display("missed: %s", missed[index]);
        $display("failures = %0d", failures);
        $display("%0d passed, %0d failed", passes, failures);
        $finish(0);
    end
endmodule
