// Test logic of the zero-current detector: windows, ring counter, period timer and read-out.
`timescale 1ns/1ps

module zcd_test (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic ring,
    output logic test_mode,
    output logic ring_mode,
    output logic sdo,
    output logic sdo_valid
);

    logic       window;
    logic       request;
    logic       clear;
    logic       enable;
    logic       timing;
    logic [9:0] count;

    zcd_test_control control (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .count     (count),
        .enable    (enable),
        .timing    (timing),
        .test_mode (test_mode),
        .ring_mode (ring_mode),
        .window    (window),
        .request   (request),
        .clear     (clear),
        .sdo       (sdo),
        .sdo_valid (sdo_valid)
    );

    zcd_ring_counter counter (
        .ring    (ring),
        .rst_n   (rst_n),
        .clear   (clear),
        .window  (window),
        .request (request),
        .enable  (enable),
        .timing  (timing),
        .count   (count)
    );

endmodule
