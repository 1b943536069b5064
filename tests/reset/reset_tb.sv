// =============================================================================
// reset_tb.sv : test counter clear without clk_ref
// =============================================================================

`timescale 1ns / 1ps

module reset_tb;

    // -------------------------------------------------------------------------
    // Power-up with no clock edges
    // -------------------------------------------------------------------------

    // Pins start unknown, as at power-up, and then settle. clk_ref is held low
    // from time zero and never toggles in these instances.
    logic        idle_clk = 1'b0;
    logic        high     = 1'b1;
    logic        en_pin;
    logic        test_pin;

    logic [17:0] en_low_out;
    logic [17:0] test_low_out;
    logic [17:0] both_low_out;

    test_counter en_low (
        .clk_ref (idle_clk), .en (en_pin), .test (high), .slicer (1'b0),
        .count (en_low_out[15:0]), .done (en_low_out[16]), .osc_en (en_low_out[17])
    );

    test_counter test_low (
        .clk_ref (idle_clk), .en (high), .test (test_pin), .slicer (1'b0),
        .count (test_low_out[15:0]), .done (test_low_out[16]), .osc_en (test_low_out[17])
    );

    test_counter both_low (
        .clk_ref (idle_clk), .en (en_pin), .test (test_pin), .slicer (1'b0),
        .count (both_low_out[15:0]), .done (both_low_out[16]), .osc_en (both_low_out[17])
    );

    // -------------------------------------------------------------------------
    // Test dropped with clk_ref stopped
    // -------------------------------------------------------------------------

    logic        clk_ref = 1'b0;
    logic        clk_run = 1'b0;
    logic        slicer  = 1'b0;
    logic        test    = 1'b0;
    logic [17:0] dropped_out;

    always begin
        #31.25;
        if (clk_run) clk_ref = ~clk_ref;
    end

    always @(posedge clk_ref) #0.2 slicer = ~slicer;

    test_counter dropped (
        .clk_ref (clk_ref), .en (high), .test (test), .slicer (slicer),
        .count (dropped_out[15:0]), .done (dropped_out[16]), .osc_en (dropped_out[17])
    );

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int unknown_outputs = 0;
    int stale_outputs   = 0;
    int samples         = 0;

    task automatic sample(input logic [17:0] outputs, input string where);
        samples++;
        for (int i = 0; i < 18; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
            else if (outputs[i] === 1'b1) stale_outputs++;
        end
        $display("# %-24s %b", where, outputs);
    endtask

    initial begin
        en_pin   = 1'bx;
        test_pin = 1'bx;
        test     = 1'bx;
        #10;
        en_pin   = 1'b0;
        test_pin = 1'b0;
        test     = 1'b0;
        #200;
        sample(en_low_out,   "en low, no clock");
        sample(test_low_out, "test low, no clock");
        sample(both_low_out, "both low, no clock");

        // run to done, stop the clock high, drop test and re-enter
        clk_run = 1'b1;
        #100 test = 1'b1;
        fork
            wait (dropped_out[16] === 1'b1);
            #100000 $display("# done did not rise within 100 us");
        join_any
        disable fork;
        @(posedge clk_ref);
        #5 clk_run = 1'b0;
        #100 test = 1'b0;
        #100;
        sample(dropped_out, "test dropped, clock high");
        test = 1'b1;
        #1000;
        sample(dropped_out, "re-entered, clock high");

        $display("# %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("stale_outputs = %0d", stale_outputs);
        $finish;
    end

endmodule
