`timescale 1ns/1ps

module zcd_test_tb;

    localparam real ClockPeriod = 20.0;
    localparam real WindowNs    = 2000.0;
    localparam int  WatchdogNs  = 1_000_000;

    typedef enum {RUN, HELD_LOW, HELD_HIGH} drive_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic osc = 1'b0;
    logic ring = 1'b0;
    logic test_mode;
    logic ring_mode;
    logic sdo;
    logic sdo_valid;

    real    osc_period = 56.0;
    real    ring_period = 40.0;
    drive_t osc_drive = RUN;
    drive_t ring_drive = RUN;

    int passed = 0;
    int failed = 0;

    zcd_test dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .osc       (osc),
        .ring      (ring),
        .test_mode (test_mode),
        .ring_mode (ring_mode),
        .sdo       (sdo),
        .sdo_valid (sdo_valid)
    );

    // CLOCK AND OSCILLATORS
    always #(ClockPeriod / 2) clk = ~clk;

    initial begin
        #3.3;
        forever begin
            if (osc_drive == RUN) begin
                osc = ~osc;
                #(osc_period / 2);
            end else begin
                osc = (osc_drive == HELD_HIGH);
                @(osc_drive);
            end
        end
    end

    initial begin
        #7.1;
        forever begin
            if (ring_drive == RUN) begin
                ring = ~ring;
                #(ring_period / 2);
            end else begin
                ring = (ring_drive == HELD_HIGH);
                @(ring_drive);
            end
        end
    end

    // CHECKS
    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    function automatic bit within_one(input logic [9:0] count, input real period);
        real expected;
        expected = WindowNs / period;
        if (expected > 1023.0)
            expected = 1023.0;
        return !$isunknown(count) && count >= expected - 1.0 && count <= expected + 1.0;
    endfunction

    // WINDOW AND MUX MONITORS
    int window_cycles = 0;
    int window_errors = 0;
    int mux_errors = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            window_cycles <= 0;
        else if (dut.window)
            window_cycles <= window_cycles + 1;
        else if (window_cycles != 0) begin
            if (window_cycles != 100) begin
                window_errors++;
                $display("window lasted %0d cycles at %0t", window_cycles, $time);
            end
            window_cycles <= 0;
        end

    always @(ring_mode)
        if (rst_n && dut.clear !== 1'b1) begin
            mux_errors++;
            $display("ring_mode changed with the counter released at %0t", $time);
        end

    // SEQUENCE
    task automatic run_sequence(input string name, output logic [9:0] loop_count,
                                output logic [9:0] ring_count);
        logic [19:0] bits;
        int valid_cycles;
        int waited;
        bit saw_ring_mode;

        bits = 'x;
        valid_cycles = 0;
        waited = 0;
        saw_ring_mode = 0;

        @(negedge clk) start = 1'b1;
        while (!sdo_valid && waited < 400) begin
            @(negedge clk);
            waited++;
            if (ring_mode)
                saw_ring_mode = 1;
        end
        check({name, ": read-out starts"}, sdo_valid === 1'b1);
        check({name, ": ring phase ran"}, saw_ring_mode);

        while (sdo_valid === 1'b1 && valid_cycles < 40) begin
            bits = {bits[18:0], sdo};
            valid_cycles++;
            @(negedge clk);
        end
        check({name, ": 20 bits"}, valid_cycles == 20);
        check({name, ": idle after read-out"}, test_mode === 1'b0 && ring_mode === 1'b0);

        // start held high must not start another sequence
        repeat (8) @(negedge clk);
        check({name, ": start level alone"}, test_mode === 1'b0);
        start = 1'b0;
        repeat (4) @(negedge clk);

        loop_count = bits[19:10];
        ring_count = bits[9:0];
        $display("%s: loop %0d ring %0d", name, loop_count, ring_count);
    endtask

    task automatic pulse_reset;
        #4.7 rst_n = 1'b0;
        #1;
        check("reset: outputs low", {test_mode, ring_mode, sdo, sdo_valid} === 4'b0);
        check("reset: counter cleared", dut.count === 10'd0);
        start = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
    endtask

    // WATCHDOG
    initial begin
        #(WatchdogNs);
        failed++;
        $display("FAIL watchdog at %0t", $time);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // TESTS
    logic [9:0] loop_count;
    logic [9:0] ring_count;

    initial begin
        // An input that starts low gives no edge, so reset is pulled low after t = 0.
        pulse_reset();
        check("idle outputs", {test_mode, ring_mode, sdo, sdo_valid} === 4'b0);

        // KNOWN PERIODS
        run_sequence("56 ns / 40 ns", loop_count, ring_count);
        check("56 ns loop", within_one(loop_count, 56.0));
        check("40 ns ring", within_one(ring_count, 40.0));

        osc_period = 50.0;
        ring_period = 30.0;
        run_sequence("50 ns / 30 ns", loop_count, ring_count);
        check("50 ns loop", within_one(loop_count, 50.0));
        check("30 ns ring", within_one(ring_count, 30.0));

        // SATURATION
        osc_period = 1.0;
        ring_period = 1.5;
        run_sequence("saturation", loop_count, ring_count);
        check("fast loop saturates", loop_count === 10'd1023);
        check("fast ring saturates", ring_count === 10'd1023);

        // DEAD LOOP
        osc_period = 56.0;
        ring_period = 40.0;
        run_sequence("before dead loop", loop_count, ring_count);
        check("good count before dead loop", within_one(loop_count, 56.0));

        osc_drive = HELD_LOW;
        run_sequence("osc held low", loop_count, ring_count);
        check("osc held low reads zero", loop_count === 10'd0);
        check("ring unaffected by dead loop", within_one(ring_count, 40.0));

        osc_drive = HELD_HIGH;
        run_sequence("osc held high", loop_count, ring_count);
        check("osc held high reads zero", loop_count === 10'd0);

        osc_drive = RUN;
        ring_drive = HELD_HIGH;
        run_sequence("ring held high", loop_count, ring_count);
        check("loop count back", within_one(loop_count, 56.0));
        check("ring held high reads zero", ring_count === 10'd0);
        ring_drive = RUN;

        // RESET IN A SEQUENCE
        @(negedge clk) start = 1'b1;
        repeat (80) @(negedge clk);
        check("in window before reset", dut.window === 1'b1);
        pulse_reset();
        check("sequence aborted", test_mode === 1'b0);
        repeat (300) @(negedge clk);
        check("no restart after reset", test_mode === 1'b0 && sdo_valid === 1'b0);

        @(negedge clk) start = 1'b1;
        wait (sdo_valid === 1'b1);
        repeat (5) @(negedge clk);
        pulse_reset();
        check("read-out aborted", sdo_valid === 1'b0 && sdo === 1'b0);

        run_sequence("after reset", loop_count, ring_count);
        check("loop after reset", within_one(loop_count, 56.0));
        check("ring after reset", within_one(ring_count, 40.0));

        check("window always 100 cycles", window_errors == 0);
        check("clock mux switched only under clear", mux_errors == 0);

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
