`timescale 1ns/1ps

module zcd_test_reset_tb;

    localparam real ClockPeriod = 20.0;
    localparam real RingPeriod  = 47.0;

    // Every register powers up unknown, and so do the inputs until reset is asserted
    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic ring = 1'bx;
    logic test_mode;
    logic ring_mode;
    logic sdo;
    logic sdo_valid;

    zcd_test dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .ring      (ring),
        .test_mode (test_mode),
        .ring_mode (ring_mode),
        .sdo       (sdo),
        .sdo_valid (sdo_valid)
    );

    always #(ClockPeriod / 2) clk = ~clk;

    // UNKNOWN OUTPUT WATCH
    // Armed once reset has been low for 1 ns, then every output is looked at on each change
    // and on each clk edge until the end.
    bit armed = 0;
    bit [3:0] unknown = '0;
    int bits_read = 0;

    task automatic look;
        if (armed) begin
            if ($isunknown(test_mode)) unknown[0] = 1;
            if ($isunknown(ring_mode)) unknown[1] = 1;
            if ($isunknown(sdo))       unknown[2] = 1;
            if ($isunknown(sdo_valid)) unknown[3] = 1;
        end
    endtask

    always @(test_mode or ring_mode or sdo or sdo_valid) #0 look();
    always @(posedge clk or negedge clk) look();

    always @(negedge clk)
        if (sdo_valid === 1'b1)
            bits_read++;

    initial begin
        #3 rst_n = 1'b0;
        #1 armed = 1;
        look();
        start = 1'b0;
        #200 rst_n = 1'b1;

        // ring starts only after reset, as the loop does once test_mode rises
        fork
            forever #(RingPeriod / 2) ring = (ring === 1'b1) ? 1'b0 : 1'b1;
        join_none

        // one whole sequence after reset
        repeat (5) @(negedge clk);
        start = 1'b1;
        repeat (5) @(negedge clk);
        start = 1'b0;
        wait (sdo_valid === 1'b1);
        wait (sdo_valid === 1'b0);
        repeat (20) @(negedge clk);

        $display("test_mode %0s", unknown[0] ? "unknown" : "known");
        $display("ring_mode %0s", unknown[1] ? "unknown" : "known");
        $display("sdo %0s", unknown[2] ? "unknown" : "known");
        $display("sdo_valid %0s", unknown[3] ? "unknown" : "known");
        $display("bits_read = %0d", bits_read);
        if (bits_read != 32)
            $fatal(1, "the sequence after reset shifted %0d bits, not 32", bits_read);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

    initial begin
        #200_000;
        $fatal(1, "no read-out within 200 us of power-up");
    end

endmodule
