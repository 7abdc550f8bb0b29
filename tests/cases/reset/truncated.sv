// Sequencer stand-in that ends before its endmodule.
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
            ready    <= 1'b0;
        end else begin
            inj_fire <= test & start;
            ready    <= inj_fire;
        end
    end

    always_ff @(posedge hit or negedge rst_n) begin
        if (!rst_n)
            hit_seen <= 1'b0;
        else
            hit_seen <= inj_fire;
    end

    // Its next state is its own inverse, so an X never resolves.
    always_ff @(posedge clk)
        pd_hold <= ~pd_hold;

    assign pd_reset = pd_reset_ext & ~inj_fire;

