// Decimator run on a recorded bitstream

`timescale 1ns / 1ps

module decimate;
    localparam real PERIOD = 1.0e9 / 2.048e6;

    logic clk = 1'b0;
    logic por_n, band_4k, dout = 1'b0;
    logic [19:0] sample;
    logic sample_valid;
    string bits_name, out_name;
    int band = -1, bits = -1, in_file, out_file, value, written = 0;

    always #(PERIOD / 2) clk = ~clk;

    sinc3 dut (
        .clk(clk),
        .por_n(por_n),
        .band_4k(band_4k),
        .dout(dout),
        .sample(sample),
        .sample_valid(sample_valid)
    );

    // Write each strobed sample, read in the middle of its cycle
    always @(negedge clk) begin
        if (sample_valid === 1'b1) begin
            $fdisplay(out_file, "%0d", $signed(sample));
            written++;
        end
    end

    initial begin
        por_n = 1'b0;
        if (!$value$plusargs("bits=%s", bits_name) || !$value$plusargs("count=%d", bits)
            || !$value$plusargs("band=%d", band) || !$value$plusargs("out=%s", out_name) || bits <= 0
            || (band != 0 && band != 1)) begin
            $display("decimate: give +bits=FILE +count=N +band=0|1 +out=FILE");
            $finish(1);
        end
        in_file = $fopen(bits_name, "r");
        out_file = $fopen(out_name, "w");
        if (in_file == 0 || out_file == 0) begin
            $display("decimate: cannot open %s or %s", bits_name, out_name);
            $finish(1);
        end
        band_4k = band[0];

        // Release por_n between edges after four clocks
        repeat (4) @(posedge clk);
        #100;
        por_n = 1'b1;

        // Start the bits so that the first one is the first the filter takes
        // The filter runs from the third edge after the release and integrates the bit sampled
        // on the falling edge before it.
        repeat (3) @(posedge clk);
        for (int index = 0; index < bits; index++) begin
            if (index > 0) @(posedge clk);
            #30;
            if ($fscanf(in_file, "%d", value) != 1 || (value != 0 && value != 1)) begin
                $display("decimate: bit %0d of %s is missing or not a bit", index, bits_name);
                $finish(1);
            end
            dout = value[0];
        end

        // Clock until the last sample that holds only recorded bits
        repeat (4) @(posedge clk);
        @(negedge clk);
        #1;
        $fclose(in_file);
        $fclose(out_file);
        $display("decimate: wrote %0d samples", written);
        $finish(0);
    end
endmodule
