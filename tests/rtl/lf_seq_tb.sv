// ============================================================================
// lf_seq_tb.sv    self-checking testbench of the wake-up sequencer
// ============================================================================

`timescale 1ns / 1ps

module lf_seq_tb;

    localparam realtime PERIOD      = 1000.0;
    localparam int      BIAS_CYCLES = 32;
    localparam int      PRE_CYCLES  = 24;
    localparam int      GAP_CYCLES  = 1;
    localparam int      TIMEOUT     = 200;
    localparam realtime SLACK       = 0.01;

    logic clk   = 1'b0;
    logic rst_b = 1'b1;
    logic bias_en, boost, pre, iso, ready;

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
    // Bookkeeping
    // ------------------------------------------------------------------------

    int passed   = 0;
    int failed   = 0;
    int unknowns = 0;
    bit armed    = 1'b0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input realtime value, input realtime target);
        return (value > target - SLACK) && (value < target + SLACK);
    endfunction

    // X and Z are counted from the first reset on, on every output change and
    // every clock edge. The XOR reduction stands in for $isunknown, which
    // Icarus 13 reports as true on a concatenation of nets.
    always @(bias_en, boost, pre, iso, ready, clk)
        if (armed && (^{bias_en, boost, pre, iso, ready}) === 1'bx) begin
            unknowns++;
            $display("FAIL at %0t: unknown output %b", $realtime,
                     {bias_en, boost, pre, iso, ready});
        end

    // every output low while rst_b is low
    always @(posedge clk)
        if (!rst_b) begin
            check({bias_en, boost, pre, iso, ready} === 5'b0,
                  "outputs low during reset");
        end

    // ------------------------------------------------------------------------
    // Edge times
    // ------------------------------------------------------------------------

    realtime bias_rise, boost_rise, iso_rise, boost_fall, pre_rise, pre_fall;
    realtime iso_fall, ready_rise;
    int      clock_edges = 0;

    always @(posedge bias_en) bias_rise  = $realtime;
    always @(posedge boost)   boost_rise = $realtime;
    always @(posedge iso)     iso_rise   = $realtime;
    always @(negedge boost)   boost_fall = $realtime;
    always @(posedge pre)     pre_rise   = $realtime;
    always @(negedge pre)     pre_fall   = $realtime;
    always @(negedge iso)     iso_fall   = $realtime;
    always @(posedge ready)   ready_rise = $realtime;
    always @(posedge dut.clk_seq) clock_edges++;

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    task automatic reset(input int cycles);
        int edges;
        rst_b = 1'b0;
        #0.001;
        check({bias_en, boost, pre, iso, ready} === 5'b0,
              "outputs fall at once with rst_b");
        edges = clock_edges;
        repeat (cycles) @(posedge clk);
        check(clock_edges == edges, "no sequencer clock during reset");
    endtask

    task automatic wake_up(input realtime offset, input string name);
        realtime release_time;
        int      cycles;

        // stale edges from the previous run must not pass
        bias_rise  = -1.0;
        boost_rise = -1.0;
        iso_rise   = -1.0;
        boost_fall = -1.0;
        pre_rise   = -1.0;
        pre_fall   = -1.0;
        iso_fall   = -1.0;
        ready_rise = -1.0;

        @(negedge clk);
        #(offset);
        rst_b = 1'b1;
        release_time = $realtime;

        cycles = 0;
        while (ready !== 1'b1 && cycles < TIMEOUT) begin
            @(posedge clk);
            cycles++;
        end
        check(ready === 1'b1, {name, ": ready reached"});

        check(bias_rise - release_time > 1.0 * PERIOD &&
              bias_rise - release_time < 4.0 * PERIOD,
              {name, ": release synchronised before bias_en"});
        check(near(boost_rise, bias_rise) && near(iso_rise, bias_rise),
              {name, ": bias_en, boost and iso rise together"});
        check(near(boost_fall - boost_rise, BIAS_CYCLES * PERIOD),
              {name, ": bias start-up length"});
        check(near(pre_rise, boost_fall),
              {name, ": pre rises as boost falls"});
        check(near(pre_fall - pre_rise, PRE_CYCLES * PERIOD),
              {name, ": precharge length"});
        check(near(ready_rise - pre_fall, GAP_CYCLES * PERIOD),
              {name, ": gap length"});
        check(near(iso_fall, ready_rise),
              {name, ": iso falls as ready rises"});
    endtask

    task automatic hold_ready(input int cycles, input string name);
        int edges;
        repeat (2) @(posedge clk);
        edges = clock_edges;
        repeat (cycles) @(posedge clk);
        check(clock_edges == edges, {name, ": sequencer clock stopped when ready"});
        check({bias_en, boost, pre, iso, ready} === 5'b10001,
              {name, ": bias_en and ready held"});
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #(PERIOD * 2.3);
        rst_b = 1'b0;
        #0.001;
        armed = 1'b1;
        reset(5);

        wake_up(120.0, "first run");
        hold_ready(20, "first run");

        // release while clk is high
        reset(8);
        wake_up(PERIOD / 2 + 310.0, "second run");
        hold_ready(20, "second run");

        // reset during precharge
        reset(3);
        @(negedge clk);
        rst_b = 1'b1;
        wait (pre === 1'b1);
        repeat (5) @(posedge clk);
        #(PERIOD / 4);
        reset(4);
        wake_up(45.0, "third run");
        hold_ready(10, "third run");

        check(unknowns == 0, "no unknown output after reset");

        $display("failures = %0d", failed);
        $display("unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknowns != 0) $stop(0);
        $finish(0);
    end

endmodule
