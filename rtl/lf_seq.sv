// ============================================================================
// lf_seq.sv    wake-up sequencer of the filter macro
// ============================================================================

module lf_seq (
    input  logic clk,
    input  logic rst_b,
    output logic bias_en,
    output logic boost,
    output logic pre,
    output logic iso,
    output logic ready
);

    localparam int BIAS_CYCLES = 32;
    localparam int PRE_CYCLES  = 24;
    localparam int GAP_CYCLES  = 1;
    localparam int COUNT_WIDTH = $clog2(BIAS_CYCLES > PRE_CYCLES ? BIAS_CYCLES : PRE_CYCLES);

    // ------------------------------------------------------------------------
    // Clock gating
    // ------------------------------------------------------------------------

    // The kit's clock-gate cells are on the don't-use list, so a falling-edge
    // flop and a plain AND stop the clock. idle is clocked by the gated clock
    // itself: it only ever rises, and once it has, the running clock reaches
    // the AND and nothing else until the next reset.
    logic clk_seq;
    logic idle;

    assign clk_seq = clk & rst_b & ~idle;

    always_ff @(negedge clk_seq or negedge rst_b)
        if (!rst_b) idle <= 1'b0;
        else        idle <= ready;

    // ------------------------------------------------------------------------
    // Release synchroniser
    // ------------------------------------------------------------------------

    // A release while clk is high makes clk_seq rise at once. Only
    // release_sync[0] can go metastable on that edge, because every other
    // flop samples its own reset value there.
    logic [1:0] release_sync;

    always_ff @(posedge clk_seq or negedge rst_b)
        if (!rst_b) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    // ------------------------------------------------------------------------
    // Phase sequence
    // ------------------------------------------------------------------------

    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk_seq or negedge rst_b)
        if (!rst_b) begin
            bias_en <= 1'b0;
            boost   <= 1'b0;
            pre     <= 1'b0;
            iso     <= 1'b0;
            ready   <= 1'b0;
            count   <= '0;
        end else if (release_sync[1] && !ready) begin
            if (!bias_en) begin
                bias_en <= 1'b1;
                boost   <= 1'b1;
                iso     <= 1'b1;
            end else if (boost) begin
                if (count == COUNT_WIDTH'(BIAS_CYCLES - 1)) begin
                    boost <= 1'b0;
                    pre   <= 1'b1;
                    count <= '0;
                end else begin
                    count <= count + 1'b1;
                end
            end else if (pre) begin
                if (count == COUNT_WIDTH'(PRE_CYCLES - 1)) begin
                    pre   <= 1'b0;
                    count <= '0;
                end else begin
                    count <= count + 1'b1;
                end
            end else if (count == COUNT_WIDTH'(GAP_CYCLES - 1)) begin
                iso   <= 1'b0;
                ready <= 1'b1;
            end else begin
                count <= count + 1'b1;
            end
        end

endmodule
