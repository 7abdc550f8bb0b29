// Sequencer for the peak detector: test-mode injection and self-triggered readout.
module tm_sequencer #(
    parameter int SETTLE_CLOCKS = 20        // baseline settling before ARMED, 1 to 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic start,
    input  logic pd_reset_ext,
    output logic pd_reset,
    output logic pd_hold,
    output logic inj_fire,
    output logic ready,
    input  logic self_trig,
    input  logic hit,
    output logic hit_seen
);

    // STATE CODES
    // Codes left out of this list behave as RESET. HOLD and READY serve both
    // test mode and self-triggered readout, and self_enable tells them apart.
    localparam logic [3:0] IDLE      = 4'b0000;
    localparam logic [3:0] TEST_IDLE = 4'b0001;
    localparam logic [3:0] RESET     = 4'b0011;
    localparam logic [3:0] TRACK     = 4'b0010;
    localparam logic [3:0] FIRE      = 4'b0110;
    localparam logic [3:0] WAIT      = 4'b0111;
    localparam logic [3:0] HOLD      = 4'b0101;
    localparam logic [3:0] READY     = 4'b0100;
    localparam logic [3:0] DONE      = 4'b1100;
    localparam logic [3:0] SETTLE    = 4'b1011;
    localparam logic [3:0] ARMED     = 4'b1001;

    localparam int RESET_CLOCKS = 2;
    localparam int TRACK_CLOCKS = 50;

    logic [3:0] state, state_next;
    logic [5:0] count, count_next;
    logic       run, run_next;          // RESET was entered for a start
    logic       normal_enable;          // pd_reset_ext gate
    logic       self_enable;            // self-triggered readout
    logic       reset_clocked;
    logic       reset_drive;
    logic       ready_state;            // registered READY decode
    logic       released;               // reader's start edge seen in READY
    logic       release_clock;
    logic       latch_enable;           // registered ARMED to READY decode
    logic       hit_latch;
    logic       seen_clear_n;
    logic       mode_change;

    logic rst_meta, rst_sync_n;
    logic test_meta, test_sync;
    logic self_meta, self_sync;
    logic hit_meta, hit_sync;
    logic start_meta, start_sync;
    logic start_toggle, toggle_meta, toggle_sync, start_taken;
    logic start_request;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // START CAPTURE
    // A start pulse shorter than a clock period can fall between two samples
    // of the synchroniser, so every rising edge of start toggles this flop.
    always_ff @(posedge start or negedge rst_sync_n) begin
        if (!rst_sync_n)
            start_toggle <= 1'b0;
        else
            start_toggle <= ~start_toggle;
    end

    // HIT CAPTURE
    // hit_latch only sets, and only from ARMED to the end of READY, so a hit before
    // ARMED is never kept and chatter after the first edge changes nothing. Its clear
    // comes from a flop, so that no decoding glitch can drop a kept hit or let one in.
    always_ff @(posedge hit or negedge latch_enable) begin
        if (!latch_enable)
            hit_latch <= 1'b0;
        else
            hit_latch <= 1'b1;
    end

    // In self-triggered readout the detector sits in reset until a hit sets
    // hit_latch, which releases it through the gate alone, with no clock.
    assign reset_drive = reset_clocked | (self_enable & ~hit_latch);

    // Test mode checks the discriminator with the injected pulse. The window is
    // inj_fire, from FIRE to READY, and the flag stays until RESET. hit is not
    // synchronous to inj_fire, so a hit at either end of the window may count or not.
    assign seen_clear_n = rst_sync_n & ~reset_clocked;

    always_ff @(posedge hit or negedge seen_clear_n) begin
        if (!seen_clear_n)
            hit_seen <= 1'b0;
        else
            hit_seen <= hit_seen | inj_fire;
    end

    // INPUT SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            test_meta   <= 1'b0;
            test_sync   <= 1'b0;
            self_meta   <= 1'b0;
            self_sync   <= 1'b0;
            hit_meta    <= 1'b0;
            hit_sync    <= 1'b0;
            start_meta  <= 1'b0;
            start_sync  <= 1'b0;
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
        end else begin
            test_meta   <= test;
            test_sync   <= test_meta;
            self_meta   <= self_trig;
            self_sync   <= self_meta;
            hit_meta    <= hit_latch;
            hit_sync    <= hit_meta;
            start_meta  <= start;
            start_sync  <= start_meta;
            toggle_meta <= start_toggle;
            toggle_sync <= toggle_meta;
        end
    end

    assign start_request = toggle_sync ^ start_taken;
    assign mode_change   = test_sync | ~self_sync;

    // HANDSHAKE RELEASE
    // ready drops at the reader's edge of start without waiting for the synchroniser:
    // the fall of start in test mode, its rise in self-triggered readout. The flop
    // only sets and stays cleared while READY is not decoded, so a start that toggles
    // again before the state machine has left READY cannot raise ready again.
    // self_enable changes only in RESET, while the flop is held clear.
    assign release_clock = start ^ self_enable;

    always_ff @(negedge release_clock or negedge ready_state) begin
        if (!ready_state)
            released <= 1'b0;
        else
            released <= 1'b1;
    end

    // NEXT STATE
    always_comb begin
        state_next = state;
        count_next = (count != 6'd0) ? count - 6'd1 : count;
        run_next   = run;

        case (state)
            IDLE:
                if (test_sync) begin
                    state_next = TEST_IDLE;
                end else if (self_sync) begin
                    state_next = RESET;
                    count_next = 6'(RESET_CLOCKS - 1);
                end

            TEST_IDLE, DONE:
                if (!test_sync || start_request) begin
                    state_next = RESET;
                    count_next = 6'(RESET_CLOCKS - 1);
                    run_next   = test_sync;
                end

            TRACK:
                if (count == 6'd0)
                    state_next = FIRE;

            FIRE:
                state_next = WAIT;

            WAIT:
                state_next = HOLD;

            HOLD:
                state_next = READY;

            // A request already pending in READY means start fell and rose
            // again within a synchroniser delay, so it is served from DONE.
            // In self-triggered readout the reader's start ends the event.
            READY:
                if (self_enable) begin
                    if (mode_change || start_sync || start_request) begin
                        state_next = RESET;
                        count_next = 6'(RESET_CLOCKS - 1);
                    end
                end else if (!test_sync) begin
                    state_next = RESET;
                    count_next = 6'(RESET_CLOCKS - 1);
                    run_next   = 1'b0;
                end else if (!start_sync || start_request) begin
                    state_next = DONE;
                end

            // ARMED is entered with start low, so the next ready cannot
            // rise while the reader still holds start from this one.
            SETTLE:
                if (count == 6'd0) begin
                    if (mode_change) begin
                        state_next = RESET;
                        count_next = 6'(RESET_CLOCKS - 1);
                    end else if (!start_sync) begin
                        state_next = ARMED;
                    end
                end

            ARMED:
                if (mode_change) begin
                    state_next = RESET;
                    count_next = 6'(RESET_CLOCKS - 1);
                end else if (hit_sync) begin
                    state_next = HOLD;
                end

            default: begin
                state_next = RESET;
                if (state != RESET) begin
                    count_next = 6'(RESET_CLOCKS - 1);
                    run_next   = 1'b0;
                end else if (count == 6'd0) begin
                    run_next = 1'b0;
                    if (run && test_sync) begin
                        state_next = TRACK;
                        count_next = 6'(TRACK_CLOCKS - 1);
                    end else if (test_sync) begin
                        state_next = TEST_IDLE;
                    end else if (self_sync) begin
                        state_next = SETTLE;
                        count_next = 6'(SETTLE_CLOCKS - 1);
                    end else begin
                        state_next = IDLE;
                    end
                end
            end
        endcase
    end

    // STATE AND OUTPUT REGISTERS
    // Outputs are decoded from the next state and registered, so the analog
    // switches never see decoding glitches.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state         <= IDLE;
            count         <= 6'd0;
            run           <= 1'b0;
            start_taken   <= 1'b0;
            normal_enable <= 1'b1;
            self_enable   <= 1'b0;
            reset_clocked <= 1'b0;
            latch_enable  <= 1'b0;
            inj_fire      <= 1'b0;
            pd_hold       <= 1'b0;
            ready_state   <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            run   <= run_next;

            // Hold a request that arrives in READY, drop any other unserved one
            if (state != READY)
                start_taken <= toggle_sync;

            // The gates change during RESET while reset_clocked is still high,
            // so pd_reset does not glitch low on the way out of it.
            if (state == IDLE)
                normal_enable <= ~test_sync;
            if (state == RESET) begin
                normal_enable <= ~test_sync & ~self_sync;
                self_enable   <= ~test_sync & self_sync;
            end

            // The detector stays in reset through TRACK but for its last clock, so it
            // tracks the settled baseline for one clock before FIRE and never the idle drift.
            reset_clocked <= (state_next == RESET) || (state_next == TRACK && count_next != 6'd0);

            // The latch keeps its hit through HOLD and READY, where it holds the
            // detector out of reset, and is cleared from RESET until ARMED.
            latch_enable <= self_enable &&
                            (state_next == ARMED || state_next == HOLD || state_next == READY);

            inj_fire    <= (state_next == FIRE) || (state_next == WAIT) || (state_next == HOLD && !self_enable);
            pd_hold     <= (state_next == HOLD) || (state_next == READY) || (state_next == DONE);
            ready_state <= (state_next == READY);
        end
    end

    // External reset bypasses every flop to reach the detector without delay.
    assign pd_reset = (normal_enable & pd_reset_ext) | reset_drive;
    assign ready    = ready_state & ~released;

endmodule
