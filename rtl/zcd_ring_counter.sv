// Ring counter and period flag of the test loop, clocked by ring in both windows.
`timescale 1ns/1ps

module zcd_ring_counter (
    input  logic       ring,
    input  logic       rst_n,
    input  logic       clear,        // clk domain, asynchronous
    input  logic       window,       // clk domain
    input  logic       request,      // clk domain
    output logic       enable,       // to the clk domain
    output logic       timing,       // to the clk domain
    output logic [9:0] count
);

    localparam logic [6:0] Periods = 7'd100;

    logic       reset_n;
    logic       window_meta;
    logic       request_meta;
    logic       request_sync;
    logic [6:0] periods;

    // clear and rst_n are both glitch-free (an input and a register)
    assign reset_n = rst_n & ~clear;

    // SYNCHRONISERS
    always_ff @(posedge ring or negedge reset_n)
        if (!reset_n) begin
            window_meta  <= 1'b0;
            enable       <= 1'b0;
            request_meta <= 1'b0;
            request_sync <= 1'b0;
        end else begin
            window_meta  <= window;
            enable       <= window_meta;
            request_meta <= request;
            request_sync <= request_meta;
        end

    // SATURATING COUNT
    // The last increment comes on the edge that lowers enable, so the count is settled
    // once the clk domain sees enable low.
    always_ff @(posedge ring or negedge reset_n)
        if (!reset_n)
            count <= '0;
        else if (enable && count != 10'd1023)
            count <= count + 10'd1;

    // PERIOD FLAG
    // timing is high for exactly Periods periods, from the first edge after the request
    always_ff @(posedge ring or negedge reset_n)
        if (!reset_n) begin
            periods <= '0;
            timing  <= 1'b0;
        end else if (request_sync && periods <= Periods) begin
            periods <= periods + 7'd1;
            timing  <= periods != Periods;
        end

endmodule
