// Test-mode sequencer, period timer and serial read-out, clocked by the test clock.
`timescale 1ns/1ps

module zcd_test_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] count,        // ring domain, settled once enable is seen low
    input  logic       enable,       // ring domain
    input  logic       timing,       // ring domain
    output logic       test_mode,
    output logic       ring_mode,
    output logic       window,
    output logic       request,
    output logic       clear,
    output logic       sdo,
    output logic       sdo_valid
);

    localparam logic [6:0]  ArmLast    = 7'd15;      // 16 cycles
    localparam logic [6:0]  WindowLast = 7'd99;      // 100 cycles, 2 us at 50 MHz
    localparam logic [6:0]  CopyLimit  = 7'd95;      // for enable to fall after the window
    localparam logic [6:0]  StartLimit = 7'd127;     // for the first timed period to begin
    localparam logic [10:0] TimerLimit = 11'd2047;   // 100 periods of 409 ns
    localparam logic [6:0]  ShiftBits  = 7'd32;

    typedef enum logic [2:0] {
        IDLE, ARM, COUNT, CLOSE, ARM2, TIME2, SHIFT
    } state_t;

    state_t      state;
    logic [6:0]  cycle;
    logic [31:0] data;           // loop count, loop time, ring time
    logic        start_meta;
    logic        start_sync;
    logic        start_last;
    logic        enable_meta;
    logic        enable_sync;
    logic        enable_seen;
    logic        count_taken;
    logic        time_taken;
    logic        timing_meta;
    logic        timing_sync;
    logic        timing_seen;
    logic [10:0] timer;
    logic [6:0]  start_wait;
    logic        timed;
    logic        timed_out;

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start_meta  <= 1'b0;
            start_sync  <= 1'b0;
            start_last  <= 1'b0;
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            timing_meta <= 1'b0;
            timing_sync <= 1'b0;
        end else begin
            start_meta  <= start;
            start_sync  <= start_meta;
            start_last  <= start_sync;
            enable_meta <= enable;
            enable_sync <= enable_meta;
            timing_meta <= timing;
            timing_sync <= timing_meta;
        end

    // PERIOD TIMER
    // Both ends of the timing flag pass the same two flops, so the time is exact to one cycle.
    // A flag that never rises, or stays high past the limit, times out and reads zero.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer       <= '0;
            timing_seen <= 1'b0;
            start_wait  <= '0;
        end else if (!request) begin
            timer       <= '0;
            timing_seen <= 1'b0;
            start_wait  <= '0;
        end else begin
            if (timing_sync) begin
                timing_seen <= 1'b1;
                if (timer != TimerLimit)
                    timer <= timer + 11'd1;
            end
            if (!timing_seen && start_wait != StartLimit)
                start_wait <= start_wait + 7'd1;
        end

    assign timed     = timing_seen && !timing_sync && timer != TimerLimit;
    assign timed_out = timer == TimerLimit || (!timing_seen && start_wait == StartLimit);

    // SEQUENCER
    // The clear drops a cycle before a window opens, while enable is still low, and rises
    // only after the copy. ring_mode moves a cycle after the clear has risen.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            cycle       <= '0;
            data        <= '0;
            test_mode   <= 1'b0;
            ring_mode   <= 1'b0;
            window      <= 1'b0;
            request     <= 1'b0;
            clear       <= 1'b1;
            sdo         <= 1'b0;
            sdo_valid   <= 1'b0;
            enable_seen <= 1'b0;
            count_taken <= 1'b0;
            time_taken  <= 1'b0;
        end else begin
            if (cycle != 7'd127)
                cycle <= cycle + 7'd1;

            case (state)
                IDLE: begin
                    cycle <= '0;
                    if (start_sync && !start_last) begin
                        state     <= ARM;
                        test_mode <= 1'b1;
                    end
                end

                ARM, ARM2: begin
                    if (state == ARM2)
                        ring_mode <= 1'b1;
                    if (cycle == ArmLast - 7'd1)
                        clear <= 1'b0;
                    if (cycle == ArmLast) begin
                        cycle   <= '0;
                        request <= 1'b1;
                        if (state == ARM) begin
                            state  <= COUNT;
                            window <= 1'b1;
                        end else begin
                            state <= TIME2;
                        end
                    end
                end

                COUNT: begin
                    if (enable_sync)
                        enable_seen <= 1'b1;
                    if (cycle == WindowLast) begin
                        state  <= CLOSE;
                        cycle  <= '0;
                        window <= 1'b0;
                    end
                end

                // COPY AFTER THE WINDOW
                // The count is taken once enable has fallen back in this domain. A loop that
                // stopped in the window never lowers it, and reads zero at the limit.
                CLOSE: begin
                    if (enable_sync)
                        enable_seen <= 1'b1;
                    if (!count_taken && enable_seen && !enable_sync) begin
                        data[31:22] <= count;
                        count_taken <= 1'b1;
                    end else if (!count_taken && cycle == CopyLimit) begin
                        data[31:22] <= '0;
                        count_taken <= 1'b1;
                    end
                    if (!time_taken && (timed || timed_out)) begin
                        data[21:11] <= timed ? timer : '0;
                        time_taken  <= 1'b1;
                    end
                    if (count_taken && time_taken) begin
                        state       <= ARM2;
                        cycle       <= '0;
                        clear       <= 1'b1;
                        request     <= 1'b0;
                        enable_seen <= 1'b0;
                        count_taken <= 1'b0;
                        time_taken  <= 1'b0;
                    end
                end

                TIME2: begin
                    if (timed || timed_out) begin
                        state      <= SHIFT;
                        cycle      <= '0;
                        data[10:0] <= timed ? timer : '0;
                        clear      <= 1'b1;
                        request    <= 1'b0;
                    end
                end

                SHIFT: begin
                    if (cycle == ShiftBits) begin
                        state     <= IDLE;
                        cycle     <= '0;
                        sdo       <= 1'b0;
                        sdo_valid <= 1'b0;
                        test_mode <= 1'b0;
                        ring_mode <= 1'b0;
                    end else begin
                        sdo       <= data[31];
                        sdo_valid <= 1'b1;
                        data      <= data << 1;
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
