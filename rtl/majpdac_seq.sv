// Power-up sequencer of the majpdac transmitter. pd clears every register at
// once, so all enables drop and pd_keep rises without a clock. When pd falls,
// its release passes a two-stage synchroniser and a saturating cycle counter
// then raises en_bias, en_drive and en_out two cycles apart and ready once the
// settle count has run out. pd_keep is the complement of en_bias and falls on
// the same clock edge.
module majpdac_seq #(
    parameter int unsigned BIAS_AT = 1,
    parameter int unsigned DRIVE_AT = 3,
    parameter int unsigned OUT_AT = 5,
    parameter int unsigned READY_AT = 17
) (
    input  logic clk,
    input  logic pd,
    output logic en_bias,
    output logic en_drive,
    output logic en_out,
    output logic pd_keep,
    output logic ready
);

    logic       sync_first;
    logic       sync_run;
    logic       running;
    logic [4:0] count;

    // release synchroniser
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync_first <= 1'b0;
            sync_run <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sync_run <= sync_first;
        end
    end

    assign running = sync_first && sync_run;

    // hold the count until the release is through
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            count <= '0;
        else if (!running)
            count <= '0;
        else if (count < 5'(READY_AT))
            count <= count + 5'd1;
    end

    // Each enable also waits for the ones ahead of it and for both synchroniser
    // stages. With pd low at power-up no clear comes, and a register state such
    // as sync_run high with a large count would otherwise raise every enable on
    // the first edge.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            en_bias <= 1'b0;
            en_drive <= 1'b0;
            en_out <= 1'b0;
            ready <= 1'b0;
        end else begin
            en_bias <= running && count >= 5'(BIAS_AT - 1);
            en_drive <= running && en_bias && count >= 5'(DRIVE_AT - 1);
            en_out <= running && en_drive && en_bias && count >= 5'(OUT_AT - 1);
            ready <= running && en_out && en_drive && en_bias && count >= 5'(READY_AT - 1);
        end
    end

    assign pd_keep = ~en_bias;

endmodule
