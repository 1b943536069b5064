// =============================================================================
// test_counter_tb.sv : self-checking testbench of the test counter
// =============================================================================

`timescale 1ns / 1ps

module test_counter_tb;

    localparam real CLK_HALF_NS   = 31.25;
    localparam int  ENTRY_CYCLES  = 2;
    localparam int  OSC_EN_CYCLES = ENTRY_CYCLES + 80;
    localparam int  DONE_CYCLES   = ENTRY_CYCLES + 320 + 800;

    // -------------------------------------------------------------------------
    // Clock and stimulus
    // -------------------------------------------------------------------------

    logic clk_ref  = 1'b0;
    logic clk_run  = 1'b0;
    logic en       = 1'b0;
    logic test     = 1'b0;
    logic slicer   = 1'b0;
    int   failures = 0;
    int   checks   = 0;

    always begin
        #(CLK_HALF_NS);
        if (clk_run) clk_ref = ~clk_ref;
    end

    // Synchronous slicer toggles one step after the rising edge, as the latch
    // does. A free-running slicer uses its own period in ns.
    int  toggle_every = 0;
    real free_period  = 0.0;

    always @(posedge clk_ref) begin : synchronous_slicer
        int phase;
        if (toggle_every > 0) begin
            phase = phase + 1;
            if (phase >= toggle_every) begin
                phase = 0;
                #0.2 slicer = ~slicer;
            end
        end else begin
            phase = 0;
        end
    end

    always begin : free_slicer
        if (free_period > 0.0) begin
            #(free_period / 2.0) slicer = ~slicer;
        end else begin
            #1;
        end
    end

    // -------------------------------------------------------------------------
    // Devices under test
    // -------------------------------------------------------------------------

    logic [15:0] count;
    logic        done;
    logic        osc_en;

    test_counter dut (
        .clk_ref (clk_ref),
        .en      (en),
        .test    (test),
        .slicer  (slicer),
        .count   (count),
        .done    (done),
        .osc_en  (osc_en)
    );

    // A long window reaches the 16-bit limit with one edge a cycle.
    logic        long_test = 1'b0;
    logic [15:0] long_count;
    logic        long_done;
    logic        long_osc_en;

    test_counter #(.COUNT_CYCLES(70000)) long_dut (
        .clk_ref (clk_ref),
        .en      (en),
        .test    (long_test),
        .slicer  (slicer),
        .count   (long_count),
        .done    (long_done),
        .osc_en  (long_osc_en)
    );

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk_ref);
    endtask

    // Counts rising clk_ref edges until the signal is high, from the call.
    task automatic edges_until_osc_en(output int n);
        n = 0;
        while (!osc_en) begin
            @(posedge clk_ref);
            #0.1 n++;
        end
    endtask

    task automatic edges_until_done(output int n);
        n = 0;
        while (!done) begin
            @(posedge clk_ref);
            #0.1 n++;
        end
    endtask

    task automatic leave;
        test = 1'b0;
        #1;
        check(count == 16'd0 && !done && !osc_en, "outputs clear as soon as test falls");
    endtask

    // Full entry with the given slicer, returns the final count.
    task automatic run_sequence(output logic [15:0] result, output int osc_en_edges,
                                output int done_edges);
        @(negedge clk_ref);
        test = 1'b1;
        fork
            edges_until_osc_en(osc_en_edges);
            edges_until_done(done_edges);
        join
        result = count;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    logic [15:0] result;
    logic [15:0] held;
    int          osc_en_edges;
    int          done_edges;

    initial begin
        en      = 1'b1;
        clk_run = 1'b1;
        cycles(4);

        // one edge every cycle
        toggle_every = 1;
        run_sequence(result, osc_en_edges, done_edges);
        check(result == 16'd800, $sformatf("800 edges in the window, got %0d", result));
        check(osc_en_edges == OSC_EN_CYCLES,
              $sformatf("osc_en after %0d edges, got %0d", OSC_EN_CYCLES, osc_en_edges));
        check(done_edges == DONE_CYCLES,
              $sformatf("done after %0d edges, got %0d", DONE_CYCLES, done_edges));

        // count held after done
        held = count;
        cycles(200);
        check(count == held && done && osc_en, "count, done and osc_en held after the window");
        leave();

        // 2 MHz, locked to clk_ref
        toggle_every = 4;
        run_sequence(result, osc_en_edges, done_edges);
        check(result == 16'd200, $sformatf("200 edges at 2 MHz, got %0d", result));
        leave();

        // 1 MHz, so a halved or doubled count cannot pass
        toggle_every = 8;
        run_sequence(result, osc_en_edges, done_edges);
        check(result == 16'd100, $sformatf("100 edges at 1 MHz, got %0d", result));
        leave();

        // free-running 1.9975 MHz, 199.75 edges expected
        toggle_every = 0;
        free_period  = 1.0e3 / 1.9975;
        run_sequence(result, osc_en_edges, done_edges);
        check(result == 16'd199 || result == 16'd200,
              $sformatf("199 or 200 edges at 1.9975 MHz, got %0d", result));
        leave();
        free_period = 0.0;
        #1000;

        // edges only while settling are not counted
        @(negedge clk_ref);
        test = 1'b1;
        toggle_every = 1;
        cycles(ENTRY_CYCLES + 300);
        toggle_every = 0;
        edges_until_done(done_edges);
        check(count == 16'd0, $sformatf("no edges counted before the window, got %0d", count));
        leave();

        // edges only after the window are not counted
        @(negedge clk_ref);
        test = 1'b1;
        edges_until_done(done_edges);
        toggle_every = 1;
        cycles(100);
        check(count == 16'd0 && done, $sformatf("no edges counted after done, got %0d", count));
        toggle_every = 0;
        leave();

        // en falling clears as test does
        @(negedge clk_ref);
        test = 1'b1;
        toggle_every = 1;
        cycles(ENTRY_CYCLES + 400);
        en = 1'b0;
        #1;
        check(count == 16'd0 && !done && !osc_en, "outputs clear as soon as en falls");
        en = 1'b1;
        test = 1'b0;
        cycles(4);

        // en rising after test starts the sequence from en
        en = 1'b0;
        cycles(4);
        @(negedge clk_ref);
        test = 1'b1;
        cycles(50);
        check(!osc_en && count == 16'd0, "nothing starts while en is low");
        @(negedge clk_ref);
        en = 1'b1;
        fork
            edges_until_osc_en(osc_en_edges);
            edges_until_done(done_edges);
        join
        check(osc_en_edges == OSC_EN_CYCLES,
              $sformatf("osc_en %0d edges after a late en, got %0d", OSC_EN_CYCLES, osc_en_edges));
        check(done_edges == DONE_CYCLES && count == 16'd800,
              $sformatf("full window after a late en, got %0d edges and count %0d",
                        done_edges, count));

        // test dropped and raised again with clk_ref stopped
        @(posedge clk_ref);
        #5 clk_run = 1'b0;
        #100 test = 1'b0;
        #100;
        check(count == 16'd0 && !done && !osc_en, "clear with clk_ref stopped");
        test = 1'b1;
        #500;
        check(count == 16'd0 && !done && !osc_en, "no stale state on re-entry without clk_ref");
        clk_run = 1'b1;
        fork
            edges_until_osc_en(osc_en_edges);
            edges_until_done(done_edges);
        join
        check(osc_en_edges == OSC_EN_CYCLES && done_edges == DONE_CYCLES && count == 16'd800,
              $sformatf("full sequence after re-entry, got %0d, %0d and %0d",
                        osc_en_edges, done_edges, count));
        leave();
        toggle_every = 0;

        // saturation at 16'hFFFF
        @(negedge clk_ref);
        long_test    = 1'b1;
        toggle_every = 1;
        cycles(ENTRY_CYCLES + 320 + 65600);
        check(long_count == 16'hFFFF && !long_done,
              $sformatf("count saturates at 65535, got %0d", long_count));
        cycles(5000);
        check(long_count == 16'hFFFF && long_done, "saturated count held at done");

        $display("# %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A sequence that never ends counts as one more failure.
    initial begin
        #10ms;
        check(1'b0, "watchdog, the sequence did not finish");
        $display("# %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
