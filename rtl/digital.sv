// Digital part of the modulator

`timescale 1ns / 1ps

module digital #(
    parameter int COUNT = 1024,
    parameter int WINDOW = 30
) (
    input  logic clk,
    input  logic por_n,
    input  logic test_en,
    input  logic band_4k,
    input  logic dout,
    output logic tm,
    output logic apos,
    output logic aneg,
    output logic test_done,
    output logic test_pass,
    output logic test_sdo,
    output logic [19:0] sample,
    output logic sample_valid
);

    selftest #(
        .COUNT(COUNT),
        .WINDOW(WINDOW)
    ) self_test (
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

    sinc3 decimator (
        .clk(clk),
        .por_n(por_n),
        .band_4k(band_4k),
        .dout(dout),
        .sample(sample),
        .sample_valid(sample_valid)
    );

endmodule
