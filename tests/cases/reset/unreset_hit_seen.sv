// Sequencer stand-in whose hit_seen flop has no reset.
module tm_sequencer (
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inj_fire <= 1'b0;
            pd_hold  <= 1'b0;
            ready    <= 1'b0;
        end else begin
            inj_fire <= test & start;
            pd_hold  <= inj_fire | self_trig;
            ready    <= pd_hold;
        end
    end

    assign pd_reset = pd_reset_ext & ~inj_fire;

    // hit stays low after reset, so the flop is never clocked and stays unknown.
    always_ff @(posedge hit)
        hit_seen <= hit_seen | inj_fire;

endmodule
