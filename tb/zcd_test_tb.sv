`timescale 1ns/1ps

module zcd_test_tb;

    localparam real ClockPeriod = 20.0;
    localparam real WindowNs    = 2000.0;
    localparam real Periods     = 100.0;
    localparam int  WatchdogNs  = 3_000_000;

    typedef enum {RUN, HELD_LOW, HELD_HIGH} drive_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic ring = 1'b0;
    logic test_mode;
    logic ring_mode;
    logic sdo;
    logic sdo_valid;

    real    loop_period = 56.0;
    real    ring_period = 40.0;
    drive_t loop_drive = RUN;
    drive_t ring_drive = RUN;

    int passed = 0;
    int failed = 0;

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

    // CLOCK AND OSCILLATOR
    // ring follows the loop's period with ring_mode low and the swap ring's with it high
    always #(ClockPeriod / 2) clk = ~clk;

    initial begin
        drive_t drive;
        #7.1;
        forever begin
            if (ring_mode)
                drive = ring_drive;
            else
                drive = loop_drive;
            if (drive == RUN) begin
                ring = ~ring;
                #((ring_mode ? ring_period : loop_period) / 2);
            end else begin
                ring = (drive == HELD_HIGH);
                @(ring_mode or loop_drive or ring_drive);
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

    function automatic bit count_within_one(input logic [9:0] count, input real period);
        real expected;
        expected = WindowNs / period;
        if (expected > 1023.0)
            expected = 1023.0;
        return !$isunknown(count) && count >= expected - 1.0 && count <= expected + 1.0;
    endfunction

    function automatic bit time_within_one(input logic [10:0] cycles, input real period);
        real expected;
        expected = Periods * period / ClockPeriod;
        return !$isunknown(cycles) && cycles >= expected - 1.0 && cycles <= expected + 1.0;
    endfunction

    // MONITORS
    // The counter's own final count is caught as the clear rises, so a copy taken before the
    // last increment shows as a read-out one short.
    int window_cycles = 0;
    int window_errors = 0;
    int mode_errors = 0;
    logic [9:0] final_count = '0;
    bit final_taken = 0;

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
            mode_errors++;
            $display("ring_mode changed with the counter released at %0t", $time);
        end

    always @(posedge dut.clear)
        if (rst_n && !ring_mode && !final_taken) begin
            final_count = dut.count;
            final_taken = 1;
        end

    // SEQUENCE
    task automatic run_sequence(input string name, output logic [9:0] loop_count,
                                output logic [10:0] loop_time, output logic [10:0] ring_time);
        logic [31:0] bits;
        int valid_cycles;
        int waited;
        bit saw_ring_mode;

        bits = 'x;
        valid_cycles = 0;
        waited = 0;
        saw_ring_mode = 0;
        final_taken = 0;

        @(negedge clk) start = 1'b1;
        while (!sdo_valid && waited < 6000) begin
            @(negedge clk);
            waited++;
            if (ring_mode)
                saw_ring_mode = 1;
        end
        check({name, ": read-out starts"}, sdo_valid === 1'b1);
        check({name, ": ring phase ran"}, saw_ring_mode);

        while (sdo_valid === 1'b1 && valid_cycles < 40) begin
            bits = {bits[30:0], sdo};
            valid_cycles++;
            @(negedge clk);
        end
        check({name, ": 32 bits"}, valid_cycles == 32);
        check({name, ": idle after read-out"}, test_mode === 1'b0 && ring_mode === 1'b0);

        // start held high must not start another sequence
        repeat (8) @(negedge clk);
        check({name, ": start level alone"}, test_mode === 1'b0);
        start = 1'b0;
        repeat (4) @(negedge clk);

        loop_count = bits[31:22];
        loop_time = bits[21:11];
        ring_time = bits[10:0];
        // a count that timed out reads zero, which the case's own check judges
        check({name, ": loop count as counted"}, final_taken && (loop_count === final_count || loop_count === 10'd0));
        $display("%s: loop count %0d, loop time %0d, ring time %0d cycles", name, loop_count, loop_time, ring_time);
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

    task automatic known_periods(input real loop, input real swap);
        logic [9:0] count;
        logic [10:0] loop_time;
        logic [10:0] ring_time;
        string name;
        loop_period = loop;
        ring_period = swap;
        name = $sformatf("%0.1f ns / %0.1f ns", loop, swap);
        run_sequence(name, count, loop_time, ring_time);
        check({name, ": loop count"}, count_within_one(count, loop));
        check({name, ": loop time"}, time_within_one(loop_time, loop));
        check({name, ": ring time"}, time_within_one(ring_time, swap));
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
    logic [10:0] loop_time;
    logic [10:0] ring_time;

    initial begin
        // An input that starts low gives no edge, so reset is pulled low after t = 0.
        pulse_reset();
        check("idle outputs", {test_mode, ring_mode, sdo, sdo_valid} === 4'b0);

        // KNOWN PERIODS
        known_periods(56.0, 40.0);
        known_periods(50.3, 30.7);
        known_periods(67.1, 52.3);

        // SLOW OSCILLATORS
        // The enable falls up to three periods after the window, well past a fixed close
        known_periods(100.0, 40.0);
        known_periods(213.0, 40.0);
        known_periods(300.0, 300.0);

        // SATURATION AND TIME-OUT
        loop_period = 1.0;
        ring_period = 1.5;
        run_sequence("saturation", loop_count, loop_time, ring_time);
        check("fast loop saturates", loop_count === 10'd1023);
        check("fast loop timed", time_within_one(loop_time, 1.0));
        check("fast ring timed", time_within_one(ring_time, 1.5));

        loop_period = 500.0;
        ring_period = 40.0;
        run_sequence("too slow to time", loop_count, loop_time, ring_time);
        check("500 ns loop counted", count_within_one(loop_count, 500.0));
        check("500 ns loop times out to zero", loop_time === 11'd0);
        check("ring timed after a time-out", time_within_one(ring_time, 40.0));

        // DEAD LOOP
        loop_period = 56.0;
        run_sequence("before dead loop", loop_count, loop_time, ring_time);
        check("good count before dead loop", count_within_one(loop_count, 56.0));

        loop_drive = HELD_LOW;
        run_sequence("loop held low", loop_count, loop_time, ring_time);
        check("loop held low reads zero", loop_count === 10'd0 && loop_time === 11'd0);
        check("ring unaffected by dead loop", time_within_one(ring_time, 40.0));

        loop_drive = HELD_HIGH;
        run_sequence("loop held high", loop_count, loop_time, ring_time);
        check("loop held high reads zero", loop_count === 10'd0 && loop_time === 11'd0);

        // A loop that stops inside its window never lowers the enable, so its count times out
        loop_drive = RUN;
        fork
            run_sequence("loop stops in window", loop_count, loop_time, ring_time);
            begin
                wait (dut.window === 1'b1);
                #700;
                loop_drive = HELD_LOW;
                wait (ring_mode === 1'b1);
                loop_drive = RUN;
            end
        join
        check("stopped loop reads zero", loop_count === 10'd0 && loop_time === 11'd0);

        ring_drive = HELD_HIGH;
        run_sequence("ring held high", loop_count, loop_time, ring_time);
        check("loop count back", count_within_one(loop_count, 56.0));
        check("loop time back", time_within_one(loop_time, 56.0));
        check("ring held high reads zero", ring_time === 11'd0);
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

        known_periods(56.0, 40.0);

        check("window always 100 cycles", window_errors == 0);
        check("ring_mode moved only under clear", mode_errors == 0);

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
