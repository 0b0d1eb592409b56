// Test-mode sequencer and serial read-out, clocked by the test clock.
`timescale 1ns/1ps

module zcd_test_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [9:0] count,        // osc domain, stable when sampled
    output logic       test_mode,
    output logic       ring_mode,
    output logic       window,
    output logic       clear,
    output logic       sdo,
    output logic       sdo_valid
);

    localparam logic [6:0] ArmLast    = 7'd15;   // 16 cycles
    localparam logic [6:0] WindowLast = 7'd99;   // 100 cycles, 2 us at 50 MHz
    localparam logic [6:0] CloseLast  = 7'd15;   // 16 cycles
    localparam logic [6:0] ShiftLast  = 7'd19;   // 20 bits

    typedef enum logic [2:0] {
        IDLE, ARM, COUNT, CLOSE, ARM2, COUNT2, CLOSE2, SHIFT
    } state_t;

    state_t      state;
    logic [6:0]  cycle;
    logic [19:0] data;           // loop count, then ring count
    logic        start_meta;
    logic        start_sync;
    logic        start_last;

    // START SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end

    // SEQUENCER
    // The counter clear drops one cycle before the window opens, while the
    // synchronised enable is still low. The count is sampled two cycles before
    // CLOSE ends and the clear rises one cycle later, so that the clock mux
    // switches on ring_mode only while the counter is held cleared.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            cycle     <= '0;
            data      <= '0;
            test_mode <= 1'b0;
            ring_mode <= 1'b0;
            window    <= 1'b0;
            clear     <= 1'b1;
            sdo       <= 1'b0;
            sdo_valid <= 1'b0;
        end else begin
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
                    if (cycle == ArmLast - 7'd1)
                        clear <= 1'b0;
                    if (cycle == ArmLast) begin
                        if (state == ARM)
                            state <= COUNT;
                        else
                            state <= COUNT2;
                        cycle  <= '0;
                        window <= 1'b1;
                    end
                end

                COUNT, COUNT2: begin
                    if (cycle == WindowLast) begin
                        if (state == COUNT)
                            state <= CLOSE;
                        else
                            state <= CLOSE2;
                        cycle  <= '0;
                        window <= 1'b0;
                    end
                end

                CLOSE: begin
                    if (cycle == CloseLast - 7'd2)
                        data[19:10] <= count;
                    if (cycle == CloseLast - 7'd1)
                        clear <= 1'b1;
                    if (cycle == CloseLast) begin
                        state     <= ARM2;
                        cycle     <= '0;
                        ring_mode <= 1'b1;
                    end
                end

                CLOSE2: begin
                    if (cycle == CloseLast - 7'd2)
                        data[9:0] <= count;
                    if (cycle == CloseLast - 7'd1)
                        clear <= 1'b1;
                    if (cycle == CloseLast) begin
                        state     <= SHIFT;
                        cycle     <= '0;
                        sdo       <= data[19];
                        sdo_valid <= 1'b1;
                        data      <= data << 1;
                    end
                end

                SHIFT: begin
                    sdo  <= data[19];
                    data <= data << 1;
                    if (cycle == ShiftLast) begin
                        state     <= IDLE;
                        cycle     <= '0;
                        sdo       <= 1'b0;
                        sdo_valid <= 1'b0;
                        test_mode <= 1'b0;
                        ring_mode <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
