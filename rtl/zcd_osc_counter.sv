// Oscillation counter of the test loop, clocked by the loop itself.
`timescale 1ns/1ps

module zcd_osc_counter (
    input  logic       osc,
    input  logic       ring,
    input  logic       ring_mode,
    input  logic       rst_n,
    input  logic       clear,        // clk domain, asynchronous
    input  logic       window,       // clk domain
    output logic [9:0] count
);

    logic count_clock;
    logic reset_n;
    logic window_meta;
    logic enable;

    // ring_mode moves only while clear is asserted, so the mux needs no glitch guard
    assign count_clock = ring_mode ? ring : osc;

    // clear and rst_n are both glitch-free (an input and a register)
    assign reset_n = rst_n & ~clear;

    // WINDOW SYNCHRONISER
    always_ff @(posedge count_clock or negedge reset_n)
        if (!reset_n) begin
            window_meta <= 1'b0;
            enable      <= 1'b0;
        end else begin
            window_meta <= window;
            enable      <= window_meta;
        end

    // SATURATING COUNT
    always_ff @(posedge count_clock or negedge reset_n)
        if (!reset_n)
            count <= 10'd0;
        else if (enable && count != 10'd1023)
            count <= count + 10'd1;

endmodule
