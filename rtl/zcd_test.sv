// Test logic of the zero-current detector: window, loop counter and read-out.
`timescale 1ns/1ps

module zcd_test (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic osc,
    input  logic ring,
    output logic test_mode,
    output logic ring_mode,
    output logic sdo,
    output logic sdo_valid
);

    logic       window;
    logic       clear;
    logic [9:0] count;

    zcd_test_control control (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .count     (count),
        .test_mode (test_mode),
        .ring_mode (ring_mode),
        .window    (window),
        .clear     (clear),
        .sdo       (sdo),
        .sdo_valid (sdo_valid)
    );

    zcd_osc_counter counter (
        .osc       (osc),
        .ring      (ring),
        .ring_mode (ring_mode),
        .rst_n     (rst_n),
        .clear     (clear),
        .window    (window),
        .count     (count)
    );

endmodule
