// sinc3 decimator

`timescale 1ns / 1ps

module sinc3 (
    input  logic clk,
    input  logic por_n,
    input  logic band_4k,
    input  logic dout,
    output logic [19:0] sample,
    output logic sample_valid
);

    localparam int WIDTH = 20;

    logic ready_meta, ready_sync, ready;
    logic band_meta, band_sync, band;
    logic dout_sample;
    logic clear, tick;
    logic [5:0] phase;
    logic [1:0] primed;
    logic [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    // Synchronise the release of por_n and the band selection
    // Three stages on por_n give the filter the same start after a release as
    // after a band change, which takes two stages and one clearing clock.
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
            ready <= 1'b0;
            band_meta <= 1'b0;
            band_sync <= 1'b0;
        end else begin
            ready_meta <= 1'b1;
            ready_sync <= ready_meta;
            ready <= ready_sync;
            band_meta <= band_4k;
            band_sync <= band_meta;
        end
    end

    // Sample the bitstream on the falling edge
    // dout is valid from 30 ns after clk rises, so the falling edge sits in the
    // middle of its window. The gate keeps this register at its cleared value
    // on the first clock after por_n rises.
    always_ff @(negedge clk or negedge por_n) begin
        if (!por_n) dout_sample <= 1'b0;
        else dout_sample <= ready_meta & dout;
    end

    // Form the combs at the output rate
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    assign clear = !ready || (band_sync != band);
    assign tick = (phase == (band ? 6'd63 : 6'd31));

    // Integrate every clock, and decimate on the last clock of each group
    // A clear restarts the filter from zero with the synchronised band, and
    // the first three samples after it are withheld.
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            band <= 1'b0;
            phase <= '0;
            primed <= '0;
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            sample <= '0;
            sample_valid <= 1'b0;
        end else if (clear) begin
            band <= band_sync;
            phase <= '0;
            primed <= '0;
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            sample <= '0;
            sample_valid <= 1'b0;
        end else begin
            integrator1 <= dout_sample ? integrator1 + 1'b1 : integrator1 - 1'b1;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
            sample_valid <= 1'b0;
            if (tick) begin
                phase <= '0;
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                if (primed == 2'd3) begin
                    sample <= comb3;
                    sample_valid <= 1'b1;
                end else begin
                    primed <= primed + 1'b1;
                end
            end else begin
                phase <= phase + 1'b1;
            end
        end
    end

endmodule
