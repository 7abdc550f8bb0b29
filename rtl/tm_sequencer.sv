// Test-mode sequencer for peak-detector reset, charge injection and hold.
module tm_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic start,
    input  logic pd_reset_ext,
    output logic pd_reset,
    output logic pd_hold,
    output logic inj_fire,
    output logic ready
);

    // STATE CODES
    // Codes left out of this list behave as RESET.
    localparam logic [3:0] IDLE      = 4'b0000;
    localparam logic [3:0] TEST_IDLE = 4'b0001;
    localparam logic [3:0] RESET     = 4'b0011;
    localparam logic [3:0] TRACK     = 4'b0010;
    localparam logic [3:0] FIRE      = 4'b0110;
    localparam logic [3:0] WAIT      = 4'b0111;
    localparam logic [3:0] HOLD      = 4'b0101;
    localparam logic [3:0] READY     = 4'b0100;
    localparam logic [3:0] DONE      = 4'b1100;

    localparam int RESET_CLOCKS = 2;
    localparam int TRACK_CLOCKS = 50;

    logic [3:0] state, state_next;
    logic [5:0] count, count_next;
    logic       run, run_next;          // RESET was entered for a start
    logic       normal_enable;          // pd_reset_ext gate
    logic       reset_drive;
    logic       ready_state;            // registered READY decode
    logic       released;               // start fell while READY

    logic rst_meta, rst_sync_n;
    logic test_meta, test_sync;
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

    // INPUT SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            test_meta   <= 1'b0;
            test_sync   <= 1'b0;
            start_meta  <= 1'b0;
            start_sync  <= 1'b0;
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
        end else begin
            test_meta   <= test;
            test_sync   <= test_meta;
            start_meta  <= start;
            start_sync  <= start_meta;
            toggle_meta <= start_toggle;
            toggle_sync <= toggle_meta;
        end
    end

    assign start_request = toggle_sync ^ start_taken;

    // HANDSHAKE RELEASE
    // ready drops as soon as start falls, without waiting for the synchroniser. The
    // flop only sets, and stays cleared while READY is not decoded, so a start that
    // rises again before the state machine has left READY cannot raise ready again.
    always_ff @(negedge start or negedge ready_state) begin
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
                if (test_sync)
                    state_next = TEST_IDLE;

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
            READY:
                if (!test_sync) begin
                    state_next = RESET;
                    count_next = 6'(RESET_CLOCKS - 1);
                    run_next   = 1'b0;
                end else if (!start_sync || start_request) begin
                    state_next = DONE;
                end

            default: begin
                state_next = RESET;
                if (state != RESET) begin
                    count_next = 6'(RESET_CLOCKS - 1);
                    run_next   = 1'b0;
                end else if (count == 6'd0) begin
                    if (run && test_sync) begin
                        state_next = TRACK;
                        count_next = 6'(TRACK_CLOCKS - 1);
                    end else if (test_sync) begin
                        state_next = TEST_IDLE;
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
            reset_drive   <= 1'b0;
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

            // The gate opens during RESET while reset_drive is still high,
            // so pd_reset does not glitch low on the way back to IDLE.
            if (state == IDLE || state == RESET)
                normal_enable <= ~test_sync;

            // The detector stays in reset through TRACK but for its last clock, so it
            // tracks the settled baseline for one clock before FIRE and never the idle drift.
            reset_drive <= (state_next == RESET) || (state_next == TRACK && count_next != 6'd0);
            inj_fire    <= (state_next == FIRE) || (state_next == WAIT) || (state_next == HOLD);
            pd_hold     <= (state_next == HOLD) || (state_next == READY) || (state_next == DONE);
            ready_state <= (state_next == READY);
        end
    end

    // External reset bypasses every flop to reach the detector without delay.
    assign pd_reset = (normal_enable & pd_reset_ext) | reset_drive;
    assign ready    = ready_state & ~released;

endmodule
