// ============================================================================
// lf_seq_reset_tb.sv    unknown outputs of lf_seq after reset
// ============================================================================

`timescale 1ns / 1ps

// The flops carry no initial value, so they start unknown as at power-up,
// and rst_b itself is unknown until the first assertion. The same bench
// runs on the RTL and on the Yosys netlist with the kit's cell models.
module lf_seq_reset_tb;

    localparam realtime PERIOD  = 1000.0;
    localparam int      TIMEOUT = 200;
    localparam int      HOLD    = 10;

    // the cells' reset-to-output path, which is zero in the kit models
    localparam realtime SETTLE  = 1.0;

    logic clk   = 1'b0;
    logic rst_b = 1'bx;
    wire  bias_en, boost, pre, iso, ready;

    lf_seq dut (
        .clk     (clk),
        .rst_b   (rst_b),
        .bias_en (bias_en),
        .boost   (boost),
        .pre     (pre),
        .iso     (iso),
        .ready   (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown count
    // ------------------------------------------------------------------------

    int unknowns = 0;
    bit armed    = 1'b0;

    function automatic int unknown_bits(input logic [4:0] value);
        int count = 0;
        for (int index = 0; index < 5; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
        return count;
    endfunction

    // Every output change and every clock edge is a sample, and each unknown
    // bit of a sample counts once. A sequence stalled by an unknown runs on
    // to its time-out, so the count stays a figure instead of an abort.
    always @(bias_en, boost, pre, iso, ready, clk)
        if (armed && unknown_bits({bias_en, boost, pre, iso, ready}) > 0) begin
            unknowns += unknown_bits({bias_en, boost, pre, iso, ready});
            $display("lf_seq_reset_tb: unknown output at %0t: bias_en %b boost %b pre %b iso %b ready %b",
                     $realtime, bias_en, boost, pre, iso, ready);
        end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    task automatic assert_reset(input int cycles);
        rst_b = 1'b0;
        #(SETTLE);
        armed = 1'b1;
        repeat (cycles) @(posedge clk);
    endtask

    task automatic wake_up(input realtime offset);
        int cycles = 0;
        @(negedge clk);
        #(offset);
        rst_b = 1'b1;
        while (ready !== 1'b1 && cycles < TIMEOUT) begin
            @(posedge clk);
            cycles++;
        end
        if (ready !== 1'b1 && unknowns == 0)
            $fatal(1, "lf_seq_reset_tb: ready not reached within %0d cycles", TIMEOUT);
        repeat (HOLD) @(posedge clk);
    endtask

    // pd a quarter period after a falling edge inside the phase, which is
    // picked by its outputs
    task automatic cut_at(input logic [4:0] phase);
        int cycles = 0;
        @(negedge clk);
        rst_b = 1'b1;
        while ({bias_en, boost, pre, iso, ready} !== phase && cycles < TIMEOUT) begin
            @(negedge clk);
            cycles++;
        end
        if ({bias_en, boost, pre, iso, ready} !== phase && unknowns == 0)
            $fatal(1, "lf_seq_reset_tb: phase %b not reached within %0d cycles", phase, TIMEOUT);
        #(PERIOD / 4);
        assert_reset(3);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up
        #(PERIOD * 2.3);
        if (unknown_bits({bias_en, boost, pre, iso, ready}) == 0)
            $fatal(1, "lf_seq_reset_tb: outputs known before the first reset");
        assert_reset(5);

        wake_up(120.0);
        assert_reset(4);

        // release while clk is high
        wake_up(PERIOD / 2 + 310.0);

        // pd in the bias phase, in precharge and in the gap
        assert_reset(3);
        cut_at(5'b11010);
        cut_at(5'b10110);
        cut_at(5'b10010);
        wake_up(45.0);

        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
