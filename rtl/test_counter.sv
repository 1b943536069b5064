// =============================================================================
// test_counter.sv : test-mode sequencer and slicer edge counter
// =============================================================================

`timescale 1ns / 1ps

module test_counter #(
    parameter int unsigned BIAS_CYCLES   = 80,
    parameter int unsigned SETTLE_CYCLES = 320,
    parameter int unsigned COUNT_CYCLES  = 800
) (
    input  logic        clk_ref,
    input  logic        en,
    input  logic        test,
    input  logic        slicer,
    output logic [15:0] count,
    output logic        done,
    output logic        osc_en
);

    localparam int unsigned LAST_CYCLE  = SETTLE_CYCLES + COUNT_CYCLES - 1;
    localparam int unsigned TIMER_WIDTH = $clog2(LAST_CYCLE + 1);

    typedef enum logic [1:0] {
        BIAS,
        SETTLE,
        COUNT,
        DONE
    } state_t;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    // Clear is asserted as soon as en or test falls, with or without clk_ref,
    // so that a test dropped with the clock stopped leaves nothing behind.
    logic       clear_n;
    logic [1:0] release_sync;
    logic       running;

    assign clear_n = en & test;

    always_ff @(posedge clk_ref or negedge clear_n) begin
        if (!clear_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // -------------------------------------------------------------------------
    // Slicer edge detect
    // -------------------------------------------------------------------------

    logic [1:0] slicer_sync;
    logic       slicer_edge;

    always_ff @(posedge clk_ref or negedge running) begin
        if (!running) slicer_sync <= 2'b00;
        else          slicer_sync <= {slicer_sync[0], slicer};
    end

    assign slicer_edge = slicer_sync[1] ^ slicer_sync[0];

    // -------------------------------------------------------------------------
    // Sequencer and counter
    // -------------------------------------------------------------------------

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;

    always_ff @(posedge clk_ref or negedge running) begin
        if (!running) begin
            state  <= BIAS;
            timer  <= '0;
            count  <= '0;
            done   <= 1'b0;
            osc_en <= 1'b0;
        end else begin
            if (state != DONE) timer <= timer + 1'b1;

            case (state)
                BIAS: begin
                    if (timer == TIMER_WIDTH'(BIAS_CYCLES - 1)) begin
                        osc_en <= 1'b1;
                        state  <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1)) state <= COUNT;
                end

                COUNT: begin
                    if (slicer_edge && count != 16'hFFFF) count <= count + 1'b1;
                    if (timer == TIMER_WIDTH'(LAST_CYCLE)) begin
                        done  <= 1'b1;
                        state <= DONE;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule

// =============================================================================
// Co-simulation wrapper
// =============================================================================

// vlnggen orders the ports of a Verilated module by its own rule, so the
// wrapper hands d_cosim exactly one input vector and one output vector.
module test_counter_cosim (
    input  logic [3:0]  in,
    output logic [17:0] out
);

    test_counter counter (
        .clk_ref (in[0]),
        .en      (in[1]),
        .test    (in[2]),
        .slicer  (in[3]),
        .count   (out[15:0]),
        .done    (out[16]),
        .osc_en  (out[17])
    );

endmodule
